# Link bench

In a group of four pairs, the link between pair 2 and pair 3 joins two lines that sit near VCC/2, where a single NMOS or PMOS device has little gate drive. The link cells therefore make each of that link's two devices a transmission gate (Charge-recycling ROM read path, section "Array"). The link bench tells you how long that link takes to share charge, set against a link of single devices.

## What the bench does

Two bit lines of 25 fF start at 0.625 VCC and 0.375 VCC, the equalized levels of pairs 2 and 3 for N = 4. At t = 0 the word line rises and its complement falls, each in 50 ps, and the link joins the two lines. The bench gives the time from t = 0 until the two lines differ by less than 1% of their mean and stay so to the end of the 2 µs run. Each line then lies within 0.5% of the mean. Two lines joined through a resistor R reach this point at (R C / 2) ln 50.

One deck holds two links side by side.

| link | pair 2 side | pair 3 side |
|---|---|---|
| single device | the B device of `cell_pair_pmos_data1`, from BLB to DN, gated by WLB | the A device of `cell_pair_nmos_data1`, from BL to UP, gated by WL |
| transmission gate | the B devices of `cell_pair_link_data1` | the A devices of `cell_pair_link_data1` |

In each link the DN node of the pair 2 cell is joined to the UP node of the pair 3 cell. The unused line and link node of each cell are held together on a source at that pair's level, so the unused device carries no current. The same deck serves both kits, since signoff supplies the models and `vdd` of each corner.

## Running it

You run all eight cases with `make link-bench`. It calls `signoff sim signoff/crrom_KIT.toml link --corner C` for each kit at tt and ss_cold, once with `--schematic` and once on the extracted cells, each on one core in its own folder under `build/link/runs/`. Each run writes its two figures to `build/link/KIT-CORNER-VIEW.txt` as `single_ns = number` and `gate_ns = number`. A link that has not settled by the end of the run prints no figure, and the target stops with an error.

You run a single case with the command below.

```
signoff sim signoff/crrom_sky130.toml link --corner ss_cold --schematic -j 1 --out build/link/runs/mine
```

At commit f3d4f73, one extracted run at ss_cold took 7.5 s on SKY130 and 13.8 s on SG13G2, and `make link-bench` took 87 s for all eight runs.

`tests/test_settle.py` runs the bench's own measure on ideal resistors. It checks the time against (R C / 2) ln 50, with the lines in both orders, and checks that a split left just outside the 1% band gives no figure.

## Results

The README gives the latest times for each kit, with the run that made them. At ss_cold the transmission gate is several times faster than the single device on SKY130, where both of the single device's transistors are below threshold near VCC/2, but at the present device sizes neither link settles to 1% within the specification's access limit of 20 ns on either kit.
