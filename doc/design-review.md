# Design review table

This table follows each finding of the design review of the charge-recycling ROM read path to the test or run that covers it. A finding is covered when the named test or run exists and passes in CI. A finding that is planned names the build step of the design document (section "Build order") that brings its test.

## First review

| finding | subject | test or run | state |
|---|---|---|---|
| O1 | gap between the input short and the select | timer bench, smallest gap between every pair of switches that must not overlap | planned, step 4 |
| O2 | energy cross-check counts every capacitance that VBL reaches | energy bench at tt with the charge count, and its hand calculation | planned, step 6 |
| O3 | row latch against an early row change | read bench with ROW changed at the earliest allowed instant | planned, step 5 |
| O4 | missing equalize switch named by a schematic run | schematic run, then the `missing_equalizer` fault on both kits | planned, step 6 |
| O5 | link cells signed off as primitives | `cell_pair_link_data1` and `cell_pair_link_data0` in both kits' `[library]`, passing drc, lvs and pex in `signoff run` | covered for the cells; the `rewired_link_cell` fault is planned, step 6 |
| B1 | ladder preset and wake-up count | wake-up bench at tt, and a read bench started 20% off the preset | planned, steps 2 and 5 |
| B2 | timer energy | timer bench energy a read at every corner | planned, step 4 |
| B3 | flow time on a small machine | the flow-time table in the README, from `signoff run` on 8 cores and on 2 | covered |
| B4 | stopped-clock leakage of the row drivers | leakage bench at ff_hot on both kits | planned, step 6 |
| B5 | stretch energy ratio at 16 rows | comparison group energy bench and the study against rows | planned, step 8 |
| L1 | ladder decay after a long clock stop | wake-up bench and a leakage-decay run at ff_hot | planned, steps 2 and 6 |
| L2 | gaps that collapse at opposite corners | timer bench, every gap at every corner | planned, step 4 |
| L3 | single devices near VCC/2 at ss_cold | link bench, `make link-bench`, single-device and transmission-gate link at tt and ss_cold, schematic and extracted | covered by the bench, which shows the gate faster than one device but still slower than the access limit at ss_cold at the present sizes; the sizing is planned with the block, step 5 |

## Second review

Three cases came from a second reading of the design and the specification. None of the parts they concern is built yet, so each rule below belongs to the part's description, and each case stands in `signoff/pending` under the part's row until its bench runs.

| case | rule for the part | pending row |
|---|---|---|
| Power-up with CLK low | A reset input holds every word line off from power-up until a CLK high phase has loaded ROW, since the row latch can wake with several rows set and join VBL to ground through the array. A supply-ramp bench with CLK low and two row latches set shows only leakage. | `plan:cell:*/crrom_n4x16_*` |
| Hold time under repeated stops | The hold time is the longest interval between reads that can repeat without end with every word correct, measured at ff_hot with CLK parked high and parked low. Drift from one stop decays by about 0.85 a cycle, so repeated stops just under a single-stop hold time add up and misread. | `plan:bench:wake_up` |
| Minimum CLK phases | The minimum CLK low and high times are measured at every corner, published in the datasheet and as Liberty minimum pulse widths, and the Verilog model returns X when either is violated. A short low phase releases the word lines before the second sense step. | `plan:bench:timer`, `plan:view:liberty`, `plan:view:verilog` |
