# Sense amplifiers

The read path has two latch sense amplifiers, one for each half of the ladder. `sense_amp_nmos` has an NMOS input pair and reads the two pairs above VCC/2, pairs 1 and 2, whose levels sit near 0.85 and 0.60 VCC. `sense_amp_pmos` has a PMOS input pair and reads the two pairs below VCC/2, pairs 3 and 4, near 0.40 and 0.14 VCC. Both are clocked latches whose inputs are only the gates of their input pair, so a pair that is connected to a latch charges gate and junction capacitance and carries no steady current. Each latch also has an input short, a switch across its two inputs that joins them between selections, to clear one pair's differential before the next is selected (Charge-recycling ROM read path, section "Read path").

## Circuit

Each cell is a clocked latch of the StrongARM kind. In the NMOS type a tail device on SAE feeds the input pair, whose drains X and Y are the sources of a cross-coupled NMOS pair. Their drains are the outputs, with a cross-coupled PMOS pair to VDD above them. While SAE is low, four PMOS reset devices hold OUTP, OUTN, X and Y at VDD. When SAE rises, the input whose gate is higher discharges its side faster, and the latch regenerates: OUTN falls when INP is the higher input and OUTP falls when INN is. The PMOS type is the same circuit with every device of the other type, a tail on SAEB from VDD and outputs that rest at VSS and rise. In both types OUTP ends above OUTN when INP is the higher input.

The input short is one device of the load's type across INP and INN, a PMOS on SHORTB in the NMOS type, whose inputs sit above VCC/2, and an NMOS on SHORT in the PMOS type. Drive the short on before each selection and off before the multiplexer selects the next pair, never at the same instant. At ss_cold the PMOS short of `sense_amp_nmos` sits under its threshold at pair 2's level, so a short of a few nanoseconds leaves much of pair 1's differential on the inputs when pair 2 is selected. The multiplexer must be off before the enable rises, so that the latch's swing never reaches the bit lines.

| port | `sense_amp_nmos` | `sense_amp_pmos` |
|---|---|---|
| INP, INN | gates of the input pair | gates of the input pair |
| SHORTB or SHORT | low joins the inputs | high joins the inputs |
| SAE or SAEB | high enables, low resets the outputs to VDD | low enables, high resets the outputs to VSS |
| OUTP, OUTN | complementary outputs | complementary outputs |
| VDD, VSS | supply and ground | supply and ground |

## Layout

The input row and the load row each sit in their own guard ring, side by side, a substrate-tap ring around the NMOS devices and an n-well-tap ring around the PMOS devices. Each input device is two fingers in the order ABBA, with a dummy at each end of the row, and the cross-coupled pair of the input side and the tail follow with dummies of their own. The load row pairs every device of one side with its mirror on the other side about the row's middle, with the input short and a dummy at the right end. A device on the row's rail ties to the ring with first metal. Every other terminal rises on second metal across the ring to a first-metal track of its net above the rings. Each track lies between two shields tied to the first ring's rail, and the right half of every matched group is drawn mirrored, so that OUTP and OUTN, and INP and INN, see the same neighbours. The two tracks of each matched pair of nets, INP and INN, OUTP and OUTN, and X and Y, run over the same span, from the leftmost stub of either net to the rightmost. Before that, the X track stopped at the load row's first reset device and the Y track ran on to its last, and in the extraction at commit 03873af Y carried 0.8 to 2.4 fF more than X.

Each landing's stub sits a quarter of the device's width from its centre, or further out on a device narrower than about 0.8 um, so that the two stubs of one device keep the second-metal space between them. That lets a row hold a device at the kit's least width, as the `quarter_width_input` fault draws it.

On SKY130 the PMOS type's input row uses the kit's low-threshold PMOS, `sky130_fd_pr__pfet_01v8_lvt`, under one `lvtn` shape that encloses every gate of the row. At pair 3's level and ss_cold the standard PMOS sits below its threshold (0.97 V against about 1.07 V), and a latch drawn with it did not part within 2 ns on the schematic. SG13G2's PMOS has a lower threshold, and both of its types use the kit's standard devices.

`tests/test_sense_amp.py` reads every device of the built netlists back against the generator, reads the input row's gates back from the GDS by following each gate to the label of its net, and checks the order VSS, INP, INN, INN, INP, VSS (VDD for the PMOS type) about the row's middle. It also runs `rules/guard_ring.py` on each built cell.

## Input pair and offset estimate

The specification's limit on the input offset of each latch is 40 mV at 3 sigma. The input pair is sized for an estimated 3 sigma of at most 25 mV, which leaves the rest for the latch's own imbalance and for extraction. The section "Offset by Monte Carlo" below measures the whole latch. Each input device is two fingers of the size in `SENSE_AMPS`, one on each side of the row's middle, so a device's W is twice the finger width.

| kit | type | input device | fingers | finger W x L | W L a device |
|---|---|---|---|---|---|
| SKY130 | NMOS | `sky130_fd_pr__nfet_01v8` | 2 | 1.50 x 0.40 um | 1.20 um² |
| SKY130 | PMOS | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 3.50 x 0.60 um | 4.20 um² |
| SG13G2 | NMOS | `sg13_lv_nmos` | 2 | 1.25 x 0.40 um | 1.00 um² |
| SG13G2 | PMOS | `sg13_lv_pmos` | 2 | 1.50 x 0.30 um | 0.90 um² |

For two input devices of width W and length L the estimate is

```
sigma_os^2 = (A_VT^2 + ((Vgs - Vt) / 2)^2 * A_beta^2) / (W L)
```

where A_VT and A_beta are the Pelgrom coefficients of the difference between two devices, for the threshold and for the relative current factor. The second term matters for pairs 1 and 4, whose input devices see about 1 V of overdrive at ff_hot.

Vgs is the common mode against the rail, with the tail node at ground for the NMOS type and at VCC for the PMOS type, and with the drain at the other rail. That is the input device at the start of a decision with its tail switch fully on, where its overdrive is largest. Vt is the model's `vth` at that operating point. The common modes are the nominal levels of the pairs, 0.85 and 0.60 VCC for the NMOS type and 0.40 and 0.14 VCC for the PMOS type. The corners are tt and ff_hot from the specification's limits file. The ss_cold corner is left out, since its overdrive is the least and both kits use the same mismatch parameters at every corner.

### Mismatch data of the kits

Both kits give every device instance its own threshold shift, drawn from a Gaussian whose sigma falls as 1/sqrt(W L), which is the Pelgrom form. The kits' parameters are the sigma of one instance of 1 um², so the coefficient of a pair is sqrt(2) times larger. The schematic draws each finger as an instance of its own, so each finger draws its own shifts, and a device's spread is that of one finger divided by sqrt(2).

On SKY130 the mismatch is on only in the sections of `sky130A/libs.tech/combined/sky130.lib.spice` whose names end in `_mm`, such as `tt_mm` and `ff_mm`, which set `MC_MM_SWITCH=1` and `mismatch_factor=1`. The subcircuits in `continuous/models_fet.spice` add `sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)` to `delvto`, with l and w in um. For nfet_01v8 that term sits in `swx_vth`, which `delvto` multiplies by a width and length factor, (0.008 * 8/L + 0.992) (0.035 * 7/W + 0.965) (0.056/(W L) + 0.999). Each finger is its own instance, so the factor takes one finger's width, and it is 1.42 at 1.50 x 0.40 um. For pfet_01v8_lvt the mismatch term is a term of its own in `delvto`. That subcircuit's width and length factor scales only the process terms, so the low-threshold PMOS has no such factor on its mismatch. Its parameter is 1.86 times that of the standard pfet_01v8, whose `sw_mm_vth0_sky130_fd_pr__pfet_01v8` is 5.856e-3 in the same file. The kit has no spread of the current factor. The lines that would vary `mulu0` and the oxide thickness are commented out, so its A_beta is zero.

On SG13G2 the sections `mos_tt_mismatch`, `mos_ss_mismatch` and `mos_ff_mismatch` of `ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` include `sg13g2_moslv_mismatch.lib` and `sg13g2_moslv_mod_mismatch.lib`. In the second file every sg13_lv_nmos and sg13_lv_pmos instance draws `delvto` with a sigma of `delvto_mm / sqrt(m l w)` and `factuo`, the mobility factor that scales the current factor, with a sigma of `factuo_mm / sqrt(m l w)`, with l and w in um. It also draws its width and length with sigmas of `dw_mm` and `dl_mm`, which do not scale with area. The instance parameter `mm_ok`, 1 unless you set it, turns all four off. The estimate adds the width and length spreads of each finger to the current-factor term, so the pair's relative spread of the current factor is sqrt(2) sqrt((factuo_mm² / (W_f L) + (dw_mm / W_f)² + (dl_mm / L)²) / 2) for fingers of width W_f.

The study reads every parameter by name from these files and stops with an error if a file, a parameter or the form of its term is missing.

| kit | device | parameters read | A_VT of a pair | A_beta of a pair | file and subcircuit |
|---|---|---|---|---|---|
| SKY130 | `sky130_fd_pr__nfet_01v8` | `sw_mm_vth0_sky130_fd_pr__nfet_01v8` = 3.356e-3 | 4.75 mV um, 6.74 mV um with the factor of 1.42 | 0 | `continuous/models_global.spice`, applied in the subcircuit `sky130_fd_pr__nfet_01v8` of `continuous/models_fet.spice`, sections `tt_mm` and `ff_mm` |
| SKY130 | `sky130_fd_pr__pfet_01v8_lvt` | `sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` = 1.089e-2 | 15.40 mV um | 0 | as above, subcircuit `sky130_fd_pr__pfet_01v8_lvt` |
| SG13G2 | `sg13_lv_nmos` | `sg13g2_lv_nmos_delvto_mm` = 0.0039, `sg13g2_lv_nmos_factuo_mm` = 0.005, `sg13g2_lv_nmos_dw_mm` = 4 nm, `sg13g2_lv_nmos_dl_mm` = 2 nm | 5.52 mV um | 0.71 % um, and 0.92 % for the drawn pair with the width and length spreads | `sg13g2_moslv_mismatch.lib`, applied in the subcircuit `sg13_lv_nmos` of `sg13g2_moslv_mod_mismatch.lib`, sections `mos_tt_mismatch` and `mos_ff_mismatch` of `cornerMOSlv.lib` |
| SG13G2 | `sg13_lv_pmos` | `sg13g2_lv_pmos_delvto_mm` = 0.0022, `sg13g2_lv_pmos_factuo_mm` = 0.0033, `sg13g2_lv_pmos_dw_mm` = 4 nm, `sg13g2_lv_pmos_dl_mm` = 2 nm | 3.11 mV um | 0.47 % um, and 0.87 % for the drawn pair with the width and length spreads | as above, subcircuit `sg13_lv_pmos` |

### The kits' own sensitivities

The formula treats the input devices as square-law devices, whose offset moves 1 mV for each millivolt of threshold difference. The kits' models do not. SKY130's BSIM4 cards use `mobmod = 0`, which takes the vertical field from Vgsteff + 2 Vth, so a threshold shift also moves the mobility. On the NMOS type a threshold shift of 1 mV moves the input offset by 1.02 to 1.24 mV, and more at higher overdrive. On the low-threshold PMOS type it moves it by only 0.69 to 0.97 mV. SG13G2's devices stay within 1% of 1 mV.

This page therefore gives a second estimate from each operating point's own sensitivities. Each sensitivity is the change of drain current of one finger for a small step of one spread, divided by the transconductance of a 1 mV step of the gate. The steps are 1 mV of `delvto`, 0.1% of `factuo` and 1 nm of width and of length. The spreads of one finger are summed in quadrature, divided by sqrt(2) for the two fingers of a device and multiplied by sqrt(2) for the pair.

### Estimate at the drawn sizes

The sigma and the first 3 sigma come from the formula, the second 3 sigma from the kits' sensitivities. C_gate is the capacitance that one input device, both of its fingers, adds to its input node, from an AC run at 1 MHz on the gate. The first value has the drain at the other rail, with the device in saturation as at the start of a decision. The second has the drain at the source, with the full channel under the gate as the latch regenerates.

| kit | type | common mode | corner | Vgs - Vt | sigma | 3 sigma | 3 sigma, kit's sensitivities | C_gate, saturated | C_gate, drain at source |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 | NMOS | 0.85 VCC | tt | 0.89 V | 6.15 mV | 18.5 mV | 21.3 mV | 8.6 fF | 10.3 fF |
| SKY130 | NMOS | 0.85 VCC | ff_hot | 1.15 V | 6.15 mV | 18.5 mV | 22.8 mV | 8.6 fF | 10.4 fF |
| SKY130 | NMOS | 0.60 VCC | tt | 0.44 V | 6.15 mV | 18.5 mV | 18.9 mV | 8.4 fF | 10.1 fF |
| SKY130 | NMOS | 0.60 VCC | ff_hot | 0.66 V | 6.15 mV | 18.5 mV | 19.7 mV | 8.5 fF | 10.1 fF |
| SKY130 | PMOS | 0.40 VCC | tt | 0.66 V | 7.51 mV | 22.5 mV | 16.0 mV | 25.9 fF | 32.6 fF |
| SKY130 | PMOS | 0.40 VCC | ff_hot | 1.08 V | 7.51 mV | 22.5 mV | 14.2 mV | 26.2 fF | 33.1 fF |
| SKY130 | PMOS | 0.14 VCC | tt | 1.13 V | 7.51 mV | 22.5 mV | 20.7 mV | 26.4 fF | 33.6 fF |
| SKY130 | PMOS | 0.14 VCC | ff_hot | 1.59 V | 7.51 mV | 22.5 mV | 19.4 mV | 26.5 fF | 33.7 fF |
| SG13G2 | NMOS | 0.85 VCC | tt | 0.72 V | 6.43 mV | 19.3 mV | 19.3 mV | 10.7 fF | 13.4 fF |
| SG13G2 | NMOS | 0.85 VCC | ff_hot | 0.94 V | 7.01 mV | 21.0 mV | 21.3 mV | 10.8 fF | 13.8 fF |
| SG13G2 | NMOS | 0.60 VCC | tt | 0.42 V | 5.84 mV | 17.5 mV | 17.4 mV | 9.9 fF | 12.8 fF |
| SG13G2 | NMOS | 0.60 VCC | ff_hot | 0.61 V | 6.19 mV | 18.6 mV | 18.5 mV | 10.2 fF | 13.3 fF |
| SG13G2 | PMOS | 0.40 VCC | tt | 0.34 V | 3.60 mV | 10.8 mV | 10.7 mV | 8.8 fF | 11.3 fF |
| SG13G2 | PMOS | 0.40 VCC | ff_hot | 0.53 V | 4.00 mV | 12.0 mV | 12.0 mV | 9.0 fF | 11.6 fF |
| SG13G2 | PMOS | 0.14 VCC | tt | 0.65 V | 4.34 mV | 13.0 mV | 12.8 mV | 9.1 fF | 11.6 fF |
| SG13G2 | PMOS | 0.14 VCC | ff_hot | 0.87 V | 5.00 mV | 15.0 mV | 15.8 mV | 9.3 fF | 11.7 fF |

Every drawn size meets 25 mV by both estimates at every common mode and corner. The largest estimates are 22.8 mV for the SKY130 NMOS type and 21.3 mV for the SG13G2 NMOS type, both from the kits' sensitivities at 0.85 VCC and ff_hot, then 22.5 mV for the SKY130 PMOS type by the formula and 15.8 mV for the SG13G2 PMOS type.

The gate capacitance of the SKY130 PMOS type is far above the design's input capacitance of 10 to 17 fF an input node (Charge-recycling ROM read path, section "Budgets"). Its low-threshold input device of 4.20 um² alone adds 25.9 to 26.5 fF in saturation and 32.6 to 33.7 fF with its drain at the source, about twice the top of that range, before the multiplexer junctions and the input short are counted. The same budget expects an input pair of 1 to 2 um² a device. The other three types add 8.4 to 10.8 fF in saturation and 10.1 to 13.8 fF with the drain at the source. The budget gives its range for SKY130. Held to the same range, the SG13G2 NMOS type's 13.8 fF would leave about 3 fF for the rest of the node.

### Least size that meets the aim

The search covers finger widths from 1.00 to 4.00 um in steps of 0.10 um and lengths from 0.30 um, or the kit's least length of 0.35 um for the low-threshold PMOS, to 1.50 um in steps of 0.05 um, with 2 fingers and W L up to 8 um² a device. That is 657 to 689 sizes for each type, and ngspice accepted every one. The least size is the one of least W L, then of least length, that meets 25 mV at both common modes of its type, at tt and at ff_hot. C_gate is the range over the same four points at the least size by both estimates.

| kit | type | least size by both estimates | W L | least size by the formula alone | C_gate at the least size, saturated | C_gate at the least size, drain at source |
|---|---|---|---|---|---|---|
| SKY130 | NMOS | 2 of 1.80 x 0.30 um | 1.08 um² | 2 of 1.40 x 0.30 um, 0.84 um² | 7.9 to 8.2 fF | 9.4 to 9.7 fF |
| SKY130 | PMOS | 2 of 3.80 x 0.45 um | 3.42 um² | the same | 21.5 to 21.9 fF | 27.1 to 27.9 fF |
| SG13G2 | NMOS | 2 of 1.20 x 0.30 um | 0.72 um² | 2 of 1.00 x 0.35 um, 0.70 um² | 7.4 to 8.2 fF | 9.4 to 10.1 fF |
| SG13G2 | PMOS | 2 of 1.00 x 0.30 um | 0.60 um² | the same, the smallest size of the search | 5.8 to 6.2 fF | 7.5 to 7.8 fF |

Every drawn size lies above its least size, so that its estimate keeps some room under 25 mV. For the SKY130 PMOS type, whose least size by the formula sits at 25 mV exactly, the drawn 4.20 um² against 3.42 um² costs about 4.5 fF more on each input node.

The drawn SKY130 PMOS type is 1.75 times the least area that meets the aim. Even at that least size its input device adds 21.5 to 21.9 fF in saturation and 27.1 to 27.9 fF with its drain at the source, above the 17 fF of the budget, and every other size that meets the aim has at least that W L. The SG13G2 PMOS least size sits at the corner of the search, so a smaller size may also meet the aim.

### Monte Carlo check

Each check is one ngspice run of 1000 pairs of drawn devices, each device two finger instances, at the worse common mode of its type, in the kit's mismatch section (`tt_mm` and `ff_mm`, or `mos_tt_mismatch` and `mos_ff_mismatch`) with `.options seed=20240`. The worse common mode is the one where the kits' sensitivities give the larger sigma at either corner, 0.85 VCC for both NMOS types and 0.14 VCC for both PMOS types. The threshold difference is the difference of the fingers' mean `vth` within each pair. The offset is the difference of drain current over the mean terminal transconductance, found from a second operating point with the gate 1 mV further on. The tt and ff_hot runs of a type draw the same samples. The interval is the 95% interval of the sample sigma for 999 degrees of freedom.

| kit | type | corner | common mode | sigma of ΔVT | expected | sigma of offset | 95% interval | formula | kit's sensitivities | 3 sigma of the sample |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | NMOS | tt | 0.85 VCC | 5.92 mV | 6.15 mV | 6.88 mV | 6.59 to 7.19 mV | 6.15 mV | 7.09 mV | 20.6 mV |
| SKY130 | NMOS | ff_hot | 0.85 VCC | 5.93 mV | 6.15 mV | 7.38 mV | 7.07 to 7.72 mV | 6.15 mV | 7.61 mV | 22.1 mV |
| SKY130 | PMOS | tt | 0.14 VCC | 7.27 mV | 7.51 mV | 6.73 mV | 6.45 to 7.04 mV | 7.51 mV | 6.91 mV | 20.2 mV |
| SKY130 | PMOS | ff_hot | 0.14 VCC | 7.27 mV | 7.51 mV | 6.30 mV | 6.03 to 6.59 mV | 7.51 mV | 6.47 mV | 18.9 mV |
| SG13G2 | NMOS | tt | 0.85 VCC | 5.49 mV | 5.52 mV | 6.33 mV | 6.06 to 6.62 mV | 6.43 mV | 6.45 mV | 19.0 mV |
| SG13G2 | NMOS | ff_hot | 0.85 VCC | 5.49 mV | 5.52 mV | 6.98 mV | 6.69 to 7.30 mV | 7.01 mV | 7.11 mV | 20.9 mV |
| SG13G2 | PMOS | tt | 0.14 VCC | 3.26 mV | 3.28 mV | 4.22 mV | 4.04 to 4.42 mV | 4.34 mV | 4.27 mV | 12.7 mV |
| SG13G2 | PMOS | ff_hot | 0.14 VCC | 3.26 mV | 3.28 mV | 5.25 mV | 5.03 to 5.49 mV | 5.00 mV | 5.28 mV | 15.8 mV |

On both kits the sigma of the threshold difference lies within the sampling error of the value from the coefficients. The estimate from the kits' sensitivities lies inside every offset interval. The formula lies outside five of them. It is 11 to 17% low for the SKY130 NMOS type, 12 to 19% high for the SKY130 PMOS type and 5% low for the SG13G2 PMOS type at ff_hot. Every sample gives less than 25 mV at 3 sigma, at most 22.1 mV for the SKY130 NMOS type at ff_hot, whose interval reaches 23.2 mV.

Set the seed with `.options seed=N` in the deck. With ngspice-45, `set rndseed=N` in `.spiceinit` left the draws changing from one run to the next.

### How the figures were made

Every figure in this section comes from `make mismatch-study` at commit aa28b26, with ngspice-45. The target runs `python -m birail.measure.mismatch --jobs 4`, which took about 8 minutes on 4 cores. The study takes the drawn sizes, the finger count and the low-threshold flag from `SENSE_AMPS`, and the corners from the specification's limits file. It reads every kit's parameters before its first run, and it prints no figure if a file, a parameter or a run fails.

Each deck runs on one thread, with `set num_threads=1` in the `.spiceinit` of a folder of its own under `build/mismatch/` and, for SG13G2, the `osdi` lines of `ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi`. For each kit, type, corner and common mode the study writes one operating-point deck with one finger of every candidate size, which steps `delvto`, `factuo`, `w`, `l` and the gate with `alter` for the sensitivities, and one AC deck for C_gate at the drawn size and one at the least size. It writes one Monte Carlo deck for each row of the table above, and it keeps every figure in `build/mismatch/report.json`.

`tests/test_mismatch.py` checks the formula, the kits' sensitivity sum and the SKY130 width and length factor against hand values, the pick of the worse common mode in both orders, a size just past and one just inside 25 mV, and the readers' errors for a missing file and a made-up device, without running ngspice.

## Offset by Monte Carlo

The estimate above counts the input pair alone. The offset bench finds the offset of the whole drawn latch after extraction, with the mismatch of every device, and it is what the specification's rows `offset_nmos` and `offset_pmos` judge. signoff runs it once for each of 40 fixed seeds at tt, ss_cold and ff_hot, and holds the mean plus and minus 3 sigma of each type's figure to the limit of 40 mV.

### The bench

`python -m birail.measure.offset --kit KIT` is the bench's command. It writes one ngspice deck with four latches, the NMOS type at the levels of pairs 1 and 2 and the PMOS type at the levels of pairs 3 and 4, each driven from ideal sources with its input short held open. The levels are the ladder model's, from the table in `src/birail/measure/levels.py`. A control loop in the deck finds the four offsets at once by bisection, and writes every step's input and decision to the text raw file `offset.raw`. The command reads that table back, replays the bisection and prints the figures.

| setting | value |
|---|---|
| first two steps | INP - INN at -900 mV and at +900 mV |
| halvings after them | 14 |
| width of the last bracket | 0.110 mV |
| enable edge | 20 ps, starting at 0.1 ns |
| decision | sign of OUTP - OUTN at the end of a 3 ns window |
| largest time step | 40 ps |

Each step is one transient that starts from the operating point, with the latch in reset. The offset of a common mode is the middle of its last bracket, and it is positive when INP must stand above INN for OUTP to end above OUTN. The bench prints the offset of each common mode as `nmos_pair1_mv`, `nmos_pair2_mv`, `pmos_pair3_mv` and `pmos_pair4_mv`. The type's figure, `nmos_mv` or `pmos_mv`, is the signed offset of the larger magnitude of its two.

A run prints no figure and fails when an end of the bracket leaves the outputs less than half of VDD apart, or decides the wrong side, which puts the offset outside the bracket. It also fails when the step table is missing, cut short or garbled, or when a step does not lie in the middle of the bracket that the earlier steps leave. The bracket is wide so that a latch far out of balance still gives a figure. The `quarter_width_input` fault's latch sits near +575 mV at ff_hot on SKY130 before mismatch.

### Results at 40 samples

Each cell gives the type's figure with no mismatch, then the bound of mean plus or minus 3 sigma that the row judges, with the sigma of the figure over the 40 samples. All values are in mV. The three commits are the steps that brought the rows to pass. Every figure comes from `signoff sim signoff/crrom_KIT.toml offset --corner C --samples 40`, and `--samples 0` for the figure without mismatch, in a clean clone of the commit.

| commit | layout | kit | type | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2a0a426 | as drawn before this bench | SKY130 | NMOS | -20.9, -53.9, sigma 11.8 | -14.8, -44.9, sigma 10.7 | -28.2, -60.2, sigma 11.4 |
| 2a0a426 | | SKY130 | PMOS | +10.2, +39.5, sigma 9.4 | +6.5, +35.8, sigma 9.6 | +14.9, +43.4, sigma 8.8 |
| 2a0a426 | | SG13G2 | NMOS | -25.9, -59.1, sigma 10.0 | -18.8, -47.3, sigma 8.4 | -34.4, -74.2, sigma 11.9 |
| 2a0a426 | | SG13G2 | PMOS | +18.5, +34.5, sigma 5.0 | +13.7, +27.8, sigma 4.4 | +24.4, +43.0, sigma 5.8 |
| 01bf3f1 | matched tracks over the same span | SKY130 | NMOS | +2.7, +47.8, sigma 14.0 | +3.2, +44.1, sigma 12.8 | +1.9, +52.1, sigma 15.6 |
| 01bf3f1 | | SKY130 | PMOS | +0.5, -33.2, sigma 11.0 | -0.7, -32.4, sigma 10.4 | +2.8, +37.5, sigma 12.0 |
| 01bf3f1 | | SG13G2 | NMOS | +2.5, +37.3, sigma 12.2 | +2.7, +33.7, sigma 10.6 | +1.7, -43.9, sigma 14.4 |
| 01bf3f1 | | SG13G2 | PMOS | -2.7, -18.9, sigma 5.5 | -2.4, -16.7, sigma 4.9 | -3.1, -23.2, sigma 6.7 |
| 810d0b8 | cross-coupled input-side pair at four times its area | SKY130 | NMOS | -1.0, -25.9, sigma 8.6 | +0.5, +25.1, sigma 8.1 | -2.8, -29.9, sigma 9.2 |
| 810d0b8 | | SKY130 | PMOS | +3.0, +31.5, sigma 8.7 | +0.7, +30.3, sigma 9.5 | +7.3, +35.4, sigma 8.4 |
| 810d0b8 | | SG13G2 | NMOS | -1.2, -27.2, sigma 8.4 | +0.3, -24.6, sigma 8.0 | -2.8, -31.5, sigma 9.3 |
| 810d0b8 | | SG13G2 | PMOS | -2.7, -18.9, sigma 5.5 | -2.4, -16.7, sigma 4.9 | -3.1, -23.2, sigma 6.7 |

As first drawn, every latch leaned 6 to 34 mV to one side before any mismatch, and more at ff_hot than at ss_cold. With equal inputs the NMOS types ended with OUTP high and the PMOS types with OUTN high. The lean came from the wiring. The Y track ran further than the X track, as the section "Layout" tells, and X and Y are the nodes whose discharge race the latch decides. Matching the spans of the track pairs brought every type within 3.2 mV of balance.

The spread was then too wide for the NMOS types, with a sigma of 11 to 16 mV for their figure. Their offset at pair 1 had a sigma of 10.0 to 14.2 mV, against 6.1 to 7.4 mV at pair 2. The likely reason is that at pair 1's common mode the input pair discharges X and Y quickly, so the cross-coupled pair beside it takes over while the difference between X and Y is still small, and that pair's own mismatch counts for more. Drawn at 1.0 by 0.25 um, a quarter of an input finger's area on the NMOS types, it matched worse than the input pair. At 2.0 by 0.5 um on the NMOS types and 2.0 by 0.7 um on the SKY130 PMOS type, four times the area, every row passed at every corner. The sigma at pair 1 fell to 6.5 to 7.9 mV, close to the 6.3 to 7.4 mV that the Monte Carlo check of the input pair alone gives at 0.85 VCC, so the rest of the latch now adds little. The SG13G2 PMOS type kept its cross-coupled pair of 1.0 by 0.25 um, since it passed with room once the tracks were matched. The largest bound is now 35.4 mV, for the SKY130 PMOS type at ff_hot, where that latch still leans +7.3 mV before mismatch.

The larger pair slows the latch and costs energy, as the decision bench shows in the README. It does not touch the input nodes. Matching the INP and INN tracks lengthened them, and their extracted wire grew from 13.9 to 15.0 fF on the SKY130 NMOS type and from 22.1 to 24.2 fF on the SG13G2 NMOS type, from the extractions at commits 03873af and 810d0b8.

### Longer runs at tt

`make monte-carlo SAMPLES=N` runs the same bench for N seeds at tt on both kits with `signoff sim`, and `python -m birail.measure.monte_carlo` then reads every sample's figures. It writes `build/monte-carlo/report.md` and the histogram `build/monte-carlo/offset_histogram.png`, and it fails if any sample lacks a figure. The table gives the type's figure in mV over 200 and over 1000 seeds, from `make monte-carlo SAMPLES=200 JOBS=8` and `make monte-carlo SAMPLES=1000 JOBS=8` in a clean clone of commit 810d0b8. The 1000 seeds took 12 minutes on 8 cores. Sigma is the sample standard deviation, and the worst sample is the one of largest magnitude.

| kit | type | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst sample |
|---|---|---|---|---|---|---|---|
| SKY130 | NMOS | 200 | +0.14 | 9.50 | -28.35 | +28.63 | -24.01, seed 59 |
| SKY130 | NMOS | 1000 | -0.51 | 9.13 | -27.91 | +26.89 | -24.88, seed 519 |
| SKY130 | PMOS | 200 | +3.55 | 9.29 | -24.32 | +31.43 | +26.09, seed 151 |
| SKY130 | PMOS | 1000 | +3.71 | 8.72 | -22.44 | +29.86 | +29.94, seed 550 |
| SG13G2 | NMOS | 200 | -0.21 | 8.48 | -25.66 | +25.24 | +19.83, seed 168 |
| SG13G2 | NMOS | 1000 | -0.71 | 8.56 | -26.39 | +24.96 | +29.61, seed 738 |
| SG13G2 | PMOS | 200 | -2.62 | 5.39 | -18.79 | +13.55 | -15.55, seed 110 |
| SG13G2 | PMOS | 1000 | -3.16 | 5.44 | -19.47 | +13.15 | -17.08, seed 692 |

![Histograms of the offset of each kit and latch type over 1000 samples at tt](offset-monte-carlo.png)

The picture above is that run's histogram, copied from `build/monte-carlo/offset_histogram.png`. Each type's figure takes the larger of two offsets, so its histogram has two humps with a dip at zero and is not Gaussian. The worst of 1000 samples stays inside mean plus and minus 3 sigma on the SKY130 NMOS and SG13G2 PMOS types. On the SKY130 PMOS type seed 550 lies just past it, +29.94 mV against +29.86 mV, and on the SG13G2 NMOS type seed 738 reaches +29.61 mV against +24.96 mV. Every sample of both kits lies inside the limit of 40 mV.

Beside the estimate of the input pair alone, the whole latch spreads further. At pair 1 the SKY130 NMOS type has a sigma of 7.71 mV over 1000 seeds, against 6.88 mV from the input pair's Monte Carlo check at tt, and the SG13G2 NMOS type 7.21 mV against 6.33 mV. At pair 4 the SKY130 PMOS type has 7.87 mV against 6.73 mV, and the SG13G2 PMOS type 5.14 mV against 4.22 mV. The figure of each type spreads further still, since it takes the larger of two offsets.

### A latch that has just decided

Each step of the bench starts from the operating point, which is a latch that has rested in reset for a long time. In the NMOS type the tail node, between the input pair and its switch, then sits near the common mode less a threshold, 0.94 V at pair 1 on SG13G2 at tt. After a decision it is back only to about 0.71 V 1 ns into the next reset, and it creeps up for far longer than the outputs take to return to their rail. A latch that decides again soon after its last decision therefore has a slightly different offset.

`tests/test_offset.py` compares the bench with two staircases on the same SG13G2 sample, seed 7 at tt, extracted, with INP - INN stepped 0.5 mV a decision. In the first, each decision is a transient of its own from the operating point, as in the bench. In the second, the latch decides once a cycle in one transient, with 1 ns of reset between decisions. The figures below come from that test at commit 810d0b8.

| common mode | bench | rested staircase | staircase, 1 ns of reset |
|---|---|---|---|
| pair 1 | +10.27 mV | +10.25 mV | +11.25 mV |
| pair 2 | +8.08 mV | +8.25 mV | +8.75 mV |
| pair 3 | -3.35 mV | -3.25 mV | -3.75 mV |
| pair 4 | -11.48 mV | -11.25 mV | -11.75 mV |

The rested staircase agrees with the bench within 0.25 mV, the half step of the staircase. The latch that has just decided moves by up to 1 mV, which both tests allow. In a read the two latches decide once in step A and again in step B a few nanoseconds later, so expect step B's offset to differ from the bench's by about that much.
