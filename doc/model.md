# Ladder model

A group of N bit-line pairs stacked between VBL and ground settles into a ladder of equalized levels, one for each pair, and every pair splits around its level when a row is read (Charge-recycling ROM read path, section "The group"). The ladder model in `src/birail/model/` gives you those levels, the split of every pair, the charge and energy taken from VBL per read, the decay of the ladder towards its steady state, and the number of reads that it needs to form from lines at ground. The read benches hold every simulated pair level to it, so its inputs come from the design and the kit's models, never from a read bench.

## How the model is built

The model writes one read as equations of charge conservation in sympy and solves them. It never takes a closed form from the design or from the paper.

1. Evaluate. Link 0 joins VBL to the high line of pair 1, link M joins the low line of pair M to the high line of pair M + 1, and link N joins the low line of pair N to ground. Each line meets only one link, so every link shares charge on its own.
2. Equalize. Each pair's two lines are joined and meet at their mean.

Link k passes the fraction f_k of the charge that would bring its two ends together. A rail counts as a line of the same capacitance as the line that it joins, so an inner link that finishes has f = 1 and a rail link that charges its line fully has f = 2. Each pair M has its own line capacitance C_M.

In steady state every pair's charge returns to its start after one read, so every link passes the same charge q, and pair M splits by 2q / C_M. The model solves this two ways, which the tests compare.

| form | what it solves |
|---|---|
| `steady_state(N)` | the N equations of one read for a given N, with a symbol for every f_k and C_M |
| `uniform_steady_state()` | a symbolic N, with equal lines and equal inner links, as a recurrence down the ladder that the bottom rail closes |
| `Group` | the same read with numbers, as a linear map of the levels, for the steady state, the iteration from ground and the modes |

With equal lines, the general solution reduces to the design's table for incomplete sharing, s = VCC / (1/f_0 + ... + 1/f_N), and `tests/test_model.py` checks that for N = 4 with every f a symbol.

## Running the command

```
python -m birail.model --pairs 4 --vcc 1.8
python -m birail.model --pairs 4 --kit sky130 --corner ss_cold --word-line-ns 12
```

Run it with the project's `.venv/bin/python` after `make setup`, which installs the library there. It prints one row a pair with the level in volts and as a fraction of VCC and the split, then the charge and energy from VBL, the single-ended group's energy, the modes and both wake-up counts.

| option | meaning |
|---|---|
| `--pairs N` | pairs in the group, from 1 to 64 |
| `--vcc V` | supply in volts, at most 10 V, and 1 V if you leave it out |
| `--completeness F0,...,FN` | f of every link, from 1e-6 to 2 for a rail link and to 1 for an inner link; every link complete if you leave it out |
| `--line-ff C1,...,CN` | line capacitance of every pair in fF, the largest at most 1000 times the least; equal lines if you leave it out |
| `--kit sky130` or `sg13g2` | compute f of every link and the line capacitances on the kit's models |
| `--corner tt`, `ss_cold` or `ff_hot` | the corner of the specification for `--kit`, which also sets VCC |
| `--word-line-ns T` | the time that the word line stays on, needed with `--kit` |
| `--wire-ff W` | wire in fF that `--kit` adds to every extracted line, 0 if you leave it out |
| `--run-folder PATH` | where the kit's ngspice runs go, `build/model/KIT-CORNER` if you leave it out |

A bad input stops the command with a message and a non-zero exit. Charge and energy are given in units of C VCC and C VCC², where C is the mean line capacitance, and in fC and fJ when the capacitances are known.

## Links and lines on a kit

With `--kit`, the model draws the group that the project builds. Pairs above the middle use `cell_pair_pmos_data1`, pairs below it use `cell_pair_nmos_data1`, and the two pairs beside the middle link use `cell_pair_link_data1`. The pair count must be even. The netlists are the extracted cells in `build/KIT/extracted/`, which `make extracted` writes with `signoff extract`.

Each step is one ngspice run on one thread, with the models of the corner read from the specification's limits file.

- Every inner link is built from its two devices in series, taken from the cells of the pairs that it joins, and a rail link from its one device. A DC operating point gives the link's current between its two end levels.
- Every pair's lines are built from 16 rows of its cell and its equalizer, with every word line and equalize line off. Pairs 2 and 3 of a group of four carry their own equalizers, `equalizer_pair2` and `equalizer_pair3`, since commit c184684. An AC run at 1 MHz drives the two lines in opposite directions from the pair's level and gives the capacitance of each line. C_M is the mean of the two, to which `--wire-ff` adds its wire. The opposite drive counts the coupling between the two lines twice, as a split sees it.
- f comes from the conductance G of each link and the word-line time T, with the design's exponential forms. An inner link has f = 1 - exp(-G T / C_s), where C_s is the series capacitance of its two lines, and a rail link has f = 2 (1 - exp(-G T / C_M)).

A link near VCC/2 is far from linear. In `test_middle_link_against_link_bench` at commit 1642b89 the middle link of SKY130 at tt conducts 68.5 uS across the link bench's start difference of 0.45 V and 38.9 uS across 18 mV where its lines meet, and at ss_cold both devices of each gate are closer to threshold. The model therefore takes each link's conductance with its ends at the geometric mean of its start and end differences, which is where a linear link stands halfway through the word line. The levels depend on f and f on the levels, so the model repeats the run until the levels and link ends that a run used come back within 0.1 mV per volt of VCC. Anderson mixing of the last three steps speeds this up, and with 12 ns of word line it took 2 to 7 runs in the results below. The limit is 30 runs, and a model that has not converged by then stops with an error.

### Results on the kits

These figures come from `python -m birail.model --pairs 4 --kit KIT --corner C --word-line-ns 12` at commit 1642b89. Levels and splits are fractions of the corner's VCC.

| quantity | SKY130 tt | SKY130 ss_cold | SG13G2 tt | SG13G2 ss_cold |
|---|---|---|---|---|
| VCC | 1.8 V | 1.62 V | 1.2 V | 1.08 V |
| f of links 0 to 4 | 2, 1, 1, 1, 2 | 2, 0.9999, 0.747, 1, 2 | 2, 1, 1, 1, 2 | 2, 1, 0.717, 1, 2 |
| conductance of the middle link | 38.8 uS | 3.63 uS | 38.8 uS | 3.64 uS |
| C of pairs 1 to 4 | 40.4, 64.7, 59.3, 42.6 fF | 40.7, 66.1, 60.7, 43.7 fF | 52.2, 68.7, 68.7, 51.7 fF | 52.4, 69.1, 69.2, 51.9 fF |
| levels of pairs 1 to 4 | 0.846, 0.596, 0.396, 0.146 | 0.854, 0.619, 0.369, 0.136 | 0.858, 0.609, 0.394, 0.143 | 0.869, 0.639, 0.363, 0.132 |
| splits of pairs 1 to 4 | 0.308, 0.192, 0.209, 0.291 | 0.291, 0.179, 0.195, 0.271 | 0.283, 0.215, 0.215, 0.286 | 0.262, 0.198, 0.198, 0.264 |
| least split | 346 mV | 290 mV | 258 mV | 214 mV |
| specification's floor, 0.6 VCC / 5 | 216 mV | 194 mV | 144 mV | 130 mV |
| energy from VBL per read | 20.1 fJ | 15.5 fJ | 10.6 fJ | 8.0 fJ |
| slowest mode | 0.887 | 0.888 | 0.877 | 0.878 |
| reads until every level is within 10% | 24 | 25 | 22 | 23 |
| reads until every split passes the floor | 9 | 10 | 9 | 10 |

Pairs 2 and 3 carry link cells, with two junctions a row on each line, so their lines are heavier and they split less. On SG13G2 their lines are about 33% heavier than those of pairs 1 and 4. On SKY130 pair 3's lines are about 43% heavier and pair 2's about 56%, since `equalizer_pair2` adds the junctions of its six switches, so pair 2 splits least there. At 12 ns only the middle link is left clearly incomplete, and only at ss_cold. Link 1 of SKY130 at ss_cold falls short of complete by 0.0001. The middle link moves pairs 2 and 3 apart, which gives the devices beside VCC/2 more drive. These lines hold 16 rows and an equalizer but no wire beyond the cells and no multiplexer, so the block's lines will be heavier.

The design's probe of 16 rows gave steady splits of 522, 402, 396 and 480 mV for pairs 1 to 4 at tt on SKY130 (Charge-recycling ROM read path, section "Array"). The design gives that probe 20 fF of wire a line and 8 ns of word line (section "Incomplete sharing"). The model with those values, `--kit sky130 --corner tt --word-line-ns 8 --wire-ff 20` at commit 1642b89, gives 523, 373, 399 and 504 mV. That is within 1% of the probe on pairs 1 and 3, 5% above it on pair 4 and 7% below it on pair 2, whose lines carry the six switches of `equalizer_pair2` and are the heaviest of the group.

### Checks against simulation

| figure | second simulation or hand value | result | test |
|---|---|---|---|
| conductance of the middle link at tt on SKY130, where its lines meet | the link bench's settling time of the transmission-gate link on the schematic, against (R C / 2) ln 50 with C of 25 fF and one row of the link cell | 1.308 ns against 1.432 ns | `test_middle_link_against_link_bench` |
| f of the middle link at ss_cold, 12 ns | a transient of the same two link cells between lines of the model's C, started at the model's levels | 0.747 against 0.680 on SKY130, 0.717 against 0.688 on SG13G2 | `test_middle_link_completeness_against_transient` |
| line capacitance of pair 2 at tt on SG13G2 | the charge that a 20 mV differential step draws into the same 16 rows and equalizer | BL 71.10 fF and BLB 66.23 fF, the same to two decimals both ways, and a mean of 68.67 fF | `test_line_capacitance_against_charge` |

These figures come from `pytest -s tests/test_model_kit.py` at commit 1642b89. The tests hold them to 30%, 15% and 5%. The model's f is 4 to 10% above the transient's. The transient also charges the link's inner node, which the model leaves out. The design expects an f of about 0.55 for the middle link at ss_cold on SKY130, from the link bench's time constant with lines of 25 fF. The model and the transient both give more, since the link conducts best early in the word line, across the larger difference.

## Results with every link complete

With every f at its full value and equal lines, the model gives the closed forms of the design's table. These figures come from `python -m birail.model --pairs N --vcc V` at commit 1642b89.

| N | split | charge from VBL per read | energy from VBL per read | slowest mode | reads until every level is within 10% | reads until every split passes 0.6 VCC / (N + 1) |
|---|---|---|---|---|---|---|
| 4 | VCC / 4, 450 mV at 1.8 V and 300 mV at 1.2 V | 0.125 C VCC | 0.125 C VCC² | 0.854 | 19 | 9 |
| 8 | VCC / 8, 225 mV at 1.8 V and 150 mV at 1.2 V | 0.0625 C VCC | 0.0625 C VCC² | 0.962 | 78 | 38 |

Each wake-up count is the read after which every level stays within 10% of its steady value, or every split stays above the floor. The command finds each count by iterating the read from lines at ground, and prints beside it the count from the slowest modes alone, those that decay within 5% of the slowest. For the groups above and for the kits' groups the two agree within one read. Where the steady split lies on or under the floor, the count is "never". With `--kit`, both counts use the f and C of the steady state, so they leave out that the links work at other levels while the ladder forms.

A single-ended precharged group of N lines with the same C draws N C VCC² a read when every line discharges, or half that for random data. The charge-recycling group draws C VCC² / (2N). The paper gives 1/N C VCC² against N C VCC² (A Low Power Charge-Recycling ROM Architecture, section 2.1), so its figure for the charge-recycling group is twice the model's.

## The paper's expressions

The paper prints the level of pair M as (2N - 2M + 1) / (2N + 2) VCC and the split as VCC / (N + 1) (A Low Power Charge-Recycling ROM Architecture, section 2.1). The model keeps both as `paper_level` and `paper_split` and only compares them with its own. The split VCC / (N + 1) is what the model gives when both rails only share charge (f = 1), and the paper's levels then lie VCC / (2N + 2) below the model's.

| N | pair | model, complete links | paper | paper less model | 1.8 V | 1.2 V |
|---|---|---|---|---|---|---|
| 4 | 1 | 0.8750 | 0.7000 | -0.1750 | -315 mV | -210 mV |
| 4 | 2 | 0.6250 | 0.5000 | -0.1250 | -225 mV | -150 mV |
| 4 | 3 | 0.3750 | 0.3000 | -0.0750 | -135 mV | -90 mV |
| 4 | 4 | 0.1250 | 0.1000 | -0.0250 | -45 mV | -30 mV |
| 8 | 1 | 0.9375 | 0.8333 | -0.1042 | -187.5 mV | -125 mV |
| 8 | 2 | 0.8125 | 0.7222 | -0.0903 | -162.5 mV | -108 mV |
| 8 | 3 | 0.6875 | 0.6111 | -0.0764 | -137.5 mV | -92 mV |
| 8 | 4 | 0.5625 | 0.5000 | -0.0625 | -112.5 mV | -75 mV |
| 8 | 5 | 0.4375 | 0.3889 | -0.0486 | -87.5 mV | -58 mV |
| 8 | 6 | 0.3125 | 0.2778 | -0.0347 | -62.5 mV | -42 mV |
| 8 | 7 | 0.1875 | 0.1667 | -0.0208 | -37.5 mV | -25 mV |
| 8 | 8 | 0.0625 | 0.0556 | -0.0069 | -12.5 mV | -8 mV |

Levels are fractions of VCC. The paper's levels are not symmetric about VCC/2, although the group is, while the model's levels hold E(M) + E(N + 1 - M) = VCC for any symmetric set of f.

## What the model leaves out

The model takes each line as one capacitance and each link as one conductance at one operating point. It gives the two lines of a pair their mean capacitance, although on the link-cell pairs of SG13G2 they differ by 7%. It leaves out charge injection from the word-line and equalize edges, sharing with the multiplexer and sense-amplifier inputs, leakage, and an equalize step that does not finish. The read benches of the block see all of these, and the specification's ladder rows compare their levels with this model within 10%.
