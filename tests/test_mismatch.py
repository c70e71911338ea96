"""Offset study arithmetic and mismatch readers."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from birail.kits import get_kit
from birail.measure import mismatch
from birail.measure.mismatch import (AIM_3SIGMA, MismatchError, Sensitivity, Spreads, least_size, linearised,
                                     meets_aim, pelgrom, read_sg13g2, read_sky130, read_spreads, worse_common_mode)

CASE_FOLDER = Path(__file__).resolve().parent / "cases" / "mismatch"
SKY130 = CASE_FOLDER / "sky130"
SG13G2 = CASE_FOLDER / "sg13g2"

# One device of 1 um² with the SKY130 low-threshold PMOS's threshold spread, in V um
LOW_THRESHOLD_SPREAD = 1.089e-2


def sky130_case(device: str) -> Spreads:
    return read_sky130(SKY130 / "models_global.spice", SKY130 / "models_fet.spice", SKY130 / "sky130.lib.spice",
                       device)


def expect(words: list[str], action, *arguments) -> None:
    """Run action and require a MismatchError whose message holds every word."""
    with pytest.raises(MismatchError) as caught:
        action(*arguments)
    print(f"  MismatchError: {caught.value}")
    for word in words:
        assert word in str(caught.value)


# Estimate the offset by hand

def test_pelgrom_against_hand_value():
    print("\nformula for 2 fingers of 1.0 x 0.5 um at 0.4 V of overdrive")
    spreads = Spreads("device", threshold=5e-3, factor=0.01)
    estimate = pelgrom(spreads, 1.0, 0.5, 2, 0.4)

    # Work the pair's sigma out over W L = 1 um²
    # 2 * 5 mV² + (0.2 V)² * 2 * 1 %² = 5.8e-5 V²
    hand = math.sqrt(2 * 5e-3 ** 2 + 0.2 ** 2 * 2 * 0.01 ** 2)
    print(f"  sigma {estimate.sigma * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")
    assert estimate.threshold == pytest.approx(math.sqrt(2) * 5e-3, rel=1e-12)
    assert estimate.factor == pytest.approx(0.2 * math.sqrt(2) * 0.01, rel=1e-12)
    assert estimate.sigma == pytest.approx(7.6158e-3, rel=1e-4)


def test_pelgrom_with_width_and_length_spreads():
    print("\nformula with 4 nm of width and 2 nm of length spread on 2 fingers of 1.0 x 0.5 um")
    spreads = Spreads("device", threshold=0.0, factor=0.0, width=4e-3, length=2e-3)
    estimate = pelgrom(spreads, 1.0, 0.5, 2, 0.4)

    # Average the two fingers' own draws of width and length
    hand = math.sqrt(2) * 0.2 * math.sqrt((0.004 ** 2 + 0.004 ** 2) / 2)
    print(f"  sigma {estimate.sigma * 1e6:.3f} uV, by hand {hand * 1e6:.3f} uV")
    assert estimate.sigma == pytest.approx(hand, rel=1e-12)


def test_linearised_against_hand_value():
    print("\nkit's sensitivities for 2 fingers of 2.0 x 0.5 um")
    spreads = Spreads("device", threshold=4e-3, factor=5e-3, width=4e-3, length=2e-3)
    sensitivity = Sensitivity(threshold=1.2, factor=0.3, width=0.05, length=0.1)
    sigma = linearised(spreads, 2.0, 0.5, 2, sensitivity)
    hand = math.sqrt(2 / 2 * ((1.2 * 4e-3) ** 2 + (0.3 * 5e-3) ** 2 + (0.05 * 4e-3) ** 2 + (0.1 * 2e-3) ** 2))
    print(f"  sigma {sigma * 1e3:.4f} mV, by hand {hand * 1e3:.4f} mV")
    assert sigma == pytest.approx(hand, rel=1e-12)


def test_sky130_width_and_length_factor():
    print("\nSKY130 nfet_01v8 threshold spread of 2 fingers of 1.5 x 0.4 um")
    spreads = sky130_case("sky130_fd_pr__nfet_01v8")
    estimate = pelgrom(spreads, 1.5, 0.4, 2, 0.5)

    # Take the factor at one finger's width, since each finger is an instance of its own
    factor = (0.008 * 8 / 0.4 + 0.992) * (0.035 * 7 / 1.5 + 0.965) * (0.001 * 56 / 0.6 + 0.999)
    hand = math.sqrt(2) * 3.356e-3 * factor / math.sqrt(1.2)
    print(f"  factor {spreads.geometry} = {factor:.5f}, sigma {estimate.sigma * 1e3:.4f} mV, "
          f"by hand {hand * 1e3:.4f} mV")
    assert factor == pytest.approx(1.41986, rel=1e-5)
    assert estimate.sigma == pytest.approx(hand, rel=1e-12)


# Pick the worse common mode

@pytest.mark.parametrize("kind, sigmas, worse", [
    ("nmos", ((0.85, 7e-3), (0.60, 6e-3)), 0.85),
    ("nmos", ((0.85, 6e-3), (0.60, 7e-3)), 0.60),
    ("pmos", ((0.40, 5e-3), (0.14, 6e-3)), 0.14),
    ("pmos", ((0.40, 6e-3), (0.14, 5e-3)), 0.40),
    ("nmos", ((0.85, 6e-3), (0.60, 6e-3)), 0.85),
    ("pmos", ((0.40, 6e-3), (0.14, 6e-3)), 0.14),
])
def test_worse_common_mode_in_both_orders(kind, sigmas, worse):
    for order in (sigmas, sigmas[::-1]):
        picked = worse_common_mode(kind, dict(order))
        print(f"\n{kind} given {', '.join(f'{level:.2f} VCC {sigma * 1e3:.0f} mV' for level, sigma in order)}: "
              f"{picked:.2f} VCC")
        assert picked == worse


# Judge sizes against the aim

def test_sizes_either_side_of_the_aim():
    print(f"\nlow-threshold spread of {LOW_THRESHOLD_SPREAD * 1e3:.2f} mV um, 2 fingers 1.0 um long")
    spreads = Spreads("device", threshold=LOW_THRESHOLD_SPREAD)

    # Meet 25 mV from W L = (3 sqrt(2) 10.89 mV um / 25 mV)² = 3.4148 um²
    outside = pelgrom(spreads, 1.70, 1.0, 2, 0.5).sigma
    inside = pelgrom(spreads, 1.71, 1.0, 2, 0.5).sigma
    print(f"  finger 1.70 um: 3 sigma {3 * outside * 1e3:.3f} mV, meets {meets_aim(outside)}")
    print(f"  finger 1.71 um: 3 sigma {3 * inside * 1e3:.3f} mV, meets {meets_aim(inside)}")
    assert 3 * outside > AIM_3SIGMA > 3 * inside
    assert 3 * outside - AIM_3SIGMA < 1e-4
    assert AIM_3SIGMA - 3 * inside < 1e-4
    assert not meets_aim(outside)
    assert meets_aim(inside)
    assert least_size({(1.70, 1.0): outside, (1.71, 1.0): inside}, 2) == (1.71, 1.0)
    assert least_size({(1.70, 1.0): outside}, 2) is None


def test_least_size_takes_least_area_then_length():
    print("\nthree sizes that meet the aim, two of the same area")
    worst = {(2.0, 0.5): 8e-3, (1.0, 1.0): 8e-3, (3.0, 0.5): 7e-3, (1.0, 0.5): 9e-3}
    picked = least_size(worst, 2)
    print(f"  picked {picked[0]:.2f} x {picked[1]:.2f} um")
    assert picked == (2.0, 0.5)


# Read the kits' files

def test_sky130_readers():
    print("\nSKY130 case files")
    standard = sky130_case("sky130_fd_pr__nfet_01v8")
    low = sky130_case("sky130_fd_pr__pfet_01v8_lvt")
    print(f"  nfet_01v8 {standard.threshold:g} V um times {standard.geometry}")
    print(f"  pfet_01v8_lvt {low.threshold:g} V um times {low.geometry}")
    assert standard.threshold == pytest.approx(3.356e-3)
    assert standard.geometry == "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"
    assert low.threshold == pytest.approx(LOW_THRESHOLD_SPREAD)
    assert low.geometry == "1"
    assert (low.factor, low.width, low.length) == (0.0, 0.0, 0.0)


def test_sg13g2_reader():
    print("\nSG13G2 case files")
    spreads = read_sg13g2(SG13G2 / "sg13g2_moslv_mismatch.lib", SG13G2 / "sg13g2_moslv_mod_mismatch.lib",
                          "sg13_lv_nmos")
    print(f"  {spreads}")
    assert (spreads.threshold, spreads.factor) == (0.0039, 0.005)
    assert spreads.width == pytest.approx(4e-3)
    assert spreads.length == pytest.approx(2e-3)


def test_kit_files_give_the_drawn_devices():
    print("\nkits' own files, devices of the drawn input pairs")
    expected = {("sky130", "nmos"): 3.356e-3, ("sky130", "pmos"): LOW_THRESHOLD_SPREAD,
                ("sg13g2", "nmos"): 0.0039, ("sg13g2", "pmos"): 0.0022}
    for (kit_name, kind), value in expected.items():
        pair = mismatch.drawn_pair(kit_name, kind)
        spreads = read_spreads(get_kit(kit_name), pair.device)
        print(f"  {kit_name} {kind} {pair.device}, {pair.fingers} fingers of {pair.finger_width} x {pair.length} um: "
              f"{spreads.threshold:g} V um times {spreads.geometry}")
        assert spreads.threshold == pytest.approx(value)
    assert mismatch.drawn_pair("sky130", "pmos").device == "sky130_fd_pr__pfet_01v8_lvt"


# Fail on missing files and parameters

def test_missing_model_file(tmp_path):
    print("\nSKY130 reader given a parameter file that does not exist")
    missing = tmp_path / "models_global.spice"
    expect(["no model file", str(missing)], read_sky130, missing, SKY130 / "models_fet.spice",
           SKY130 / "sky130.lib.spice", "sky130_fd_pr__nfet_01v8")


def test_made_up_device():
    print("\nSKY130 and SG13G2 readers given a device the files lack")
    expect(["has no parameter sw_mm_vth0_sky130_fd_pr__pfet_made_up", "models_global.spice"],
           sky130_case, "sky130_fd_pr__pfet_made_up")
    expect(["has no subcircuit sg13_lv_made_up"], read_sg13g2, SG13G2 / "sg13g2_moslv_mismatch.lib",
           SG13G2 / "sg13g2_moslv_mod_mismatch.lib", "sg13_lv_made_up")
    expect(["has no parameter sw_mm_vth0_sky130_fd_pr__pfet_made_up"], read_spreads, get_kit("sky130"),
           "sky130_fd_pr__pfet_made_up")


def test_unread_forms():
    print("\nreaders given a term they do not know and a spread that is not drawn")
    expect(["applies sw_mm_vth0_sky130_fd_pr__pfet_01v8", "does not read"], sky130_case, "sky130_fd_pr__pfet_01v8")
    expect(["sg13_lv_pmos", "factor", "0 parameter names"], read_sg13g2, SG13G2 / "sg13g2_moslv_mismatch.lib",
           SG13G2 / "sg13g2_moslv_mod_mismatch.lib", "sg13_lv_pmos")


def test_study_prints_no_figure_without_its_files(monkeypatch, tmp_path, capsys):
    print("\nstudy with the SKY130 parameter file moved away")
    sources = {kit: dict(paths) for kit, paths in mismatch.SOURCES.items()}
    sources["sky130"]["parameters"] = str(tmp_path / "models_global.spice")
    monkeypatch.setattr(mismatch, "SOURCES", sources)
    monkeypatch.setattr(mismatch, "OUT", tmp_path / "mismatch")
    status = mismatch.main(["--kit", "sky130"])
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"  exit {status}: {printed.err.strip()}")
    assert status == 1
    assert "no model file" in printed.err
    assert "sigma" not in printed.out
    assert not (tmp_path / "mismatch" / "report.json").exists()
