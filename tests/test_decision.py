"""Decision bench measure."""
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from birail.kits import get_kit
from birail.measure import decision
from birail.measure.decision import EDGE_NS, ENABLE_AT_NS, PARTED_SHARE, STEP_NS, STOP_NS, TYPES
from birail.measure.levels import LEVELS

from conftest import bench_command, signoff_settings

ROOT = Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases" / "decision"
KIT = "sg13g2"
VOLTS = 1.2
OHMS = 10e3
FARADS = 10e-15
SWITCH_OHMS = 2.0
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# Control nodes of the ideal latch's picking switches, each on while its first node is above its second
SIDES = {
    "right": {"outp_falls": "INN INP", "outn_falls": "INP INN", "outp_rises": "INP INN", "outn_rises": "INN INP"},
    "wrong": {"outp_falls": "INP INN", "outn_falls": "INN INP", "outp_rises": "INN INP", "outn_rises": "INP INN"},
    "none": {"outp_falls": "VSS VSS", "outn_falls": "VSS VSS", "outp_rises": "VSS VSS", "outn_rises": "VSS VSS"},
}


def ideal_netlist(split: float, sides: str = "right") -> str:
    """Both ideal latches, moving one output a share of VDD through R onto C."""
    template = Template((CASE_FOLDER / "ideal_latch.spice").read_text())
    return template.substitute(split=f"{split:g}", ohms=f"{OHMS:g}", farads=f"{FARADS:g}", **SIDES[sides])


def strongarm_netlist() -> str:
    return (CASE_FOLDER / f"strongarm_{KIT}.spice").read_text()


def hand_resolve_ns(split: float) -> float:
    """Time in ns for the outputs of an ideal latch to part by 90% of VDD, one moving towards split VDD."""
    tau_ns = (OHMS + SWITCH_OHMS) * FARADS * 1e9
    return tau_ns * math.log(split / (split - PARTED_SHARE))


def prepare(folder: Path, netlist: str, models: bool, corner: str = "tt") -> dict[str, str]:
    return signoff_settings(folder, netlist, KIT, VOLTS, models, corner)


def command(settings: dict[str, str], latch: str, raw: Path | None = None) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of the bench's command."""
    return bench_command("birail.measure.decision", ["--kit", KIT, "--type", latch, *(["--raw", str(raw)] if raw else [])], settings)


def ngspice(folder: Path, deck: str) -> str:
    """Run a deck in a prepared folder, with its start-up file, and return the printout."""
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder / "start"), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "check.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        pytest.fail(f"ngspice failed on {folder / 'check.sp'}; see {folder / 'check.log'}")
    return log


def bench_deck(settings: dict[str, str], latch: str) -> str:
    return decision.deck(KIT, TYPES[latch], settings["SIGNOFF_CORNER"], VOLTS,
                         Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"]))


def test_waveform_arithmetic_on_arrays():
    print("\nramps and a steady current on a grid of 0.1 ns")
    time = np.linspace(0.0, 10.0, 101)
    ramp = np.clip(time - 1.0, 0.0, 1.0) * VOLTS

    # Time a ramp of either sign
    assert decision.crossing(time, ramp, 0.5 * VOLTS, rising=True) == pytest.approx(1.5)
    pulse = ramp - np.clip(time - 6.0, 0.0, 1.0) * VOLTS
    assert decision.enable_edges(time, VOLTS - pulse, VOLTS, rises=False) == pytest.approx((1.01, 1.5, 6.5))
    for sign in (1, -1):
        resolve_ns, side = decision.resolve(time, sign * ramp, VOLTS, enabled=1.2, released=5.0)
        print(f"  split of sign {sign:+d}: {resolve_ns:.4f} ns from 1.2 ns, side {side:+d}")
        assert resolve_ns == pytest.approx(0.7) and side == sign

    # Refuse a ramp that stops short
    with pytest.raises(decision.MeasureError, match="reach 85.0% of VDD apart"):
        decision.resolve(time, 0.85 * ramp, VOLTS, enabled=1.2, released=5.0)

    # Judge the rest state either side of a tenth of VDD
    assert decision.resting(time, np.full_like(time, 0.91 * VOLTS), 1.0, VOLTS, VOLTS)
    assert not decision.resting(time, np.full_like(time, 0.89 * VOLTS), 1.0, VOLTS, VOLTS)

    # Count a steady microampere for 10 ns
    charge = decision.drawn_charge(time, np.full_like(time, -1e-6))
    print(f"  charge {charge * 1e15:.4f} fC")
    assert charge == pytest.approx(10e-15)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_split_just_past_the_parting_level(latch, tmp_path):
    split = PARTED_SHARE + 0.005
    print(f"\nideal {latch} latch moving one output {split:.1%} of VDD, both input signs")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(split), models=False), latch)

    # Expect every case on the right side, at its hand time
    assert code == 0 and not said
    expected = hand_resolve_ns(split)
    for case in TYPES[latch].cases():
        value = figures[f"{latch}_{case}_resolve_ns"]
        print(f"  {case}: {value:.4f} ns against {expected:.4f} ns by hand")
        assert figures[f"{latch}_{case}_correct"] == 1
        assert value == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_split_just_short_of_the_parting_level(latch, tmp_path):
    split = PARTED_SHARE - 0.005
    print(f"\nideal {latch} latch moving one output {split:.1%} of VDD")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(split), models=False), latch)

    # Expect every case named and no figure
    assert code != 0 and not figures
    for case in TYPES[latch].cases():
        assert f"decision: {case} never parts: the outputs reach {split:.1%} of VDD apart while enabled, " \
               f"short of 90%" in said


def test_outputs_that_never_part(tmp_path):
    print("\nideal nmos latch whose outputs both stay at rest")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(1.0, "none"), models=False), "nmos")

    # Expect a failure for every case, and no time
    assert code != 0 and not figures
    assert not [line for line in said if "_ns" in line]
    for case in TYPES["nmos"].cases():
        assert any(line.startswith(f"decision: {case} never parts: the outputs reach 0.0% of VDD") for line in said)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_wrong_side(latch, tmp_path):
    print(f"\nideal {latch} latch whose picking switches are crossed")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(1.0, "wrong"), models=False), latch)
    assert code != 0 and not figures
    for case in TYPES[latch].cases():
        assert any(line.startswith(f"decision: {case} decides the wrong side") for line in said)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_ideal_latch_against_hand_values(latch, tmp_path):
    split = 0.95
    print(f"\nideal {latch} latch moving one output {split:.0%} of VDD through {OHMS / 1e3:g} kohm "
          f"onto {FARADS * 1e15:g} fF")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(split), models=False), latch)
    assert code == 0

    # Compare the slowest time with R C ln(s / (s - 0.9))
    expected = hand_resolve_ns(split)
    value = figures[f"{latch}_slowest_resolve_ns"]
    print(f"  slowest resolve {value:.4f} ns against {expected:.4f} ns by hand")
    assert value == pytest.approx(expected, rel=0.01)

    # Compare the energy with C s VDD^2
    # Only the NMOS type refills its output from VDD. The PMOS type takes its
    # swing from the target source and returns it to VSS, so its own VDD
    # gives nothing.
    expected = FARADS * split * VOLTS ** 2 * 1e15 if latch == "nmos" else 0.0
    value = figures[f"{latch}_energy_fj"]
    print(f"  energy {value:.3f} fJ against {expected:.3f} fJ by hand")
    assert value == pytest.approx(expected, rel=0.005, abs=0.005)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_strongarm_against_ngspice_measures(latch, tmp_path):
    print(f"\n{KIT} StrongARM stand-in of the {latch} type at tt, measured by ngspice in the same run")
    settings = prepare(tmp_path, strongarm_netlist(), models=True)
    kind = TYPES[latch]

    # Add a split node, a charge counter and two measures for each case
    # The counter copies the supply current into 1 fF, so that its voltage is
    # the charge drawn in fC as ngspice's own integration finds it.
    enable = "rise" if kind.enable_rises else "fall"
    cards, saved = [".param halfway={vdd/2} parted={0.9*vdd}"], []
    for case in kind.cases():
        towards = "rise" if case.endswith("plus") else "fall"
        level = "parted" if case.endswith("plus") else "-parted"
        cards += [f"bsplit_{case} split_{case} 0 v=v({case}_outp)-v({case}_outn)",
                  f"fcount_{case} 0 charge_{case} vsupply_{case} -1",
                  f"ccount_{case} charge_{case} 0 1f",
                  f".ic v(charge_{case})=0",
                  f".meas tran {case}_resolve trig v({kind.enable}) val={{halfway}} {enable}=1 "
                  f"targ v(split_{case}) val={{{level}}} {towards}=1",
                  f".meas tran {case}_charge find v(charge_{case}) at={STOP_NS:g}n"]
        saved += [f"v(split_{case})", f"v(charge_{case})"]
    text = bench_deck(settings, latch).replace(".control\nsave ", "\n".join(cards) + "\n.control\nsave "
                                               + " ".join(saved) + " ")
    log = ngspice(tmp_path, text)
    measured = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s+=\s+({NUMBER})", log)}
    code, figures, said = command(settings, latch, raw=tmp_path / decision.RAW_NAME)
    assert code == 0

    # Compare each case both ways
    for case in kind.cases():
        resolve_ns = measured[f"{case}_resolve"] * 1e9
        energy_fj = measured[f"{case}_charge"] * VOLTS
        print(f"  {case}: {figures[f'{latch}_{case}_resolve_ns']:.4f} ns against {resolve_ns:.4f} ns by trig and targ, "
              f"{figures[f'{latch}_{case}_energy_fj']:.3f} fJ against {energy_fj:.3f} fJ counted")
        assert figures[f"{latch}_{case}_resolve_ns"] == pytest.approx(resolve_ns, abs=2e-4)
        assert figures[f"{latch}_{case}_energy_fj"] == pytest.approx(energy_fj, rel=0.005)


@pytest.mark.parametrize("latch", sorted(TYPES))
def test_deck_holds_the_short_open_and_states_its_timing(latch, tmp_path):
    kind = TYPES[latch]
    text = bench_deck(prepare(tmp_path, "", models=False), latch)
    print(f"\n{latch} deck of {len(text.splitlines())} lines")

    # Check the short, the enable edges and the step
    assert re.search(rf"(?m)^vshort {kind.short} 0 {VOLTS * kind.short_open:g}$", text)
    rest, active = VOLTS * kind.enable_rest, VOLTS * (1 - kind.enable_rest)
    edge = f"{ENABLE_AT_NS:g}n {rest:g} {ENABLE_AT_NS + EDGE_NS:g}n {active:g}"
    assert re.search(rf"(?m)^v{kind.enable} {kind.enable} 0 pwl\(.*{re.escape(edge)} ", text)
    assert re.search(rf"(?m)^\.tran \S+ {STOP_NS:g}n 0 {STEP_NS:g}n$", text)

    # Check that each case has its own supply and inputs
    for case in kind.cases():
        assert re.search(rf"(?m)^x{case} {case}_inp {case}_inn {kind.short} {kind.enable} {case}_outp {case}_outn "
                         rf"{case}_vdd 0 {kind.cell}$", text)
        assert re.search(rf"(?m)^vsupply_{case} {case}_vdd 0 {VOLTS:g}$", text)


def test_no_energy_away_from_tt(tmp_path):
    print("\nideal nmos latch at ss_cold")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(1.0), models=False, corner="ss_cold"), "nmos")
    assert code == 0 and not said
    assert figures["nmos_pair1_common_mode_v"] == pytest.approx(LEVELS[(KIT, "ss_cold")][0] * VOLTS, abs=1e-4)
    assert "nmos_slowest_resolve_ns" in figures
    assert not [name for name in figures if "energy" in name]


def test_corner_without_levels(tmp_path):
    print("\nrun at slow_hot, a corner the level table lacks")
    settings = prepare(tmp_path, strongarm_netlist(), models=False) | {"SIGNOFF_CORNER": "slow_hot"}
    code, figures, said = command(settings, "nmos")
    assert code != 0 and not figures
    assert said == [f"decision: the ladder model gives no pair levels for {KIT} at slow_hot, only at tt, ss_cold "
                    f"and ff_hot, so the bench has no common mode there"]
    assert not (tmp_path / decision.DECK_NAME).exists()


def test_netlist_without_the_cell(tmp_path):
    print("\ncells file that lacks the latch")
    code, figures, said = command(prepare(tmp_path, "* nothing here\n", models=False), "pmos")
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("decision: ngspice")


def test_missing_raw_file(tmp_path):
    print("\nno raw file")
    settings = prepare(tmp_path, "", models=False)
    code, figures, said = command(settings, "nmos", raw=tmp_path / decision.RAW_NAME)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("decision: no raw file")


def test_raw_file_cut_between_points(tmp_path):
    print("\nraw file of a passing run, cut between two points")
    settings = prepare(tmp_path / "run", ideal_netlist(1.0), models=False)
    code, _, _ = command(settings, "nmos")
    assert code == 0
    raw = tmp_path / "run" / decision.RAW_NAME

    # Keep the header and the first hundred points
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    point = 8 * (1 + len(decision.vectors(TYPES["nmos"])))
    cut = tmp_path / decision.RAW_NAME
    cut.write_bytes(data[:start + 100 * point])
    print(f"  cut from {len(data)} to {cut.stat().st_size} bytes")
    code, figures, said = command(settings, "nmos", raw=cut)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("decision: ")


def test_run_stopped_early(tmp_path):
    stop_ns = ENABLE_AT_NS + 1.0
    print(f"\nrun stopped at {stop_ns:g} ns, after the decision and before the reset")
    settings = prepare(tmp_path, ideal_netlist(1.0), models=False)
    text = re.sub(r"(?m)^(\.tran \S+) \S+", rf"\g<1> {stop_ns:g}n", bench_deck(settings, "nmos"))
    ngspice(tmp_path, text)
    code, figures, said = command(settings, "nmos", raw=tmp_path / decision.RAW_NAME)
    assert code != 0 and not figures
    assert said == [f"decision: {tmp_path / decision.RAW_NAME} ends at {stop_ns:.3f} ns, before the end of "
                    f"the reset at {STOP_NS:g} ns"]
