Design review table
===================

The tables below follow every finding of the Design review of the
charge-recycling ROM read path from its failing case to the change that
answers it and to the test or run that shows the change holds. Each fix
names the section of Charge-recycling ROM read path that now carries it, and
each planned test names the step of that document's section "Build order"
that brings it, where that section gives one, together with the row of
``signoff/pending`` that keeps it open. The lesser points of the first review
and of the first landing follow the findings of their part, with ids such as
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
     - A 4-bit address latch samples ADDR when CLK falls and opens only
       after the word lines have been released (sections "Ports" and "Read
       path").
     - Planned. A read bench changes ADDR at the earliest allowed instant
       after each CLK fall, and the words and ladder rows must still hold. It comes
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
     - Covered. In CI both cells are listed in each kit's ``[library]`` and
       pass drc, lvs and pex in ``signoff run``. The ``rewired_link_cell``
       fault of both kits' configurations draws a link cell of
       ``array_tile`` with the other data in the layout only, and
       ``signoff run`` must see it fail the tile's LVS.
   * - O-a, DOUT changes once a read
     - A read senses in two steps, so DOUT could change twice a read and hold
       two new bits beside two old ones between the steps.
     - medium
     - All four bits pass to DOUT together after the second sense step and
       hold until the next read has been sensed (sections "Ports" and
       "Sequence").
     - Planned. The rule is carried by the description of DOUT and comes
       with the output latches of build step 4. The output-latch bench and
       the block's read benches must show DOUT changing at most once a read,
       and the rule stays open as ``plan:bench:output_once``.
   * - O-b, offset at both common modes
     - Each latch sees two common modes, the NMOS type those of pairs 1 and 2
       and the PMOS type those of pairs 3 and 4. An offset judged at one of
       them can miss the larger.
     - medium
     - The offset bench judges each latch at both of its common modes and
       reports the larger offset (section "Read path").
     - Covered. The offset bench finds each latch's offset at both of its
       common modes in one run a sample and prints both, and the rows
       ``offset_nmos`` and ``offset_pmos`` judge the one of larger magnitude.
       Both rows pass at tt, ss_cold and ff_hot on both kits in ``signoff
       run``, and ``doc/sense-amp.md`` gives the figures of each common mode
       and the runs that made them.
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
     - Covered. The row ``offset_pmos`` passes on both kits at every corner.
       The ``quarter_width_input`` fault draws one input device of the NMOS
       type on SKY130 and of the PMOS type on SG13G2 at a quarter of its
       width, and ``signoff run`` shows it failing that type's offset row. The
       SKY130 PMOS type needed 4.2 um² a device, not 2 um², since its
       low-threshold device matches worse than the standard one
       (``doc/sense-amp.md``).
   * - B-b, parallel devices for the inner pairs
     - The multiplexer and equalize devices of pairs 2 and 3 carry levels near
       VCC/2. At ss_cold on SG13G2 a single device there may not settle within
       its window.
     - medium
     - Each such device gets a parallel device of the other type where the
       ss_cold bench shows one device too slow (sections "Array" and "Read
       path").
     - Covered. The equalize bench sized the inner pairs' equalizers, as
       L3 gives. The transfer bench (``make transfer-bench``) ran both
       multiplexers at tt and ss_cold, on the schematic and after extraction,
       and a copy with a parallel device on each inner pair at the same
       points. After extraction one device a line settles within 1.01 ns of
       its 2 ns window, and the parallel device raised the injection at the
       select's off edge 2.5 to 3.8 times, so the cells keep one device a
       line (``doc/multiplexer.md``). On the schematic at ss_cold, SKY130's
       pair 2 did not settle within the window. CI runs the bench once, on
       the extracted SKY130 PMOS multiplexer at tt.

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

       The transfer bench ran the multiplexers of pairs 2 and 3 with one
       device a line and with a parallel device of the other type, at tt and
       ss_cold. One device a line is kept, as B-b gives.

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
     - The row latch gives way to a 4-bit address latch and a static
       decoder, so that at most one word line can be on. RESETB clears the
       latch's valid bit and holds every word line off until a CLK high phase
       has loaded ADDR (sections "Ports" and "Read path").
     - Planned. A supply ramp with CLK low, RESETB low and the address latch
       in any state must show only leakage until the first CLK high phase. It comes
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
     - The address latch and static decoder that replace ROW turn on at most
       one word line by construction. The behavioural model returns X for an
       unknown address, and the datasheet says so (section "Ports").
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

Before the periphery
--------------------

After the array tile, the inner equalizers and the model had landed, one
reviewer read the plan of the read path, the timer, the row drivers and the
block's benches, and a long run of 160 reads of 16 signed-off rows with ideal
drivers, at tt and ss_cold on both kits with all-ones and checkerboard
content, was compared with the model. The section "Build order" gives no step
for the ``ladder`` bench or the hold bench, which both run on the signed-off
array cells with ideal drivers, so their entries name only the
``signoff/pending`` row that keeps them open.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - G1, sense inputs that carry charge between pairs
     - The input shorts join the two input nodes of each sense amplifier only
       to each other. In step A the NMOS-type inputs charge from VBL through
       the high line of pair 1 and give that charge to pair 2 in step B. The
       PMOS-type inputs discharge to ground through the low line of pair 4 and
       then take charge from pair 3. With 10 fF on each input node, a
       simulation of 16 signed-off rows with ideal switches moved pair 3 by
       -49 mV and pair 4 by -23 mV at ss_cold on SKY130, against the ladder
       rows' limit of 10%, and raised the charge from VBL by 38 to 59%.
     - high
     - The model carries both select steps as charge sharing with the
       extracted capacitance of each input node, multiplexer junctions
       included. The read benches take their presets from it, and the
       decision and offset benches their common modes. The area of the input
       pair is chosen against the offset row from below and the differential
       row from above, and the sense-amplifier cells report C_in (sections
       "Read path" and "What the model must carry").
     - Planned. The ladder rows of the read benches compare the levels with
       the model. The offset bench is built and takes its common modes from
       the model's level table, which does not carry the select steps yet, and
       the sense-amplifier cells do not report C_in yet. The select steps
       extend the model of build step 2 and the read benches come in build
       step 5. They stay open as ``crrom_*:spec:ladder_*``.
   * - G2, faults that cost as much as their rows
     - signoff runs a fault that names a row at every corner and sample of
       that row. The quarter-width faults of both latch types on both kits
       repeat 480 offset samples, and four read-row faults a kit repeat 24
       read runs. The recount came to about 156 core-minutes, against the 120
       of a 2-core machine.
     - high
     - Each kit plants one quarter-width fault, the NMOS type on SKY130 and
       the PMOS type on SG13G2, and the rewired link cell is held to LVS
       only. The read
       benches preset the lines and link nodes and run 4 warm-up cycles. Each
       run has a budget on one core, 40 s for a read bench on each kit and
       6 s on SKY130 or 3 s on SG13G2 for an offset sample (sections
       "Verification", "Wake-up and hold time" and "Sign-off and flow time").
     - Partly covered. In CI, ``signoff run`` plants the
       ``rewired_link_cell`` fault on both kits and holds it to the LVS of
       ``array_tile`` alone. The README's flow-time table gives the time of
       each check from ``signoff run`` on 8 cores and on 2, and ``.ci/run``
       prints its own elapsed time as its last line.

       The offset bench and the ``quarter_width_input`` fault of each kit
       are built, and the README gives their share of the run and the time of
       one sample on one core on each kit. The faults check took nearly as
       long on 8 cores as on 2, which suggests that signoff runs one fault's
       120 samples one after another, so the budget counts each such fault in
       wall time. The rest of the case is the read benches and their
       faults, which come with build step 5 and stay open as
       ``plan:fault:rewired_cell``, ``plan:fault:cut_bit_line`` and
       ``plan:fault:missing_equalizer``.
   * - G3, row latch over its energy budget
     - 16 clocked latch bits, their clock wire and the enable into 16 NAND
       gates cost about 0.32 pJ a read on SKY130, against their budget of
       0.1 pJ.
     - medium
     - A 4-bit address latch and a static 4-to-16 decoder replace the row
       latch, and the port ADDR[3:0] replaces ROW[15:0]. Latching 4 bits
       instead of 16 saves about 0.14 pJ a read on SKY130, and the decoder
       keeps at most one word line on whatever the latch holds (sections
       "Ports", "Read path" and "Sequence").
     - Planned. The energy bench prints each part's share of the read
       energy. The address latch and decoder come with the latches and row
       drivers of build step 4, and the energy bench with build step 6. They
       stay open as ``plan:cell:*/crrom_n4x16_*`` and
       ``crrom_*:spec:read_energy``.
   * - G4, periphery leakage of minimum-length devices
     - With the clock stopped, every static latch and gate holds a device off
       with the full supply across it. About 30 such devices at the minimum
       length, each leaking 72 to 103 nA at ff_hot on SKY130, exceed the
       stretch row of 100 nA many times.
     - medium
     - Every periphery device that can sit off with the full supply across
       it, with CLK parked at either level, is at least 0.25 um long or
       stacked two high. That covers the row drivers, the decoder, the address
       and output latches, the timer's static gates and the sense amplifiers'
       tail devices (section "Array").
     - Planned. The leakage bench runs at ff_hot on both kits in build step 6
       and gives each part's share. The row ``stopped_leakage`` is a stretch
       row and does not appear in ``signoff/pending``. The parts it measures
       stay open as ``plan:cell:*/crrom_n4x16_*``,
       ``plan:cell:*/phase_timer`` and ``plan:cell:*/sense_amp_*``.
   * - G5, no output edge to time in the ones and zeros blocks
     - DOUT holds until the next read has been sensed, so in the all-ones
       block it never changes after the first read. The access rows of the
       ones and zeros blocks then get no value.
     - high
     - Access is timed from the rise of the selected word line to the load
       edge of the output latches, LOAD, labelled in the top cell, plus the
       latches' delay from that edge to DOUT. The figure is checked once
       against the DOUT edges of the checkerboard block, where every bit
       changes every read (section "Verification").
     - Planned. The read benches give the access rows of all four patterns.
       The output latches and LOAD come in build step 4, the read benches in
       build step 5 and access at every corner in build step 6. They stay
       open as ``crrom_*:spec:access_*``.
   * - G6, word-line release against the ladder rows
     - In the long run the falling word line put pair 4 about 24 mV low and
       pair 1 24 to 35 mV high against a model of lines and links alone. The
       whole 10% of pair 4 is only 15 to 25 mV.
     - high
     - The model carries the release charge of every device that turns off,
       from its extracted overlap capacitance and half its channel charge to
       each side (section "What the model must carry").
     - Planned. The ``ladder`` bench compares the model with 160 reads of 16
       signed-off rows with ideal drivers, with ``make ladder-bench`` outside
       CI and one case in pytest. The ladder rows of the read benches compare
       it with the block. The release charge extends the model of build
       step 2, and the read benches come in build step 5. They stay open as
       ``plan:bench:ladder_long`` and ``crrom_*:spec:ladder_*``.
   * - G7, level that depends on when it is read
     - While EQ is high, the equalizer's channel charge holds pairs 3 and 4
       16 to 38 mV above the level that evaluate starts from. That alone moved
       the departure of pair 4 by 12 to 15 points of the 10% row.
     - high
     - The equalized level is the mean of the two lines after EQ falls and
       before the word line rises, in the model and in every bench. The model
       carries the release of the equalizer's charge as it does for the cells
       (section "What the model must carry").
     - Planned. The ``ladder`` bench and the ladder rows of the read benches
       take the level at that instant. The equalizer's release extends the
       model of build step 2, and the read benches come in build step 5. They
       stay open as ``plan:bench:ladder_long`` and ``crrom_*:spec:ladder_*``.
   * - G8, presets that hide part of a departure
     - The long run decayed by 0.90 to 0.92 a read against the model's 0.88.
       With the lines alone preset, the ladder turned at read 16, once every
       row's link node had been read for the first time. After 20 cycles
       about 19% of a preset error remains, so a preset from the model hides
       the rest of a departure from it.
     - medium
     - The read benches preset the lines and every row's link node with
       ``.ic``, run 4 warm-up cycles and the 16 words they judge, and divide
       the measured departure by 1 - λ^20, with λ at least 0.92.
       ``make ladder-long`` runs each read bench for 160 cycles outside CI and
       gives the departure without that bound for the datasheet (section
       "Wake-up and hold time").
     - Planned. The ladder rows of the read benches come in build step 5 and
       stay open as ``crrom_*:spec:ladder_*``. The ``ladder`` bench measures
       the decay against the model's and stays open as
       ``plan:bench:ladder_long``. The 160-cycle form of the read benches,
       ``make ladder-long``, has no row of its own in ``signoff/pending``.
   * - G9, two lines of a pair unequally heavy to ground
     - On SG13G2 the BL of pair 4 has 21.0 fF to ground and its BLB 18.2 fF,
       but the model takes their mean with the coupling counted twice. Under
       all-ones content, where BL is always the high line, pair 4 sits about
       13 mV higher, and the long run departed by 10.2% at tt and 10.4% at
       ss_cold.
     - high
     - The model takes each line's capacitance to ground and the coupling
       between the two lines apart (section "What the model must carry").
     - Planned. The ``ladder`` bench with all-ones content on SG13G2 shows
       the departure. The separate capacitances extend the model of build
       step 2, which still takes the mean of the two lines (Ladder model,
       section "What the model leaves out"). They stay open as
       ``plan:bench:ladder_long`` and ``crrom_*:spec:ladder_*``.
   * - G10, ladder lost under a slow clock at ff_hot
     - With cells of the minimum length at ff_hot, reads repeated after stops
       with CLK parked high kept every split above the floor only for stops
       up to 230 to 370 ns. VBL leaks into pair 1 through the off PMOS cells
       on it, 118 nA on SKY130, so the CLK high phase of 500 ns that a 1 MHz
       clock gives fails the floor.
     - high
     - On SKY130 the cells of pairs 1 and 4 and their equalizers are drawn at
       twice the minimum length, which held past 100 ms in the same
       simulation. On SG13G2, where a longer NMOS leaks more, a hold bench
       chooses between rail-side cells at twice the length and every cell at
       1.5 times. The design asks for a lowest clock of at most 100 kHz at
       ff_hot, sets gmin to 1e-15 S in every hold and leakage bench, and adds
       a study of energy against read rate. A header and footer on the
       ladder's rails are not used, since they raised the hold time only 1.3
       to 1.5 times for 78 fJ a read (section "Wake-up and hold time").
     - Planned. The signed-off cells are still drawn at the minimum length.
       The hold bench on the array at ff_hot, with CLK parked high and low,
       chooses the lengths and stays open as ``plan:bench:hold_array``. The
       wake-up and repeated-stops benches of the block come with the ff_hot
       benches of build step 6 and stay open as ``plan:bench:wake_up`` and
       ``plan:bench:repeated_stops``. The study of energy against read rate
       stays open as ``plan:study:energy_against_rate``.

After the changes
-----------------

One more reviewer read the changes above with the requirements, the plan and
the measured figures behind them.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - H1, leakage of the longer rail-side NMOS on SG13G2
     - With the NMOS cells of pair 4 at twice the length, pair 4 at ff_hot
       fell from 196 to 132 mV with checkerboard content, because an
       sg13_lv_nmos at twice the length leaks 9.15 nA against 1.70 nA. A
       model right in all but leakage misses that by 16 to 28%, and the
       ``ladder`` bench compared only tt and ss_cold.
     - high
     - The model carries each off cell's current at its corner and bias, from
       a DC table of the signed-off cells, over the CLK high and low times
       that the bench states. The ``ladder`` bench runs at ff_hot as well, and
       the hold bench of SG13G2 also tries a long or stacked PMOS in pair 1
       with a minimum-length NMOS in pair 4 (sections "What the model must
       carry" and "Wake-up and hold time").
     - Planned. The ``ladder`` bench at ff_hot and the hold bench stay open
       as ``plan:bench:ladder_long`` and ``plan:bench:hold_array``. The
       leakage extends the model of build step 2 and stays open as
       ``crrom_*:spec:ladder_*``. The design's section "Verification" and the
       text of ``plan:bench:ladder_long`` still give the ``ladder`` bench tt
       and ss_cold only.
   * - H2, hold at 100 kHz on a margin of millivolts
     - On SG13G2 the rail-side variant passed a repeated stop of 7.5 us at
       158.6 mV against a floor of 158.4 mV, and no run had both clock phases
       long.
     - high
     - The goal is judged by a run of the clock itself, 5 us high and 5 us
       low every cycle until the levels settle, with every split at least 1.1
       times the floor (section "Wake-up and hold time").
     - Planned. The hold bench's 100 kHz case at ff_hot stays open as
       ``plan:bench:hold_array``, and one such case a kit is to run in pytest
       (section "Sign-off and flow time").
   * - H3, bounded ladder figure that trusts λ = 0.92
     - At λ = 0.95, 20 cycles leave 36% of a preset error, so a model 12.6%
       off would read as 10% and pass.
     - medium
     - λ is the largest of 0.92, the model's slowest mode and the decay that
       the run shows between its equalized levels 12, 16 and 20 where that
       decay is geometric. The bound can fail a model whose departure lies in
       faster modes by up to a fifth, which errs on the strict side (section
       "Wake-up and hold time").
     - Planned. The ladder rows of the read benches come in build step 5 and
       stay open as ``crrom_*:spec:ladder_*``. ``make ladder-long`` gives the
       figure without the bound outside CI.
   * - H4, new benches missing from the flow table
     - A wake-up bench from ground over at least 28 cycles and a
       repeated-stops bench at three corners add about 8 and 17 core-minutes.
       They take the whole to about 122, against the 120 of a 2-core machine.
     - high
     - The wake-up bench and a 100 kHz run each keep one ff_hot case a kit in
       pytest and their full forms behind make targets. A 40-read ladder case
       runs in pytest, and the read bench has a budget of 40 s on each kit,
       for a whole of 91 core-minutes (section "Sign-off and flow time").
     - Planned. None of these benches is built yet, so the README's
       flow-time table and the elapsed time that ``.ci/run`` prints cover
       only the present flow. Their times come with the benches of build
       steps 5 and 6, which stay open as ``plan:bench:wake_up``,
       ``plan:bench:repeated_stops``, ``plan:bench:hold_array`` and
       ``plan:bench:ladder_long``.
   * - H5, longer NMOS that leaks more on SG13G2
     - At ff_hot and 0.3 V an sg13_lv_nmos leaks 1.70, 5.26 and 9.15 nA at 1,
       1.5 and 2 times the minimum length. 15 off NMOS devices at 0.26 um
       would leak about 140 nA, against the stretch row of 100 nA.
     - medium
     - On SG13G2 the periphery's NMOS devices are stacked and not lengthened,
       since a longer sg13_lv_nmos leaks more at ff_hot while a longer
       sg13_lv_pmos leaks less (section "Array").
     - Planned. The leakage bench runs at ff_hot on both kits in build step 6
       and gives each part's share. The row ``stopped_leakage`` is a stretch
       row and does not appear in ``signoff/pending``. The parts it measures
       stay open as ``plan:cell:*/crrom_n4x16_*``,
       ``plan:cell:*/phase_timer`` and ``plan:cell:*/sense_amp_*``.
