# Equalize bench

Each read starts by equalizing every bit-line pair with its own switch across BL and BLB. Pairs 2 and 3 of a group of four sit at 0.625 VCC and 0.375 VCC, close to VCC/2, where a single switch has little gate drive. Each of these inner pairs therefore has an equalizer cell of its own, `equalizer_pair2` and `equalizer_pair3`, which must leave less than 5 mV across its pair after 10 ns of equalize at ss_cold (Charge-recycling ROM read path, section "Array"). The equalize bench tells you what each cell leaves and how fast the pair's split decays.

## What the bench does

Each case is one bit-line pair loaded by 16 rows of `cell_pair_link_data1` and the pair's equalizer cell. Every row is off, with WL low and WLB high. The UP node of every row is held on a source halfway between the pair's level and the level of the pair above, and the DN node halfway to the pair below, so the off rows leak as they do in the group.

The two lines start with `.ic` a quarter of VCC apart about the pair's level, which is the full split of a group of four with complete charge sharing. At t = 0 EQ rises and EQB falls, each in 50 ps. The run lasts 20 ns with a step of at most 10 ps, and the deck writes the eight line voltages to `equalize.raw` in its run folder. The same deck serves both kits, since signoff supplies the models and `vdd` of each corner.

| case | pair | equalizer | BL at start | BLB at start |
|---|---|---|---|---|
| `pair2_high` | 2 | `equalizer_pair2` | 0.75 VCC | 0.5 VCC |
| `pair2_low` | 2 | `equalizer_pair2` | 0.5 VCC | 0.75 VCC |
| `pair3_high` | 3 | `equalizer_pair3` | 0.5 VCC | 0.25 VCC |
| `pair3_low` | 3 | `equalizer_pair3` | 0.25 VCC | 0.5 VCC |

| row node | pair 2 | pair 3 |
|---|---|---|
| UP | 0.75 VCC | 0.5 VCC |
| DN | 0.5 VCC | 0.25 VCC |

Both directions of the split are run because the extracted lines are not symmetric, so a pair can equalize faster from one side than from the other.

## Running it

You run all eight combinations with `make equalize-bench` once `make extracted` has built the cells. It calls `signoff sim signoff/crrom_KIT.toml equalize --corner C` for each kit at tt and ss_cold, once with `--schematic` and once on the extracted cells, each on one core in its own folder under `build/equalize/runs/`. Each run's figures go to `build/equalize/KIT-CORNER-VIEW.txt`. The target runs every combination and then stops with an error if any run failed or gave no figure.

You run a single case with the command below.

```
signoff sim signoff/crrom_sky130.toml equalize --corner ss_cold --schematic -j 1 --out build/equalize/runs/mine
```

One run at ss_cold on one core took about 7 s on SKY130 and 8 s on SG13G2 on the extracted cells, and `make equalize-bench` took 54 s for all eight runs.

## What the measure prints

After each run signoff calls `python -m birail.measure.equalize`, which reads `equalize.raw` from the run folder with spicelib. You can also give it the path of a raw file. It prints these figures as `name = number`.

| figure | meaning |
|---|---|
| `pair2_high_residue_mv`, `pair2_low_residue_mv`, `pair3_high_residue_mv`, `pair3_low_residue_mv` | \|V(BL) - V(BLB)\| in mV 10 ns after the start of the EQ edge |
| `largest_residue_mv` | the largest of the four residues |
| `pair2_time_constant_ns`, `pair3_time_constant_ns` | the time constant of the pair's decay in ns, the longer of its two cases |

The time constant comes from the tail of the decay. The measure finds the last times at which the split falls through 10 mV and through 2.5 mV, and divides the time between them by ln 4. At those levels the switch works far below its saturation voltage, so its current is close to proportional to the voltage across it and the tail is a single exponential. Two lines of capacitance C joined through a resistance R decay with a time constant of R C / 2.

The measure exits with a one-line message and a non-zero code in these cases.

| case | what it prints |
|---|---|
| no raw file, a file that spicelib cannot read, a missing line vector, fewer points than the header gives, or a run that ends before 10 ns | no figure |
| a split that is still above 10 mV or 2.5 mV at the end of the run | every residue, and no time constant for that pair |
| a residue of 5 mV or more | every figure, and the case that failed |

signoff treats a non-zero exit as a failed run, so `make equalize-bench` takes the figures from the measure's own `post.log` in the run folder.

## How the tests check it

`tests/test_equalize.py` runs the bench's own equalize sources, presets, run and write lines on ideal pairs in ngspice, each pair two 25 fF capacitors joined through a switch and a resistor (`tests/cases/equalize/ideal.sp`).

| test | what it checks |
|---|---|
| `test_residue_either_side_of_the_limit` | residues of 98% and 102% of the limit, with BL high and with BL low, against their hand values within 0.5%, and that only the cases over the limit are named |
| `test_time_constant_against_hand_value` | the time constants of 40 and 80 kohm against R C / 2 within 1% |
| `test_pair_that_never_equalizes` | a switch that never closes gives the full split and no time constant |
| `test_missing_raw_file`, `test_run_cut_short`, `test_raw_file_without_a_line`, `test_garbled_header`, `test_raw_file_cut_between_points` | each fails with one line and no figure |

The tests whose names start with `test_built` need the built cells and their GDS. `test_built_pair2_time_constant_against_hand_value` runs the bench on the SKY130 schematic at ss_cold and compares the time constant of pair 2 with R C / 2 within 25%. R is the resistance of `equalizer_pair2` from a DC operating point with the cell on between two sources 1 mV either side of the pair's level. C is the capacitance of each line, from an AC run at 1 MHz that drives the two lines of 16 rows and the cell in opposite directions. `test_built_extracted_residues_under_limit` runs the bench on the extracted cells of each kit at ss_cold and checks every residue against the limit.
