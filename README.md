# birail-rom-primitives

birail-rom-primitives is a Python library of layout primitives for a charge-recycling ROM (CR-ROM) read path, drawn for SKY130 and for IHP SG13G2 from one source. A CR-ROM reads each bit as the sign of a small differential on a pair of bit lines, and stacks several pairs between the supply and ground so that the charge taken from the supply is used once by every pair on its way down (A Low Power Charge-Recycling ROM Architecture, section 2.1). The library is meant for coefficient ROMs in ultra-low-power sensor chips.

So far the library holds the cells that the array is tiled from, an array tile that proves they abut, the two pass multiplexers, the two latch sense amplifiers with their guard rings, and the ladder model of the group. The timer, the row path, the output latches and the 16-row group are still to come, as `signoff/pending` lists.

## Set-up

You need Python 3.11, GNU Make, ngspice, Magic, Netgen and the `signoff` command on your PATH, and `PDK_ROOT` pointing at a folder that holds `sky130A` and `ihp-sg13g2`. Two commands do the rest on a fresh machine. Both first run `make setup` where `.venv` is missing, which makes the virtual environment `.venv` from the pinned `requirements.txt` and installs the library into it in editable mode, so that your edits under `src/` take effect without a reinstall.

| command | what it does |
|---|---|
| `make` | builds the layout (GDS) and the schematic (SPICE) of every signed-off cell on both kits into `build/sky130/` and `build/sg13g2/` |
| `make test` | runs the pytest tests and `signoff run` on both kits' configurations |

`make extracted` writes the extracted netlist of every cell into `build/sky130/extracted/` and `build/sg13g2/extracted/` with `signoff extract`, and `make test` runs it before the tests. `make link-bench`, `make equalize-bench`, `make decision-bench` and `make transfer-bench` run the link bench, the equalize bench, the decision bench and the transfer bench described below. `make mismatch-study` runs the sense amplifiers' input-pair study of `doc/sense-amp.md`, and `make monte-carlo SAMPLES=N` runs N samples of the offset bench at tt on both kits and writes `build/monte-carlo/report.md` with a histogram beside it. None of them runs in CI.

### Using the library from your own script

After `make setup`, the package `birail` imports in `.venv/bin/python` from any folder. The script below builds two SKY130 cells into `build/sky130/gds/` and `build/sky130/spice/` of the folder you run it from, and lists the devices of one.

```python
from pathlib import Path

from birail.build import build
from birail.kits import get_kit
from birail.primitives import cell

build("sky130", Path("build/sky130"), ["equalizer_pair2", "cell_pair_link_data1"])
print(cell(get_kit("sky130"), "equalizer_pair2").devices)
```

The command-line tools run the same way, for example `.venv/bin/python -m birail.model --pairs 4` for the ladder model. To use the library from a virtual environment of your own, run `pip install --requirement requirements.txt` and then `pip install --no-deps --no-build-isolation --editable .` in this folder with that environment's pip. `PDK_ROOT` must be set whenever a call reads the kits' files.

## Sign-off

The project's sign-off is the `signoff` command of this machine, run on `signoff/crrom_sky130.toml` and `signoff/crrom_sg13g2.toml`. A configuration is signed off only when the last line of its run reads SIGNOFF PASS. Anything that is not built or not met yet stands in `signoff/pending`, which CI prints.

Today both kits end SIGNOFF OPEN. DRC, LVS and extraction pass for all sixteen cells, the offset rows of both sense amplifiers pass at every corner, every planted fault below is caught, and the open items are the specification's rows of the blocks that are not built yet, as listed in `signoff/pending`.

### Planted faults

signoff's faults check applies each patch of `tests/faults/` to a copy of the project, rebuilds what the patch touches, and runs the named test or check there. The test or check must pass on a clean copy and fail on the patched one.

| fault | what the patch does | what must fail | kits |
|---|---|---|---|
| `loosened_size_limit` | lets widths and lengths 0.1 um under the kit minimums through the size check | `test_size_at_its_limit` in `tests/test_sizes.py` | both |
| `swapped_data_rule` | makes BLB the high line of data 1 in both the schematic and the layout generator, so that LVS still passes | `test_built_cell_keeps_data_rule` in `tests/test_wiring.py` | both |
| `no_pcell_guard` | takes whatever the transistor PCell draws, also a device without contacts | `test_broken_pcell_refused` in `tests/test_sizes.py` | SG13G2 |
| `raised_diff_space` | raises the SKY130 diffusion spacing from 0.27 to 0.275 um, which moves every tap strip 5 nm | `test_kit_rules_match_their_decks` in `tests/test_rule_decks.py` | SKY130 |
| `rewired_cell` | draws the `cell_pair_pmos_data1` of the tile's row 0 with data 0 in the layout only | LVS of `array_tile` | both |
| `rewired_link_cell` | draws the `cell_pair_link_data1` of the tile's row 0 with data 0 in the layout only | LVS of `array_tile` | both |
| `narrowed_poly_margin` | moves device A of every bit-line cell 0.05 um toward the cell's left edge | DRC of `array_tile` | both |
| `long_gate_endcap` | runs every gate poly 0.42 um further past its diffusion on the left, which widens the cells and still passes DRC and LVS | `test_built_cell_keeps_clear_of_its_edges` in `tests/test_template.py` | SKY130 |
| `missing_guard_ring` | draws the substrate-tap ring of `sense_amp_nmos` into a cell that nothing places, so that its NMOS devices stand outside any ring | the project's rule `rules/guard_ring.py` on the rebuilt cell | both |
| `quarter_width_input` | draws both fingers of the INP device of one latch type at a quarter of their width in schematic and layout, `sense_amp_nmos` on SKY130 and `sense_amp_pmos` on SG13G2 | the offset row of that type, `offset_nmos` on SKY130 and `offset_pmos` on SG13G2 | both |
| `unshielded_outputs` | draws both multiplexers without the VDD shield between the select strips and the output buses, which still passes DRC and LVS | `test_extracted_outputs_couple_alike_to_each_select` in `tests/test_multiplexer.py`, on `mux4to2_pmos` after a new extraction | both |

A quarter of SKY130's 1.5 um finger is under the kit's least width of 0.42 um, so that kit's `quarter_width_input` draws 0.42 um fingers, 28% of the width. signoff runs a fault that names a row at every corner and sample of that row, so each `quarter_width_input` repeats the 120 runs of its offset row. `rewired_cell` must also fail the words row of its pattern. That part waits for the 16-row group and stays in `signoff/pending`. The rewired link cell is held to LVS alone, which catches it.

### Listed misses

A test case that fails on the present design stays in the tests, marked as expected to fail, so that pytest reports it without failing CI.

| test | cases | what it finds |
|---|---|---|
| `test_extracted_matched_nets_balance` in `tests/test_guarded_rows.py` | `sense_amp_nmos` on both kits | X and Y of the extracted NMOS-type latch differ by 2.5% on SKY130 and 2.1% on SG13G2, against the test's 2%. In the input row each X stub stands between two TAIL stubs while the two Y stubs stand side by side. |
| `test_extracted_shares_of_both_signs_agree` in `tests/test_transfer.py` | `mux4to2_pmos` into `sense_amp_nmos` on SKY130 at tt, after extraction | The two split signs' shares differ by more than the test's 2%. In `make transfer-bench` at commit f1f8155 pair 1 gave 0.534 with BL high against 0.495 with BLB high, and pair 2 gave 0.549 against 0.490. In the extracted sense amplifiers of both kits the input short's gate couples 0.29 to 0.41 fF to INP and 0.03 to 0.07 fF to INN, so the short's release leaves a differential of one sign on the inputs before the select turns on. |

### Flow time

The specification gives a whole CI run 60 minutes. A CI machine may have only 2 cores, so the design plans for `make test` to stay under 100 core-minutes, which leaves the rest of the 120 for the install and for a slower machine. `.ci/run` prints its elapsed time as its last line, and `make test` prints the name and result of each test.

The times below come from the `signoff run` of each kit within `.ci/run` in a clean clone of commit 1b7bebd, once with all 8 cores of the machine and once held to 2 cores with `taskset -c 0,1`. Each check's time is the one that signoff prints for it.

| check | SKY130, 8 cores | SKY130, 2 cores | SG13G2, 8 cores | SG13G2, 2 cores |
|---|---|---|---|---|
| lock | 0 s | 0 s | 0 s | 0 s |
| drc | 6 s | 12 s | 7 s | 20 s |
| lvs | 2 s | 9 s | 1 s | 7 s |
| pex | 2 s | 9 s | 1 s | 7 s |
| spec | 35 s | 150 s | 46 s | 206 s |
| faults | 274 s | 355 s | 406 s | 426 s |

The whole `.ci/run` took 1274 s on 8 cores and 1560 s held to 2 cores, and both ended green. Held to 2 cores it used about 52 core-minutes of the 100 that the design plans for. The pytest tests took 412 s of that on 8 cores and 350 s on 2. At commit f1f8155 `tests/test_transfer.py` alone took 104 s outside CI, since its tests started a Python process for each raw file they measured. The commit after 1b7bebd runs those in the pytest process, and the file then took 26 s in a run held to 6 cores beside another CI run.

The offset bench is most of the rest. Its 120 runs a kit make up the spec check, and each kit's `quarter_width_input` fault repeats them, so at commit 41ffbd6 the fault made up about 244 s of SKY130's faults check and 418 s of SG13G2's on 8 cores. Those are the check's times then, 261 s and 440 s, less the 17 s and 22 s that all the other faults took at commit 6b0f330. One sample on one core of an otherwise idle machine, timed five times with `taskset -c 0`, the bench of commit 320b2d8 on the extracted cells of commit 810d0b8 at tt and seed 1, takes 1.4 to 1.7 s on SKY130 and 2.6 to 2.7 s on SG13G2. ngspice takes 1.2 to 1.5 s and 2.5 to 2.6 s of that, and loading the kit's models alone 0.16 to 0.18 s and 0.15 s. Both lie within the design's budgets of 6 s and 3 s a sample. The faults check took nearly as long on 8 cores as on 2, which suggests that signoff runs one fault's samples one after another, so a fault that names a row costs its row's whole serial time even on a large machine.

The benches and the studies that `make decision-bench`, `make transfer-bench`, `make mismatch-study` and `make monte-carlo` run stay outside CI. The decision bench's 16 runs took about 47 s one at a time at commit 810d0b8, the mismatch study about 8 minutes on 4 cores at commit aa28b26, and `make monte-carlo SAMPLES=1000 JOBS=8` 12 minutes at commit 810d0b8.

## Cells

Every cell comes from a parameterised generator in `src/birail/primitives/`. One parameter set gives both the schematic and the layout. The schematic is an Hdl21 module of the kit's own device module (`sky130_hdl21` or `ihp_hdl21`), written as SPICE.

| cell | devices |
|---|---|
| `cell_pair_nmos_data1`, `cell_pair_nmos_data0` | two NMOS cell devices on WL |
| `cell_pair_pmos_data1`, `cell_pair_pmos_data0` | two PMOS cell devices on WLB |
| `cell_pair_link_data1`, `cell_pair_link_data0` | two transmission gates on WL and WLB, for the pairs next to VCC/2 |
| `equalizer_nmos` | one NMOS switch across the pair, on EQ, for pair 4 |
| `equalizer_pmos` | one PMOS switch across the pair, on EQB, for pair 1 |
| `equalizer_pair2` | the switches of pair 2, sized from the equalize bench |
| `equalizer_pair3` | the switches of pair 3, sized from the equalize bench |
| `array_tile` | two rows of four cell pairs with mixed data and the equalizer row, signed off whole |
| `sense_amp_nmos` | clocked latch with an NMOS input pair, for pairs 1 and 2 |
| `sense_amp_pmos` | clocked latch with a PMOS input pair, for pairs 3 and 4 |
| `mux4to2_pmos` | four PMOS pass devices that take pair 1 or pair 2 to `sense_amp_nmos` |
| `mux4to2_nmos` | four NMOS pass devices that take pair 4 or pair 3 to `sense_amp_pmos` |
| `guard_ring` | a substrate-tap ring around one NMOS device, the ring generator's signed-off size |

In a cell pair, device A joins the pair's high line to the link node above (UP) and device B joins the low line to the link node below (DN). For data 1 the high line is BL, and for data 0 it is BLB. The two data versions differ only in via1. `tests/test_wiring.py` holds every built netlist to this rule, and `tests/test_data_layer.py` holds the two layouts of each pair to a difference in via1 alone.

| device | SKY130 W/L (um) | SG13G2 W/L (um) |
|---|---|---|
| cell devices | 0.84 / 0.15 | 0.60 / 0.13 |
| equalize switch | 0.84 / 0.15 | 0.60 / 0.13 |

The inner pairs sit near VCC/2, where a switch has little gate drive. Their equalizers put several switches of the size above in parallel where the equalize bench asks for it.

| cell | SKY130 | SG13G2 |
|---|---|---|
| `equalizer_pair2` | four PMOS and two NMOS switches | one PMOS switch |
| `equalizer_pair3` | one NMOS switch | one NMOS switch |

### Ports

| port | layer | meaning |
|---|---|---|
| BL, BLB | second metal, vertical | the pair's two bit lines |
| UP, DN | second metal, at the left and right edges | link nodes to the pair above and below (cell pairs only) |
| WL, WLB | first metal, horizontal | word line and its complement (cell pairs) |
| EQ, EQB | first metal, horizontal | equalize line and its complement (equalizers) |
| VSS | first metal, bottom rail | substrate tap |
| VDD | first metal, top rail | n-well tap |

### Row template

Every cell is drawn on the same row template, so that the cells of one array row abut without new wiring. From the bottom, a cell holds the substrate tap with the VSS rail, the NMOS slot with its gate strip, the PMOS slot in the n-well with its gate strip, and the well tap with the VDD rail. A slot without devices still carries its gate strip and the well. The bit lines run over the whole height, and UP and DN leave the cell at the same height on both sides. Mirror every other row about its rail, so that VSS meets VSS and VDD meets VDD.

A slot can stack several device rows under one gate strip, with a poly spine between the bit lines joining their gates. Rows fill a slot from the top. Every equalizer of a kit is drawn with the same slots, so that the equalizer row abuts whatever each pair's equalizer holds. On SKY130 the equalizer row's PMOS slot has room for two device rows, which makes that row 0.99 um taller than a row of cell pairs (4.555 um against 3.565 um).

`tests/test_template.py` reads every built cell back and checks the two edges that abutment relies on. No poly or diffusion may come nearer to the left or right edge than half its spacing rule, and no gate may run past its diffusion toward the nearer edge by more than the kit's endcap rule.

## Array tile

The array tile shows that the cells abut into an array that passes DRC and LVS. Row 0 lies at the bottom. Row 1 lies above it, mirrored so that the two rows share the VDD rail, and the equalizer row stands on row 1's VSS rail. Pair 1 is built from `cell_pair_pmos`, pairs 2 and 3 from `cell_pair_link` and pair 4 from `cell_pair_nmos`. Row 0 holds the word 0101 and row 1 holds 1010, with bit k on pair k + 1, so each cell differs from the cells beside and above it. The equalizers are `equalizer_pmos`, `equalizer_pair2`, `equalizer_pair3` and `equalizer_nmos` from pair 1 to pair 4.

Second-metal straps outside the cells tie the ladder's ends as the group will. VBL runs down the left edge over the UP ends of pair 1, VSS down the right edge over the DN ends of pair 4 with a via to each VSS rail, and VDD further left with a via to each VDD rail. The generator flattens the tile and labels its ports in the top cell.

| port | layer | meaning |
|---|---|---|
| BL1, BLB1 to BL4, BLB4 | second metal, vertical | the bit lines of pairs 1 to 4 |
| VBL | second metal, left strap | the link above pair 1 in both rows |
| ROW0_LINK1 to ROW0_LINK3, ROW1_LINK1 to ROW1_LINK3 | second metal | the link nodes between the pairs of each row |
| WL0, WLB0, WL1, WLB1 | first metal, horizontal | the word lines of rows 0 and 1 |
| EQ, EQB | first metal, horizontal | the equalize lines |
| VSS | second metal, right strap | ground, substrate, and the link below pair 4 |
| VDD | second metal, far left strap | n-well taps |

`tests/test_tile.py` flattens the built schematic and reads the extracted netlist that `make extracted` writes, and checks in both that every device of every cell joins the lines and links that the two words call for, on the right gate and body and at the right size.

## Sense amplifiers

The block senses each pair with a clocked latch whose inputs are the gates of its input pair, so that the multiplexer charges only gate and junction capacitance and the latch's swing never reaches the bit lines. `sense_amp_nmos` has an NMOS input pair and senses pairs 1 and 2, above VCC/2. `sense_amp_pmos` is its mirror with a PMOS input pair and senses pairs 3 and 4, below VCC/2. Each cell holds its input short, one device that joins INP and INN before each selection. `doc/sense-amp.md` describes the circuit, the offset estimate behind the input pair's size, and the offset bench with its Monte Carlo results.

| port | `sense_amp_nmos` | `sense_amp_pmos` |
|---|---|---|
| INP, INN | inputs, the gates of the input pair | inputs, the gates of the input pair |
| SHORTB or SHORT | low joins INP and INN | high joins INP and INN |
| SAE or SAEB | high enables the latch, low resets both outputs to VDD | low enables the latch, high resets both outputs to VSS |
| OUTP, OUTN | OUTN falls when INP is the higher input, OUTP when INN is | OUTP rises when INP is the higher input, OUTN when INN is |
| VDD, VSS | supply and ground, on the two guard rings | supply and ground, on the two guard rings |

Each input device is two fingers in the order ABBA with a dummy at each end of the row, and the right half of every matched group is drawn mirrored so that its wiring mirrors the left half. The input row sits in one guard ring and the load row (cross-coupled loads, resets and input short) in the other, side by side. Every net runs on a first-metal track above the rings, and each track lies between two grounded shields, so that OUTP and OUTN couple alike to the enable and to the inputs. The two tracks of INP and INN, of OUTP and OUTN and of the internal nodes X and Y run over the same span, from the leftmost stub of either net to the rightmost, so that neither side of the latch carries more wire. The SKY130 PMOS type draws its whole input row with the kit's low-threshold PMOS, `sky130_fd_pr__pfet_01v8_lvt`, since the standard PMOS barely conducts at pair 3's level at ss_cold and the latch did not part there.

| device | SKY130 NMOS type | SKY130 PMOS type | SG13G2 NMOS type | SG13G2 PMOS type |
|---|---|---|---|---|
| input finger, two a side | 1.5 / 0.4 | 3.5 / 0.6, low threshold | 1.25 / 0.4 | 1.5 / 0.3 |
| cross-coupled pair on the input side | 2.0 / 0.5 | 2.0 / 0.7, low threshold | 2.0 / 0.5 | 1.0 / 0.25 |
| tail | 2.0 / 0.25 | 2.0 / 0.35, low threshold | 2.0 / 0.25 | 2.0 / 0.25 |
| cross-coupled loads, resets, input short | 1.0 / 0.25 | 1.0 / 0.25 | 1.0 / 0.25 | 1.0 / 0.25 |

Sizes are W / L in um. The input pairs are sized from the kits' mismatch data, as `doc/sense-amp.md` shows. The low-threshold PMOS of SKY130 matches worse than the standard one, so its input pair is the largest. The cells are 50 to 66 um wide and about 10 um tall, much wider than the four pairs of a group. The block's floorplan will need them folded or the two rings stacked.

| cell | SKY130 | SG13G2 |
|---|---|---|
| `sense_amp_nmos` | 495 um² | 532 um² |
| `sense_amp_pmos` | 627 um² | 509 um² |

The areas come from the LVS check of `signoff run` at commit 41ffbd6.

### Guard rings and their rule

`draw_guard_ring` in `src/birail/layout/guard_ring.py` draws a closed ring of substrate tap or n-well tap, with its contacts and a closed first-metal ring, around a clear box that its caller sizes to what the ring encloses. An n-well-tap ring also draws the well over its inside. The cell `guard_ring` signs off the generator around one NMOS device, whose body is the ring, since LVS has nothing to compare in a ring alone.

`rules/guard_ring.py` is the project's own layout rule, since signoff does not check guard rings. Run it as `.venv/bin/python rules/guard_ring.py GDS CELL --kit sky130` (or `sg13g2`). It fails unless every NMOS lies inside a closed, contacted substrate-tap ring and every PMOS inside a closed, contacted n-well-tap ring, and it fails on a missing GDS, an unknown cell or an unknown kit. `tests/test_sense_amp.py` runs it on both sense amplifiers and `guard_ring` of both kits, and the `missing_guard_ring` fault must fail it.

### Decision bench

The decision bench drives each latch from ideal sources at each common mode it sees, with an input of +40 mV and of -40 mV, and requires each case to resolve to the right side. It prints the time from the enable's 50% point until OUTP and OUTN are 90% of VDD apart, and at tt the energy that the cell's own supply gives for one whole enable, decide and reset cycle. The common modes are the ladder model's levels of pairs 1 to 4 at each corner. `make decision-bench` runs both kits and types at tt and ss_cold, on the schematic and after extraction, one core a run.

These figures come from `make decision-bench` in a clean clone of commit 810d0b8. Every case resolved to the right side. Times are in ns for +40 mV and -40 mV at each pair's level, and energy is in fJ.

| kit | type | corner | view | first pair, +40 / -40 | second pair, +40 / -40 | energy |
|---|---|---|---|---|---|---|
| SKY130 | NMOS | tt | schematic | 0.542 / 0.542 | 0.540 / 0.540 | 118 |
| SKY130 | NMOS | tt | extracted | 0.839 / 0.845 | 0.996 / 0.994 | 269 |
| SKY130 | NMOS | ss_cold | schematic | 0.693 / 0.693 | 0.655 / 0.655 |  |
| SKY130 | NMOS | ss_cold | extracted | 0.928 / 0.923 | 1.238 / 1.238 |  |
| SKY130 | PMOS | tt | schematic | 1.076 / 1.076 | 1.047 / 1.047 | 227 |
| SKY130 | PMOS | tt | extracted | 2.042 / 2.028 | 1.781 / 1.752 | 412 |
| SKY130 | PMOS | ss_cold | schematic | 1.285 / 1.285 | 1.160 / 1.160 |  |
| SKY130 | PMOS | ss_cold | extracted | 2.841 / 2.829 | 2.090 / 2.072 |  |
| SG13G2 | NMOS | tt | schematic | 0.516 / 0.516 | 0.516 / 0.516 | 72 |
| SG13G2 | NMOS | tt | extracted | 0.776 / 0.781 | 0.891 / 0.889 | 167 |
| SG13G2 | NMOS | ss_cold | schematic | 0.579 / 0.579 | 0.578 / 0.578 |  |
| SG13G2 | NMOS | ss_cold | extracted | 0.817 / 0.817 | 1.038 / 1.036 |  |
| SG13G2 | PMOS | tt | schematic | 0.676 / 0.676 | 0.531 / 0.531 | 49 |
| SG13G2 | PMOS | tt | extracted | 2.147 / 2.149 | 1.426 / 1.440 | 137 |
| SG13G2 | PMOS | ss_cold | schematic | 0.901 / 0.901 | 0.644 / 0.644 |  |
| SG13G2 | PMOS | ss_cold | extracted | 3.033 / 3.034 | 1.739 / 1.761 |  |

The first pair is pair 1 for the NMOS type and pair 3 for the PMOS type. After extraction the times for +40 mV and -40 mV agree within 0.03 ns, since the tracks of each matched pair of nets now run over the same span. The larger cross-coupled pair that brought the offset rows to pass made three of the four types slower and costlier than at commit aa28b26. At tt the extracted energy rose from 226 to 269 fJ on the SKY130 NMOS type, from 360 to 412 fJ on the SKY130 PMOS type and from 138 to 167 fJ on the SG13G2 NMOS type, and the slowest extracted case, the SG13G2 PMOS type at pair 3 and ss_cold, went from 2.90 to 3.03 ns. The SG13G2 PMOS type, which kept its pair, moved from 131 to 137 fJ.

A read makes four decisions, two on each type. At the extracted energies above, the sense amplifiers alone would take about 1.36 pJ a read on SKY130 and 0.61 pJ on SG13G2, against the 0.3 pJ that the design budgets for the multiplexers, sense amplifiers and latches together. The specification's read energy row allows 1.5 pJ on SKY130 and 1.0 pJ on SG13G2 for the whole read, so the cells must shrink before the block is built. With their enables counted, the four decisions of the drawn SKY130 cells already take a read past the specification's 1.5 pJ, so that row cannot be met until the latches are redrawn.

### Offset bench

The offset bench finds the input offset of both latch types after extraction, with the mismatch of every device, at both common modes that each type sees. One ngspice run a sample bisects all four at once. signoff runs it for the rows `offset_nmos` and `offset_pmos`, 40 fixed seeds at tt, ss_cold and ff_hot on each kit, and judges mean plus or minus 3 sigma of each type's figure against the specification's limit. `doc/sense-amp.md` describes the bench, the two layout changes that brought both rows to pass, and longer runs of up to 1000 seeds.

| kit | type | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SKY130 | NMOS | -25.9 mV | +25.1 mV | -29.9 mV |
| SKY130 | PMOS | +31.5 mV | +30.3 mV | +35.4 mV |
| SG13G2 | NMOS | -27.2 mV | -24.6 mV | -31.5 mV |
| SG13G2 | PMOS | -18.9 mV | -16.7 mV | -23.2 mV |

Each value is the bound of mean plus or minus 3 sigma, of larger magnitude, that the row judges. The figures come from `signoff run` of the CI run at commit 41ffbd6.

## Multiplexers

`mux4to2_pmos` takes pair 1 in step A or pair 2 in step B to the inputs of `sense_amp_nmos`, and `mux4to2_nmos` takes pair 4 in step A or pair 3 in step B to the inputs of `sense_amp_pmos`. Each pair has one pass device from BL to OUTP and one from BLB to OUTN, at the cell devices' size. Each cell is two pair columns wide at the array's pitch, so that it stands under the array's bottom row, mirrored onto its VSS rail, and the bit lines run straight into it. Each cell is 33.0 um² on SKY130 and 33.9 um² on SG13G2, as the LVS check of `signoff run` in the CI run at commit 1b7bebd gives. `doc/multiplexer.md` describes the circuit, the layout and the choice of one device a line on the inner pairs.

| port | `mux4to2_pmos` | `mux4to2_nmos` |
|---|---|---|
| BL1 to BLB2, or BL3 to BLB4 | the bit lines of pairs 1 and 2 | the bit lines of pairs 3 and 4 |
| SELA_B or SELA | low passes pair 1 | high passes pair 4 |
| SELB_B or SELB | low passes pair 2 | high passes pair 3 |
| OUTP, OUTN | to INP and INN of `sense_amp_nmos` | to INP and INN of `sense_amp_pmos` |
| VSS, VDD | substrate tap and n-well tap | substrate tap and n-well tap |

`tests/test_multiplexer.py` checks in the built schematic and the extracted netlist that each device joins its line to its output on the right select and body, and that the bit-line pins of the two cells side by side lie at the x positions of the array tile's bit lines. It also holds OUTP and OUTN of the extracted cells alike in their capacitance to each select, to the bound that `doc/multiplexer.md` gives.

### Transfer bench

The transfer bench takes a pair's split from two preset lines through the multiplexer into the latch inputs, with the latch held off, and then turns the select off again. `doc/multiplexer.md` describes its deck and defines each figure. Each run takes two level sets, the complete-sharing ladder and the ladder model's ss_cold row of the kit with the middle link incomplete.

These figures come from `make transfer-bench` in a clean clone of commit f1f8155. Share and settle time are given for the complete set and the model set. The split change and both injections are of the complete set. The model set's split change and differential injection lie within 1 mV of them, and its injection within 3 mV. The input capacitance is measured once a pair, at the complete set's level. Split change and injections are in mV, and the input capacitance is in fF.

| kit | type | corner | view | pair | share | settle time (ns) | split change | injection | differential injection | input capacitance |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | PMOS | tt | schematic | 1 | 0.792 / 0.794 | 0.06 / 0.06 | -45 | +95.8 | +2.6 | 4.9 |
| SKY130 | PMOS | tt | schematic | 2 | 0.815 / 0.815 | 0.18 / 0.18 | -40 | +74.9 | +18.2 | 4.8 |
| SKY130 | PMOS | tt | extracted | 1 | 0.495 / 0.495 | 0.17 / 0.18 | -109 | +27.6 | -1.1 | 24.0 |
| SKY130 | PMOS | tt | extracted | 2 | 0.490 / 0.490 | 0.34 / 0.35 | -110 | +27.1 | -1.1 | 23.9 |
| SKY130 | PMOS | ss_cold | schematic | 1 | 0.784 / 0.787 | 0.07 / 0.07 | -42 | +62.1 | +4.6 | 4.9 |
| SKY130 | PMOS | ss_cold | schematic | 2 | 0.801 / 0.785 | 0.95 / not settled | -35 | +41.5 | +15.0 | 4.9 |
| SKY130 | PMOS | ss_cold | extracted | 1 | 0.493 / 0.494 | 0.21 / 0.23 | -99 | +18.6 | -1.1 | 24.1 |
| SKY130 | PMOS | ss_cold | extracted | 2 | 0.488 / 0.486 | 0.89 / 1.01 | -99 | +18.2 | -1.1 | 24.0 |
| SKY130 | NMOS | tt | schematic | 4 | 0.728 / 0.728 | 0.03 / 0.03 | -59 | -74.6 | +2.3 | 8.4 |
| SKY130 | NMOS | tt | schematic | 3 | 0.732 / 0.732 | 0.07 / 0.07 | -58 | -68.0 | +7.2 | 8.7 |
| SKY130 | NMOS | tt | extracted | 4 | 0.433 / 0.433 | 0.06 / 0.06 | -122 | -28.7 | -1.7 | 31.1 |
| SKY130 | NMOS | tt | extracted | 3 | 0.426 / 0.426 | 0.10 / 0.10 | -124 | -29.3 | -0.9 | 31.4 |
| SKY130 | NMOS | ss_cold | schematic | 4 | 0.720 / 0.720 | 0.03 / 0.03 | -54 | -58.3 | +4.5 | 8.9 |
| SKY130 | NMOS | ss_cold | schematic | 3 | 0.718 / 0.718 | 0.11 / 0.11 | -55 | -50.8 | +7.1 | 9.3 |
| SKY130 | NMOS | ss_cold | extracted | 4 | 0.432 / 0.432 | 0.07 / 0.07 | -110 | -22.9 | -1.3 | 31.6 |
| SKY130 | NMOS | ss_cold | extracted | 3 | 0.421 / 0.421 | 0.14 / 0.14 | -113 | -23.4 | -0.8 | 32.0 |
| SG13G2 | PMOS | tt | schematic | 1 | 0.803 / 0.803 | 0.05 / 0.05 | -28 | +81.3 | -0.2 | 5.8 |
| SG13G2 | PMOS | tt | schematic | 2 | 0.805 / 0.805 | 0.14 / 0.14 | -28 | +78.2 | +2.3 | 5.7 |
| SG13G2 | PMOS | tt | extracted | 1 | 0.413 / 0.412 | 0.17 / 0.17 | -84 | +11.5 | -1.0 | 34.5 |
| SG13G2 | PMOS | tt | extracted | 2 | 0.395 / 0.396 | 0.29 / 0.28 | -87 | +11.6 | -1.2 | 34.4 |
| SG13G2 | PMOS | ss_cold | schematic | 1 | 0.804 / 0.804 | 0.06 / 0.06 | -25 | +69.6 | +1.6 | 5.8 |
| SG13G2 | PMOS | ss_cold | schematic | 2 | 0.806 / 0.806 | 0.37 / 0.33 | -25 | +65.4 | +2.8 | 5.7 |
| SG13G2 | PMOS | ss_cold | extracted | 1 | 0.413 / 0.412 | 0.22 / 0.23 | -76 | +9.8 | -0.9 | 34.5 |
| SG13G2 | PMOS | ss_cold | extracted | 2 | 0.395 / 0.395 | 0.54 / 0.52 | -78 | +9.9 | -1.1 | 34.4 |
| SG13G2 | NMOS | tt | schematic | 4 | 0.790 / 0.790 | 0.03 / 0.03 | -30 | -86.9 | -1.9 | 6.3 |
| SG13G2 | NMOS | tt | schematic | 3 | 0.793 / 0.793 | 0.09 / 0.08 | -30 | -87.5 | +1.1 | 6.2 |
| SG13G2 | NMOS | tt | extracted | 4 | 0.410 / 0.409 | 0.08 / 0.08 | -85 | -15.9 | -1.2 | 33.9 |
| SG13G2 | NMOS | tt | extracted | 3 | 0.391 / 0.392 | 0.15 / 0.15 | -88 | -16.1 | -1.0 | 33.8 |
| SG13G2 | NMOS | ss_cold | schematic | 4 | 0.792 / 0.792 | 0.04 / 0.04 | -27 | -77.7 | +0.4 | 6.3 |
| SG13G2 | NMOS | ss_cold | schematic | 3 | 0.795 / 0.794 | 0.22 / 0.20 | -27 | -75.1 | +2.3 | 6.2 |
| SG13G2 | NMOS | ss_cold | extracted | 4 | 0.409 / 0.408 | 0.12 / 0.12 | -77 | -13.6 | -1.2 | 33.9 |
| SG13G2 | NMOS | ss_cold | extracted | 3 | 0.389 / 0.390 | 0.29 / 0.28 | -79 | -13.7 | -0.9 | 33.8 |

After extraction every pair settles within 1.01 ns, about half of its window, and 39% to 50% of the split reaches the latch inputs. The share follows C_line / (C_line + C_in), since each extracted latch input carries 24 to 34 fF, of which the multiplexer's wiring is 2.8 to 3.9 fF. In the block the word line stays on through the select window, and the cells refill the lines (Charge-recycling ROM read path, section "Read path"), which this bench of isolated lines leaves out. On the schematic the latch inputs carry only 5 to 9 fF. There the model set's pair 2 on SKY130 at ss_cold has not settled by the end of the window, and `make transfer-bench` reports that run as failed.

## Layout on each kit

On SKY130 the project draws every device from the kit module's rules with klayout.db (diffusion, poly, contacts, local interconnect, implants, well and taps). On SG13G2 the transistors are the kit's SG13_dev PCells, placed with klayout.db from a plain Python process. Every layer number and rule value lives in `src/birail/kits/`.

Each kit module names, beside every rule value, the deck rule that states it, and `tests/test_rule_decks.py` reads that rule by its name from the kit's own deck under `PDK_ROOT` and prints both values. The test fails when a value differs from its deck, when a deck is missing, and when a deck lacks the named rule. A value may also be the sum of deck rules, such as SKY130's poly pad spacing, licon.14 less licon.8.

| kit | decks read, under `PDK_ROOT` | values that no deck states |
|---|---|---|
| SKY130 | the KLayout deck `sky130A_mr.drc` that sign-off runs, Magic's tech file `sky130A.tech` for the front-end rules that the KLayout deck leaves out, and the full KLayout deck `sky130A.lydrc` for licon.15 | none |
| SG13G2 | the rule table `sg13g2_tech_default.json` that the kit's main KLayout deck reads, and the maximal deck `sg13g2_maximal.drc` for M2.c1 | `tap_height` and `diff_space_tap`, which the kit module names as project margins with their reasons |

## Link bench

The link between pair 2 and pair 3 sits near VCC/2, where a single device has little gate drive. The link bench joins two 25 fF lines at 0.625 VCC and 0.375 VCC through that link and gives the time until the two lines differ by less than 1% of their mean. It measures a single-device link (the PMOS device of pair 2 in series with the NMOS device of pair 3) and the transmission-gate link of the link cells. `doc/link-bench.md` describes the bench, and `make link-bench` runs it.

These times in ns come from `make link-bench` at commit f3d4f73.

| kit | link | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|---|
| SKY130 | single device | 3.04 | 3.01 | 310 | 280 |
| SKY130 | transmission gate | 1.43 | 1.59 | 48.2 | 60.5 |
| SG13G2 | single device | 2.24 | 2.35 | 46.7 | 50.9 |
| SG13G2 | transmission gate | 1.36 | 1.49 | 30.4 | 31.8 |

The transmission gate is five to six times faster than the single device on SKY130 at ss_cold, and about 1.6 times faster on SG13G2. At the present device sizes it still takes 30 to 61 ns at ss_cold to settle to 1%, which is longer than the specification's access limit of 20 ns. The block's charge-sharing delay and the sizing of the link cells have to be set against that.

## Equalize bench

The equalize bench starts a pair of lines loaded by 16 rows a quarter of VCC apart about the pair's level and gives what the pair's equalizer leaves across it 10 ns after EQ is asserted. The design asks for less than 5 mV at ss_cold on pairs 2 and 3. It also gives the time constant of the tail of each pair's decay. `doc/equalize-bench.md` describes the bench, and `make equalize-bench` runs it. In CI, `tests/test_equalize.py` runs it on the extracted cells of both kits at ss_cold and holds every residue under 5 mV.

These figures come from `make equalize-bench` at commit c184684. A residue is the larger of the two start directions, and a residue under 0.00005 mV prints as 0.0000.

| kit | corner | view | pair 2 residue (mV) | pair 3 residue (mV) | pair 2 time constant (ns) | pair 3 time constant (ns) |
|---|---|---|---|---|---|---|
| SKY130 | tt | schematic | 0.0000 | 0.0000 | 0.040 | 0.030 |
| SKY130 | tt | extracted | 0.0000 | 0.0000 | 0.116 | 0.094 |
| SKY130 | ss_cold | schematic | 0.0000 | 0.0000 | 0.335 | 0.088 |
| SKY130 | ss_cold | extracted | 0.0107 | 0.0000 | 1.005 | 0.263 |
| SG13G2 | tt | schematic | 0.0000 | 0.0000 | 0.095 | 0.052 |
| SG13G2 | tt | extracted | 0.0000 | 0.0000 | 0.389 | 0.216 |
| SG13G2 | ss_cold | schematic | 0.0000 | 0.0000 | 0.375 | 0.214 |
| SG13G2 | ss_cold | extracted | 0.3052 | 0.0028 | 1.524 | 0.879 |

The extracted time constants are about three times those of the schematic, since the extracted lines carry their wiring. For a residue under 5 mV the time constant must stay under about 2.3 ns on SKY130 and 2.5 ns on SG13G2 at ss_cold.

Pair 2 on SKY130 is the only inner pair that one switch of cell size cannot equalize. The sizes below were tried on the extracted cells at ss_cold, each with the equalizer's rows changed in a working copy of `src/birail/primitives/__init__.py` before commit c184684. The last one is the committed cell.

| pair 2 equalizer on SKY130 | residue (mV) | time constant (ns) |
|---|---|---|
| one PMOS switch | 19.6 | 4.21 |
| one PMOS and one NMOS switch | 11.9 | 3.48 |
| two PMOS and two NMOS switches, in the cell pairs' row height | 0.50 | 1.65 |
| four PMOS and two NMOS switches, with a second PMOS row | 0.011 | 1.00 |

The third size meets the limit with its time constant 28% under 2.3 ns. The fourth leaves more than twice that time constant as margin, for the cost of 0.99 um of height in the equalizer row and two more switch junctions on each line of pair 2, so it is the one drawn.

## Ladder model

The ladder model gives the equalized level and split of every pair of a group, the charge and energy taken from VBL per read, and the number of reads that the ladder needs to form from lines at ground. It solves the charge-sharing steps of a read in sympy, with a line capacitance for every pair and a completeness f for every link. With `--kit` it takes the line capacitances and each link's conductance from the extracted cells on the kit's models at a corner, and computes f for a word-line time. `doc/model.md` describes the model, its command and its checks against simulation.

```
.venv/bin/python -m birail.model --pairs 4 --vcc 1.8
.venv/bin/python -m birail.model --pairs 4 --kit sky130 --corner ss_cold --word-line-ns 12
```

These figures come from the second command on each kit at tt and at ss_cold, at commit 1642b89, with 12 ns of word line. Only the middle link is left clearly incomplete, and only at ss_cold.

| kit | corner | f of the middle link | least split | specification's floor | reads until every level is within 10% |
|---|---|---|---|---|---|
| SKY130 | tt | 1.000 | 346 mV | 216 mV | 24 |
| SKY130 | ss_cold | 0.747 | 290 mV | 194 mV | 25 |
| SG13G2 | tt | 1.000 | 258 mV | 144 mV | 22 |
| SG13G2 | ss_cold | 0.717 | 214 mV | 130 mV | 23 |

## Coupling to the gate strips

Each bit line's first-metal stubs lie next to a gate strip, so a word-line or equalize edge couples into the two lines unequally. `signoff extract` on both configurations at commit 1642b89 gives these coupling capacitances in fF for data 1, where BL is the high line.

| cell | kit | BL to WL or EQ | BL to WLB or EQB | BLB to WL or EQ | BLB to WLB or EQB |
|---|---|---|---|---|---|
| `cell_pair_nmos_data1` | SKY130 | 0.244 | 0.039 | 0.065 | 0.038 |
| `cell_pair_pmos_data1` | SKY130 | 0.040 | 0.238 | 0.193 | 0.060 |
| `cell_pair_link_data1` | SKY130 | 0.239 | 0.238 | 0.218 | 0.058 |
| `equalizer_nmos` | SKY130 | 0.244 | 0.040 | 0.055 | 0.040 |
| `equalizer_pmos` | SKY130 | 0.044 | 0.237 | 0.092 | 0.048 |
| `equalizer_pair2` | SKY130 | 0.347 | 0.386 | 0.314 | 0.102 |
| `equalizer_pair3` | SKY130 | 0.244 | 0.040 | 0.055 | 0.040 |
| `cell_pair_nmos_data1` | SG13G2 | 0.373 | 0.019 | 0.044 | 0.019 |
| `cell_pair_pmos_data1` | SG13G2 | 0.023 | 0.370 | 0.210 | 0.041 |
| `cell_pair_link_data1` | SG13G2 | 0.372 | 0.370 | 0.233 | 0.040 |
| `equalizer_nmos` | SG13G2 | 0.370 | 0.019 | 0.031 | 0.019 |
| `equalizer_pmos` | SG13G2 | 0.019 | 0.367 | 0.213 | 0.028 |
| `equalizer_pair2` | SG13G2 | 0.019 | 0.367 | 0.213 | 0.028 |
| `equalizer_pair3` | SG13G2 | 0.370 | 0.019 | 0.031 | 0.019 |

Against a line of 25 fF, a full-swing edge on 0.2 fF moves a line by about 14 mV on SKY130. When WL rises and WLB falls, a PMOS cell pair's high line is pulled down and its low line up, which shrinks that pair's split while its links are still sharing charge. The equalizer's own edges leave a pair with a small offset between BL and BLB before evaluate starts. An equalizer with one switch couples like the outer pairs' equalizer of the same type, while `equalizer_pair2` on SKY130 has switches on both strips, so both of its lines couple to EQ and to EQB. Expect the block's read benches to show both effects.

## Repository

| path | holds |
|---|---|
| `src/birail/kits/` | the kit interface and one module for each kit |
| `src/birail/layout/` | device drawing for each kit, the bit-line row template, guard rings and the guarded device rows of the sense amplifiers |
| `src/birail/primitives/` | the cell generators |
| `src/birail/model/` | the sympy ladder model and its kit runs |
| `src/birail/checks/` | readers and checks of the built views, and the kit rule tables held to the kits' decks |
| `src/birail/measure/` | the measures that turn a bench's raw file into figures, the decision, offset and transfer benches with what they share, and the sense amplifiers' studies |
| `benches/` | ngspice decks |
| `rules/` | the project's own layout rules in KLayout Python |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests |
| `tests/faults/` | the planted faults, as patches |
| `doc/` | the design review table, the model page, the sense-amplifier and multiplexer pages and the bench pages |
