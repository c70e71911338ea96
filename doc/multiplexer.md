# Pass multiplexers

The read path senses the four pairs of a group with two latches, in two steps (Charge-recycling ROM read path, section "Read path"). `mux4to2_pmos` takes pair 1 in step A or pair 2 in step B to the inputs of `sense_amp_nmos`. `mux4to2_nmos` takes pair 4 in step A or pair 3 in step B to the inputs of `sense_amp_pmos`. The PMOS type passes the pairs above VCC/2 and the NMOS type the pairs below, since an NMOS device cannot pass a level near VCC (Charge-recycling ROM read path, section "Read path").

## Circuit

Each pair has two pass devices, one from BL to OUTP and one from BLB to OUTN, on the select of its step. The PMOS type's selects are active low. Connect OUTP to the latch's INP and OUTN to its INN, so that data 1, which makes BL the high line, makes INP the higher input.

| port | `mux4to2_pmos` | `mux4to2_nmos` |
|---|---|---|
| BL1, BLB1, BL2, BLB2 or BL3, BLB3, BL4, BLB4 | the bit lines of pairs 1 and 2 | the bit lines of pairs 3 and 4 |
| SELA_B or SELA | low passes pair 1 | high passes pair 4 |
| SELB_B or SELB | low passes pair 2 | high passes pair 3 |
| OUTP, OUTN | to INP and INN of `sense_amp_nmos` | to INP and INN of `sense_amp_pmos` |
| VSS, VDD | ground and the n-well | ground and the n-well |

Turn at most one select on at a time. Turn the latch's input short off before the select turns on, and the select off before the latch is enabled, so that the latch's swing never reaches the bit lines.

The pass devices are the size of the cell devices, 0.84 / 0.15 um on SKY130 and 0.60 / 0.13 um on SG13G2, so that they fit the array's columns.

## Layout

Each multiplexer is two pair columns wide, at the pitch of the array's cell pairs, and is drawn on the row template of the array. From the bottom it holds the substrate tap with the VSS rail, the NMOS slot, the PMOS slot in the n-well, a VDD shield, the OUTP and OUTN buses on first metal, and the well tap with the VDD rail. Place it under the array's bottom row, mirrored about the row's VSS rail, with `mux4to2_pmos` under pairs 1 and 2 and `mux4to2_nmos` beside it under pairs 3 and 4. The bit lines then run straight down into the cells on second metal.

Each device row is a cell-pair row of data 1, so device A joins BL to OUTP and device B joins BLB to OUTN. A second-metal drop takes each column's OUTP up to its bus from device A's lower landing, and its OUTN from device B's upper landing. Each select's gate strip covers only its own column and ends half a first-metal space short of the column's edges. Reach it from outside the cell with a via.

The VDD shield lies between the gate strips and the OUTP bus and is tied to the VDD rail in each column, so that each bus has VDD on one side and the other bus on the other. Device B's upper landing, which is OUTN, still lies nearer the strip than device A's lower landing, which is OUTP. Each gate strip therefore sits three first-metal spaces above its row's upper landings, where the cell pairs keep one. In `signoff extract` of a working copy before commit f1f8155, the strip at one space left OUTN with 0.08 fF (SKY130) and 0.12 fF (SG13G2) more to each select than OUTP. At three spaces, in the extraction that `make transfer-bench` ran at commit f1f8155, OUTN carries 0.04 to 0.05 fF (SKY130) and 0.03 to 0.04 fF (SG13G2) more. Such a difference puts a differential onto the floating latch inputs at each select's falling edge, and the transfer bench below measures it.

`tests/test_multiplexer.py` reads the built schematic and the extracted netlist and checks that each device joins its line to its output on the right select and body, and that the bit-line pins of the two multiplexers side by side lie at the x positions of the array tile's bit lines. It also reads the extracted capacitance of OUTP and of OUTN to each select and fails when the two differ by more than 0.06 fF. The `unshielded_outputs` fault draws the cells without the shield, and that test must fail on `mux4to2_pmos`. In the NMOS type the select strips lie in the NMOS slot, well below the buses, so the shield changes little there. `tests/test_template.py` holds both cells to the template's edge margins and gate endcaps, column by column.

## Transfer bench

The transfer bench runs each multiplexer with its sense amplifier's extracted cell, `sense_amp_nmos` behind `mux4to2_pmos` and `sense_amp_pmos` behind `mux4to2_nmos`. Each of the four line ports carries a 25 fF capacitor preset at its pair's level, with the two lines of each pair split by the specification's differential floor of 0.6 VCC / (N + 1). The latch inputs start shorted at the level of the multiplexer's other pair, where the read before leaves them. The bench releases the short at 0.3 ns, turns the pair's select on at 0.6 ns for a window of 2 ns with edges of 50 ps, and runs 0.5 ns past the select's off edge with the latch held off. Every control is an ideal source.

It runs each pair at two sets of levels. The complete set is the ladder of complete sharing, 0.875, 0.625, 0.375 and 0.125 VCC. The model set is the ladder model's ss_cold row for the kit, in which the middle link is left incomplete and pairs 2 and 3 lie further apart. Both sets run at every corner.

| figure | meaning |
|---|---|
| share | INP - INN as the select starts to turn off, over the lines' split as it starts to turn on, the lesser of the two split signs |
| settle time | from the select's on edge to the first time that INP - INN reaches 90% of its value at the end of the window, the slower sign |
| split change | the change of the pair's own split over the window, negative for a loss, the worse sign |
| injection | the jump of the inputs' common mode across the select's off edge, until 0.3 ns after it |
| differential injection | the jump of INP - INN across the same interval, signed so that a loss of the input split is negative, the worse sign |
| input capacitance | each latch input's capacitance in differential mode from a 1 MHz AC run, selects off and short open, inputs at the pair's level of the complete set |

A case whose INP - INN still moves by more than 1% of its end value over the last 0.2 ns of the window has not settled. The bench then prints no settle time for it, says so, and exits non-zero.

Run `make transfer-bench` for both kits and types at tt and ss_cold, on the schematic and after extraction, one core a run. The README gives its table. `tests/test_transfer.py` runs the bench on ideal switches and capacitors against hand values, on raw files written to give known figures, and once on the extracted SKY130 cells at tt. That run compares the mean share of both signs of pair 1 with C_line / (C_line + C_in) from the bench's own input capacitance, within 5%.

## The inner pairs

The inner pair of each multiplexer, pair 2 on the PMOS type and pair 3 on the NMOS type, sits nearest VCC/2, where one device has the least gate drive. The design adds a parallel device of the other type where the ss_cold bench shows that one device does not settle within its window (Charge-recycling ROM read path, section "Read path"). To decide, the bench ran on both versions. The parallel version came from a copy of commit f1f8155 with `INNER_PARALLEL` set for both types on both kits, built, extracted and run with the same bench. The single-device figures come from `make transfer-bench` at commit f1f8155.

| kit | inner pair | version | share, complete / model | settle time (ns), complete / model | differential injection (mV) |
|---|---|---|---|---|---|
| SKY130 | pair 2 | one PMOS device | 0.488 / 0.486 | 0.890 / 1.006 | -1.1 |
| SKY130 | pair 2 | with parallel NMOS | 0.494 / 0.494 | 0.817 / 0.913 | -2.8 |
| SKY130 | pair 3 | one NMOS device | 0.421 / 0.421 | 0.140 / 0.140 | -0.8 |
| SKY130 | pair 3 | with parallel PMOS | 0.407 / 0.408 | 0.143 / 0.143 | -2.3 |
| SG13G2 | pair 2 | one PMOS device | 0.395 / 0.395 | 0.543 / 0.524 | -1.1 |
| SG13G2 | pair 2 | with parallel NMOS | 0.412 / 0.413 | 0.511 / 0.494 | -3.5 |
| SG13G2 | pair 3 | one NMOS device | 0.389 / 0.390 | 0.291 / 0.284 | -0.9 |
| SG13G2 | pair 3 | with parallel PMOS | 0.363 / 0.364 | 0.294 / 0.286 | -3.4 |

These are the extracted cells at ss_cold. Every single device settles within half of its 2 ns window. The parallel device shortens the slowest settling, SKY130's pair 2, by about 9%, and it raises the differential injection at the select's off edge 2.5 to 3.8 times. On the NMOS type it also lowers the share by 0.014 to 0.026. The multiplexers therefore keep one device a line, and carry only their two selects on both kits.

On the schematic the SKY130 PMOS type's latch inputs carry about 5 fF instead of 24 fF. The likely cause of what follows is that the lines then hardly move toward the inputs, so the inputs must come almost to the lines' own level, where a PMOS device passing pair 2 on SKY130 sits near its threshold. In that run the single device on the model set's pair 2 had not settled by the end of the window, and the parallel version settled in 0.92 ns. The extracted cells are what the block uses, so the schematic result does not change the decision, but it shows that pair 2 on SKY130 has the least margin. The bench is the one to run again when the latch inputs shrink.
