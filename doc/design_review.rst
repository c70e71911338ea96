Design review table
===================

The tables below follow every finding of the Design review of the
charge-recycling ROM read path from its failing case to the change that
answers it and to the test or run that shows the change holds. Each fix
names the section of Charge-recycling ROM read path that now carries it, and
each planned test names a step of that document's section "Build order"
together with the row of ``signoff/pending`` that keeps it open. The
record's lesser points follow the findings of their part, with ids such as
O-a and B-a. The next two tables define the severity and state columns.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - severity
     - meaning
   * - high
     - A block that looks correct reads wrong data, a row of the specification
       fails on a correct design, or CI cannot finish in its time.
   * - medium
     - A check, planted fault or figure cannot fail or misleads, while reads
       stay correct.
   * - low
     - A name or a document is wrong.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - state
     - meaning
   * - covered
     - The named test or run exists and passes in CI. CI is ``.ci/run``,
       which runs pytest and ``signoff run`` on both kits.
   * - partly covered
     - The entry says which part runs in CI and which part does not.
   * - planned
     - The test or run does not exist yet. The entry names the build step
       that brings it and the ``signoff/pending`` row that keeps it open.
   * - not covered
     - Nothing runs it and nothing is planned.

First review
------------

The first review was held on the first version of the design. One reviewer
hunted failures of ordinary operation and one hunted the budgets of voltage,
energy, time and flow runs.

Ordinary operation
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - O1, no gap between the input short and the select
     - In step 5 of the read sequence the input shorts of the sense
       amplifiers close while SELB already joins the second pair of each
       multiplexer to them. The two lines of that pair are then shorted
       through the latch inputs, and the bit read is random.
     - high
     - Every switch that must not conduct with another opens before the
       other closes, with a gap between the two. The input short closes and
       opens again before SELB closes (section "Sequence").
     - Planned. The timer bench prints the smallest gap between every such
       pair of switches at every corner, and a test of the project fails a
       gap of zero or less. Both come with the timer in build step 4 and stay
       open as ``plan:bench:timer`` and ``plan:cell:*/phase_timer``.
   * - O2, energy cross-check that a correct design cannot meet
     - While SELA is on, the word line still holds the high line of pair 1 at
       VBL, so VBL also charges the multiplexer junctions and the input of the
       NMOS-type latch. Supply integration then exceeds the charge counted on
       the bit lines by about 66%, far past the specification's limit of
       10%.
     - high
     - The charge count takes in every extracted capacitance that VBL reaches
       during a read (section "Verification").
     - Planned. The energy bench at tt prints both energies and their
       difference, and its post script is checked once against a hand
       calculation of C VCC² / (2N) plus the sense-input term. It comes with
       build step 6 and stays open as ``crrom_*:spec:energy_crosscheck`` and
       ``plan:proof:energy_two_ways``.
   * - O3, word line pulsed by an early row change
     - ROW was held only until CLK rose, but the word line is released after
       that edge. The next row's word line then pulses during the evaluate of
       the last read, and the ladder drops by about 18%.
     - high
     - A row latch samples ROW when CLK falls and opens only after the word
       lines have been released (sections "Ports" and "Read path").
     - Planned. A read bench changes ROW at the earliest allowed instant after
       each CLK fall, and the words and ladder rows must still hold. It comes
       with the read benches in build step 5 and stays open as
       ``plan:bench:late_row_change``.
   * - O4, equalize fault that cannot fail
     - With the equalize switch of pair 3 removed under checkerboard content,
       every differential stays above its limit, so the planted fault passes
       sign-off.
     - medium
     - The fault entry names one switch and one pattern, taken from a
       schematic run that shows the differential row failing. The estimate
       points at the switch of pair 1 under all-ones content, at about 85 mV
       on SKY130 and 97 mV on SG13G2 against limits of 216 mV and 144 mV
       (section "Verification").
     - Planned. The schematic run is made before the entry is written, and
       the ``missing_equalizer`` fault then goes into both kits'
       configurations in build step 6. It stays open as
       ``plan:fault:missing_equalizer``.
   * - O5, link cells missing from the signed-off primitives
     - The transmission-gate link cells between pairs 2 and 3 were drawn
       inside the block but never checked alone, and the rewired-cell fault
       could be planted only in a single-device cell.
     - medium
     - ``cell_pair_link_data1`` and ``cell_pair_link_data0`` are primitives
       with their own DRC and LVS, and a further fault rewires a link cell
       (sections "Array", "Primitives" and "Verification").
     - Partly covered. In CI both cells are listed in each kit's
       ``[library]`` and pass drc, lvs and pex in ``signoff run``. The
       ``rewired_link_cell`` fault is planned for build step 6 and stays open
       as ``plan:fault:rewired_link_cell``.
   * - O-a, DOUT changes once a read
     - A read senses in two steps, so DOUT could change twice a read and hold
       two new bits beside two old ones between the steps.
     - medium
     - All four bits pass to DOUT together after the second sense step and
       hold until the next read has been sensed (sections "Ports" and
       "Sequence").
     - Not covered. The rule is carried by the description of DOUT and comes
       with the output latches of build step 4, but no bench and no pending
       row judges it. The ``words_*`` rows judge whether each word reads back
       as stored, not when its bits change.
   * - O-b, offset at both common modes
     - Each latch sees two common modes, the NMOS type those of pairs 1 and 2
       and the PMOS type those of pairs 3 and 4. An offset judged at one of
       them can miss the larger.
     - medium
     - The offset bench judges each latch at both of its common modes and
       reports the larger offset (section "Read path").
     - Planned. The rows ``offset_nmos`` and ``offset_pmos`` take the larger
       of the two offsets, and the decision bench runs both latch types at
       both common modes. The sense amplifiers come in build step 3 and the
       offset bench in build step 6. They stay open as
       ``plan:cell:*/sense_amp_*``, ``plan:bench:decision`` and
       ``crrom_*:spec:offset_*``.
   * - O-c, bit lines labelled in the top cell
     - Without labels the eight bit lines have no names in the extracted
       netlist of the block, so a bench cannot probe them after extraction or
       under a layout fault.
     - low
     - ``BL1``, ``BLB1`` to ``BL4``, ``BLB4`` are labelled in the block's top
       cell (section "Array").
     - Planned. The block's benches probe the lines by these names. The block
       comes in build step 5 and stays open as ``plan:cell:*/crrom_n4x16_*``.

Budgets
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - B1, sixteen warm-up cycles do not form the ladder
     - From lines at ground the slowest mode decays by only 0.85 a cycle.
       After 16 cycles pair 4 is still 20 to 30% from its steady level, and
       the ladder rows fail on a correct circuit.
     - high
     - The read benches preset every line with ``.ic`` to the model's levels,
       run at least 32 cycles and take the ladder figure on the last equalize.
       A wake-up bench starts from ground and measures W (section "Wake-up and
       hold time").
     - Partly covered. The model's part runs in CI: ``tests/test_model.py``
       finds the slowest mode of 0.854 for N = 4 against its hand value and
       counts W from ground both by iteration and from that mode, which agree
       within one read and lie between 15 and 35 reads. The levels that the
       read benches will preset come from ``python -m birail.model``. The
       wake-up bench at tt, and a read bench started 20% off the preset that
       must still meet the ladder rows, are planned for build step 5 and stay
       open as ``plan:bench:wake_up`` and ``crrom_*:spec:ladder_*``.
   * - B2, timer energy of minimum inverter chains
     - About 10 ns of delay from minimum inverters costs about 3 pJ on SKY130
       and 1.5 pJ on SG13G2. That alone exceeds the specification's read
       energy limits of 1.5 pJ and 1.0 pJ.
     - high
     - Delay stages charge a small capacitance from a small current, and the
       stage after each draws little through-current. Where the end of a step
       can be seen, the next step starts from it and not from a delay. The
       timer has a budget of 0.15 pJ a read (section "Sequence").
     - Planned. The timer bench prints its energy a read at every corner,
       beside its delays and gaps. It comes with the timer in build step 4 and
       stays open as ``plan:bench:timer``, ``plan:cell:*/phase_timer`` and
       ``crrom_*:spec:read_energy``.
   * - B3, flow time on a small machine
     - The first estimate of 118 serial minutes left out the start-up of
       ngspice, 4 to 6 s a run. With it and seven faults a kit, the flow came
       near 150 core-minutes before the offset bench was counted, and a CI
       machine may have only 2 cores.
     - high
     - A budget of 100 core-minutes (see R1), one offset bench for both latch
       types with a bisection in one run a sample, presets for the read
       benches, and the sign-off run timed on 8 cores and on 2 (section
       "Sign-off and flow time").
     - Partly covered. The README's flow-time table gives the time of each
       check from ``signoff run`` of the eight cells on 8 cores and on 2, and
       the README gives the time of a whole ``.ci/run`` from a clean clone.
       ``.ci/run`` prints its own elapsed time as its last line.

       The case itself is the whole flow with the read, offset, timer and
       fault benches. None of them is built yet, so nothing times that flow.
       Their times come with build steps 5 and 6.
   * - B4, stopped-clock leakage of the row drivers
     - At the minimum length the 32 PMOS devices of the row drivers leak 2.3
       to 3.3 uA at ff_hot on SKY130, against the stretch row of 100 nA.
     - medium
     - Every PMOS that sees the full supply while the clock is stopped has a
       channel length of at least 0.25 um (section "Array").
     - Planned. The leakage bench runs at ff_hot on both kits in build step 6,
       and the datasheet gives its figure and run whether or not it meets the
       row. The row ``stopped_leakage`` is a stretch row and does not appear
       in ``signoff/pending``. The block it measures stays open as
       ``plan:cell:*/crrom_n4x16_*``.
   * - B5, stretch energy ratio at 16 rows
     - At 16 rows the periphery outweighs the bit lines, so the
       charge-recycling group costs about as much as the single-ended group
       and misses the stretch row of 0.6.
     - medium
     - No circuit change, since the periphery sets the energy at 16 rows. The
       row keeps its limit and is printed as unmet with its figure. The
       datasheet carries a study of energy at 16, 64 and 256 rows, and the
       estimate puts the crossing near 40 to 60 rows (section "Energy of the
       comparison group").
     - Planned. The energy bench of the comparison group gives the row
       ``energy_ratio``, and the study gives energy against rows. Both come
       in build step 8 and stay open as
       ``plan:cell:*/serom_n4x16_checkerboard`` and
       ``plan:study:energy_against_rows``.
   * - B-a, area of the PMOS-type latch inputs
     - Small input devices give the PMOS-type latch an offset past its
       budget. On SKY130 each input device needs about 2 um² for a 3 sigma
       offset of 25 mV.
     - medium
     - The area of the input pair is chosen from the kit's mismatch data for a
       3 sigma offset of at most 25 mV (section "Read path").
     - Planned. The row ``offset_pmos`` judges the latch, and the
       ``quarter_width_input`` fault must make an offset row fail. The sense
       amplifiers come in build step 3 and the offset bench and faults in
       build step 6. They stay open as ``plan:cell:*/sense_amp_*``,
       ``crrom_*:spec:offset_*`` and ``plan:fault:quarter_width_input``.
   * - B-b, parallel devices for the inner pairs
     - The multiplexer and equalize devices of pairs 2 and 3 carry levels near
       VCC/2. At ss_cold on SG13G2 a single device there may not settle within
       its window.
     - medium
     - Each such device gets a parallel device of the other type where the
       ss_cold bench shows one device too slow (sections "Array" and "Read
       path").
     - Planned. The equalize bench and the transfer bench run at tt and
       ss_cold. The inner pairs' equalizers belong to build step 1 and the
       multiplexers to build step 3. They stay open as
       ``plan:bench:equalize``, ``plan:cell:*/equalizer_*``,
       ``plan:bench:transfer`` and ``plan:cell:*/mux4to2_*``.

Limits, errors and mode changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No reviewer hunted this class. The three cases below came up while the other
two reports were checked, so the class is still open to a later review.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - L1, ladder decayed after a long clock stop
     - After a stop longer than the hold time at ff_hot, the first reads see a
       smaller differential and may read wrong.
     - high
     - The datasheet gives the hold time and W, and the behavioural model
       returns X for W reads after such a stop (section "Wake-up and hold
       time").
     - Partly covered. The model gives W for any group, and for each kit at
       a corner with ``--kit``, and ``tests/test_model.py`` checks the count
       in CI. The wake-up bench and a leakage-decay run at ff_hot come with
       build step 6 and stay open as ``plan:bench:wake_up``. The behavioural
       model comes in build step 7 as ``plan:view:verilog``.
   * - L2, gaps that collapse at opposite corners
     - A delay that tracks one device type can leave a gap positive at
       ss_cold and negative at ff_hot.
     - high
     - The timer bench prints every gap at every corner, and each gap must
       stay positive at all three (section "Sequence").
     - Planned. The timer bench comes in build step 4 and stays open as
       ``plan:bench:timer``.
   * - L3, switches near VCC/2 at the low supply
     - At ss_cold on SG13G2 a single device passing a level near 0.6 V has
       about 0.55 V of gate drive and hardly conducts. The inner pairs lose
       their links and switches first.
     - high
     - Transmission gates in the link cells, and in the multiplexer and
       equalize devices of pairs 2 and 3 where the ss_cold bench shows one
       device too slow (sections "Array" and "Read path").
     - Partly covered. The link bench (``benches/link.sp``,
       ``make link-bench``) measures the single-device and transmission-gate
       links at tt and ss_cold, on the schematic and extracted. CI does not
       run it, and its figures in the README come from a run outside CI. In
       CI, ``tests/test_settle.py`` runs the bench's own settling measure on
       ideal resistors against (R C / 2) ln 50.

       The equalize bench sized the equalizers of pairs 2 and 3 at ss_cold
       on both kits. On SKY130 pair 2 needs four PMOS and two NMOS switches,
       and one switch does for the other inner pairs. CI runs the bench on the
       extracted cells at ss_cold.

       Planned. The multiplexer devices of pairs 2 and 3 come in build step 3
       and stay open as ``plan:bench:transfer``.

After the first landing
-----------------------

The cells of the first landing were read in full, planted with changes in a
copy, and simulated in a probe of 16 rows with ideal drivers at tt and ss_cold
on both kits. Cases S1 to S3 come from a second reading of the design.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - R1, twice the CI time of the specification
     - The design gave CI 120 minutes and 200 core-minutes. The specification's
       limit is 60 minutes for a CI run, which on a 2-core machine is 120
       core-minutes in all.
     - high
     - A budget of 100 core-minutes, an offset bench of about 8 s a sample,
       and faults that simulate only the row they must fail (section
       "Sign-off and flow time").
     - Covered for the present flow. The README's flow-time section gives the
       specification's CI limit of 60 minutes and the design's budget of 100
       core-minutes, beside the times measured on 8 cores and on 2, and
       ``.ci/run`` prints its own elapsed time as its last line. No test
       checks the budget.
   * - R2, charge-sharing delay against the middle link
     - The link bench puts the time constant of the middle link near 15 ns at
       ss_cold on SKY130 after extraction. Five time constants take 75 ns,
       against the specification's access limit of 20 ns.
     - high
     - The model takes the ladder under incomplete sharing,
       ``s = VCC / (1/f_0 + ... + 1/f_N)``, with a completeness f for each
       link, and the delay is set by the differential row (section
       "Incomplete sharing"). With 8 ns of word line the probe's least
       differential was 281 mV on SKY130 against a floor of 194 mV, and
       207 mV on SG13G2 against 130 mV.
     - Partly covered. The model gives f for each link from the kit's models,
       and ``tests/test_model_kit.py`` compares f of the middle link at
       ss_cold with a transient of the same cells on both kits in CI. With
       12 ns of word line it gives 0.793 on SKY130 and 0.717 on SG13G2, above
       the design's estimate of 0.55. The read benches' ladder rows compare the
       levels with simulation in build step 5 and stay open as
       ``crrom_*:spec:ladder_*``.
   * - R3, single equalizer of pair 2 at ss_cold
     - After 5 ns of equalize at ss_cold on SKY130, 121 to 195 mV stayed
       across pair 2 under all-ones content. Under checkerboard content about
       40 mV stayed, always against the next bit.
     - high
     - The equalizers of the inner pairs are cells of their own, sized at
       ss_cold to leave less than 5 mV after 10 ns of equalize (section
       "Array").
     - Partly covered. ``equalizer_pair2`` and ``equalizer_pair3`` are signed
       off on both kits, sized from the equalize bench
       (``benches/equalize.sp``, ``make equalize-bench``). On the extracted
       cells at ss_cold the largest residue after 10 ns is 0.011 mV on SKY130
       and 0.31 mV on SG13G2, from the run at commit c184684 that the README
       gives. In CI, ``tests/test_equalize.py`` runs the bench on the
       extracted cells of both kits at ss_cold and holds every residue under
       5 mV, and compares the time constant of SKY130 pair 2 with R C / 2.

       Planned. The read benches show the residue under checkerboard content
       in build step 5, and stay open as ``crrom_*:spec:differential_*``.
   * - R4, heavier lines on the link-cell pairs
     - At tt on SKY130 the probe's steady splits were 522, 402, 396 and
       480 mV for pairs 1 to 4, where a model of equal lines gives one split
       for all.
     - high
     - The model takes a line capacitance for every pair (section "Array").
     - Partly covered. ``tests/test_model.py`` checks in CI that a pair
       with heavier lines splits less, against the iterated read map. With
       ``--kit`` the model takes each pair's line from 16 extracted rows, and
       at tt on SKY130 at commit 7b63421 it gives splits of 544, 371, 370 and
       515 mV for pairs 1 to 4, without the probe's 20 fF of wire. The
       ladder rows come in build step 5 and stay open as
       ``crrom_*:spec:ladder_*``.
   * - R5, pairs beside the middle link sensed first
     - Pair 3 was sensed in step A, before its slow link had passed its
       charge.
     - high
     - Step A senses pairs 1 and 4, and step B senses pairs 2 and 3
       (sections "Read path" and "Sequence").
     - Planned. The read benches' differential rows come in build step 5 and
       stay open as ``crrom_*:spec:differential_*``.
   * - R6, rules with no test that could fail
     - The data rule swapped in both generators, a narrowed poly margin at
       the cell edge and size limits loosened by 0.1 um each all passed every
       test and the eight-cell sign-off. A test of pins and labels only
       repeated what the LVS of signoff already reports.
     - medium
     - An array tile signed off whole, a wiring test against the data rule,
       cases just past each limit, and removal of the label test (section
       "Primitives").
     - Covered. In CI, ``tests/test_wiring.py`` checks every built
       cell-pair netlist against the data rule and each equalizer across BL
       and BLB. ``tests/test_sizes.py`` checks cases just past and just inside
       each minimum width and length, NMOS and PMOS, on both kits, and the
       SG13G2 guard against the broken PCell at a width of 0.255 um against
       0.26 um. ``tests/test_netlists.py`` holds the PMOS cases of the
       netlist check's limits. signoff plants the ``[[fault]]`` entries
       ``swapped_data_rule``, ``loosened_size_limit`` and, on SG13G2,
       ``no_pcell_guard`` in a copy, and each must make those tests fail. The
       label test is removed, since the LVS of signoff reports a missing pin
       or a label off its metal.

       ``array_tile``, two rows and the equalizer row of four pairs with
       mixed data, is signed off whole in CI on both kits. The
       ``narrowed_poly_margin`` fault moves device A of every cell 0.05 um
       toward the cell edge, and DRC of ``array_tile`` must fail on both
       kits. The random draw of a SKY130 gate poly 0.42 um longer on one side
       widens the cells, so DRC and LVS of the tile pass with it.
       ``tests/test_template.py`` therefore checks every built cell's poly and
       diffusion against half their spacing at the left and right edges, and
       every gate's endcap toward the nearer edge against the kit's endcap
       rule. The ``long_gate_endcap`` fault plants that draw on SKY130, and
       the test must fail.
   * - R7, wrong name for the review table
     - The specification names the review table ``doc/design_review.rst``,
       and the design had named another file.
     - low
     - The table moves to ``doc/design_review.rst`` and the old file is
       removed (section "Code").
     - Covered. This file is the table.
   * - S1, power-up with CLK low
     - The row latch can wake with rows 0 (0101) and 1 (1010) both set. With
       CLK low both word lines conduct and join VBL to ground until CLK first
       rises.
     - high
     - RESETB clears the row latch and holds every word line off until a CLK
       high phase has loaded ROW (section "Ports").
     - Planned. A supply ramp with CLK low, RESETB low and two row latches
       set must show only leakage until the first CLK high phase. It comes
       with the block in build step 5 and stays open as
       ``plan:bench:power_up``, with RESETB itself under
       ``plan:cell:*/crrom_n4x16_*``.
   * - S2, hold time under repeated stops
     - Common drift decays by only 0.85 a cycle, so stops just under a
       single-stop hold time before every read add up to several times the
       drift of one stop. The model then calls data valid that reads wrong.
     - high
     - The hold time is the longest interval between reads that can repeat
       without end with every word correct, at ff_hot with CLK parked high and
       parked low (section "Wake-up and hold time").
     - Planned. A bench repeats reads at just under the hold time at ff_hot
       with CLK parked high and low. It comes with the ff_hot benches of build
       step 6 and stays open as ``plan:bench:repeated_stops``.
   * - S3, no minimum CLK phases
     - At 20 ns a cycle CLK rises 10 ns after its fall and releases the word
       lines before the second sense step. Timing analysis sees 12 ns of delay
       in a 20 ns period and passes.
     - high
     - Minimum CLK low and high times are found at every corner and
       published in the datasheet and as Liberty minimum pulse widths. The
       Verilog model returns X when either is violated (section "Sequence").
     - Planned. The pulse-width bench finds both minimums at every corner and
       reads once at each, with the timer in build step 4. Liberty and Verilog
       follow in build step 7. They stay open as
       ``plan:bench:clock_pulse_width``, ``plan:view:liberty`` and
       ``plan:view:verilog``.
   * - R-a, ROW that is not one-hot
     - A ROW with more than one bit set when CLK falls joins VBL to ground
       through the array for one cycle.
     - low
     - No circuit change, since such a ROW is a misuse. The behavioural model
       returns X and reports it, and the datasheet says so (section "Ports").
     - Planned. The Verilog model of build step 7 carries the check and stays
       open as ``plan:view:verilog``, and the datasheet as
       ``plan:view:datasheet``.
   * - R-b, offset from the equalize edges
     - The equalize edges couple unequally into the two lines of a pair and
       leave them 4 to 10 mV apart before evaluate, whatever the data, on the
       extracted cells of both kits.
     - low
     - No change to the cells, since the offset does not depend on data. The
       read benches measure it as part of each pair's differential.
     - Planned. The read benches of build step 5 will show it, and the
       ``differential_*`` rows judge the differential that includes it. They
       stay open as ``crrom_*:spec:differential_*``.
