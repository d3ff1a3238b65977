Review findings of the reference block plan
===========================================

The design review of the reference block plan returned ten findings (R1
to R10) before any design work. A later reading of the plan against the
specification found three more (S1 to S3), and a reader of the changed
plan found four more (S4 to S7). A third review, of the plan for the
compact block, found T1 to T4. Every finding was fixed in the plan and no
limit was eased.
The tables below are our record of each: the case that fails without the
fix, its severity, the fix, and the test or run that covers it in this
repository. Where that test does not exist yet, the row says so. The mirror,
guard ring and resistor string parts of the library are built, and the
compact block is drawn by rows in 59.95 x 59.69 um and signed off in
``signoff/iref.toml`` except for the rows listed in ``signoff/pending``.
Rows of the first two reviews that quote the first built block (153 x
241 um, its five cell layouts and their benches) give the figures of that
block where the compact block has not been measured in the same way.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slope made after the I1 - N I2 subtraction is not cancelled. An
       8/4 output device fed from a 2/4 diode gave 17.6 %/V with its drain
       following VDD, against the 2 %/V line row.
     - high
     - Every mirror after the subtraction is cascoded (the A I_OUT copy,
       the R_T sink, the I_T sink, the output). A cascoded 8/4 output gave
       1.0 %/V.
     - Partly. Every mirror after the subtraction is built cascoded, and the
       line row misses on the extracted block (4.82 %/V), since the copies
       still add about 1.4 %/V each (block notes, section "Why the line slope
       misses"). ``iref:spec:line_sensitivity`` is pending. The cascode row of
       ``aitbias::mirror`` exists and is signed off in the test cells
       ``ncascode_1_1_2_w1`` and ``ncascode_1_1_2_w2``.
   * - R2
     - Drift misses at ss and ff (350 and 390 ppm/C against 300), because
       M16's threshold moves about 35 mV between corners while M I_OUT R_T
       does not.
     - high
     - The first fix, a PMOS diode MD matched to M16 in series with R_T,
       was withdrawn after the second review (S1), because it cancels the
       compensation along with the corner shift. The failing case stands,
       and the temperature study answers it with the paper's stage and the
       two other levers of the plan.
     - Yes at the lock's corners, not at the crossings. The temperature
       stage is built with I_T and a falling correction current, and
       ``iref:spec:drift`` is met on the extracted block (144 ppm/C at ss,
       1.32 V). At the crossings the drift reaches 349 ppm/C at ss with bcs
       resistors and 1902 ppm/C at ff with wcs resistors, where loop 1's
       start-up locks on (T1). ``make crossings`` runs these cases, and
       each miss is a ``miss:crossing/...`` row in ``signoff/pending``.
   * - R3
     - The R_T stack runs out of headroom when hot, leaving its sink
       0.17 V at 1.08 V and 100 C.
     - high
     - The headroom of the R_T stack is checked at ss, -20 C and at ff,
       100 C, both at 1.08 V, and its cascoded sink gets 0.3 V. With MD
       withdrawn, the drop on R_T is bounded by this budget alone (S7).
     - Partly. ``bench/iref/study/compact.py headroom`` prints Vds - Vdsat
       of every device that carries a signal current at 1.08 V, at the five
       corners and both crossings at -20 and 100 C, and on the worst sample
       of the line row, for the built and the candidate schematic. The R_T
       sink (MNM, MNMC) falls below 50 mV at most of these cases on both,
       so the row stays open for the compact block.
   * - R4
     - The start-up figure passes a loop stuck at zero (a steady but wrong
       IREF) and goes negative on a slow ramp.
     - high
     - The start-up bench runs an operating point first and is void when
       that value lies outside the current range or the end of the
       transient differs from it by more than 1 %. The figure is
       max(0, t - t_ramp).
     - Partly. ``bench/iref/startup.spice`` runs on the block, with its
       known-answer cases (one that settles during the ramp and reads 0,
       one that never settles and voids the run) in
       ``tests/test_startup_bench.py``. The row ``startup_time`` is met on
       the extracted block at the lock's corners (0.286 us at most, all 80
       runs valid) and at both crossings (``make crossings``). The fault
       ``loop2_startup_removed`` is built and judged on loop 2's own
       settling (T3), and it is not caught on the extracted block; it is
       listed as pending.
   * - R5
     - A start-up that senses the PMOS gate line leaks 3.2 uA at ff,
       100 C, 1.32 V, against a budget of 0.1 uA.
     - medium
     - The detector is referred to VDD: a weak long PMOS copy of the loop
       current charges a long NMOS pull-down that turns the injector off.
     - Yes. Both loops, the correction loop and the cascode biases of the
       temperature stage start this way, and the project row
       ``startup_leak`` in ``signoff/iref.toml`` holds the largest of the
       four injectors' currents at 0.1 uA at every corner on the extracted
       block.
   * - R6
     - A dummy tied to the rail shorts a shared signal strip in ``DABBAD``
       or in a ``{1 4}`` mirror with its one-finger reference at the row
       end. A dummy left with source and drain apart is an off device that
       the schematic does not list.
     - medium
     - A dummy's gate, source and drain are tied to the net of the strip it
       shares, and a break gets a dummy on each side. ``aitbias::mos_row``
       does this for every pattern.
     - Partly. LVS of every mirror test cell and of the block ``iref`` in
       ``signoff/primitives.toml`` and ``signoff/iref.toml``, and the
       generator tests ``mos_row-source-drain-source``, ``mos_row-break``,
       ``mos_row-dummy-split`` and ``mos_row-dummy-between``.
       The ABBA pair and the degenerated pair come with
       ``aitbias::diffpair``, which is not built yet.
   * - R7
     - A change of N by 1/16 adds only 0.2 to 1.6 %/V at I_REF, because
       the temperature stage passes a change of I_OUT with a gain of 0 to
       0.5, so the N-ratio fault is not caught.
     - medium
     - The N error is sized from the measured gain of the stage (at least
       one eighth of N), and a simulation confirms the faulted block
       exceeds 2 %/V before the fault entry is written.
     - Yes. ``tests/faults/n_ratio_missized.patch`` gives the N mirror's
       reference a fifth finger (N down by a fifth, from 1/2 to 2/5), sized
       from the measured stage gain (0.35 to 0.52 at tt) and confirmed on
       the schematic first (5.6 to 6.9 %/V at tt). The ``[[fault]]`` entry
       in ``signoff/iref.toml`` is caught by ``line_sensitivity`` on the
       extracted block (block notes, section "Checks and figures after
       extraction").
   * - R8
     - Magic writes rppd without EXTBlock (111/0), and ``guard 1`` turns a
       cap_cmim into a cap_rfcmim, so DRC fails on every rppd string and
       the MIM array can fail LVS on device kind.
     - medium
     - A KLayout Python step in the build adds 111/0 over every rppd body.
       Resistors use ``bar 0`` and MIMs ``guard 0``.
     - Yes. ``lib/extblock.py`` with ``tests/test_extblock.py``, and
       LVS of the resistor string test cells ``rstring_20k`` and
       ``rstring_50k`` in ``signoff/primitives.toml`` and of the block in
       ``signoff/iref.toml``. Without the step, the kit's DRC decks report
       nothing on our strings, but Magic reads no rppd back from the GDS,
       so LVS is what catches it. ``aitbias::cap_array`` paints the MIM
       layers itself, with no guard ring and no pblock, and LVS of
       ``cmim_2x2_w10`` and ``cmim_3x4_w7`` in ``signoff/primitives.toml``
       finds cap_cmim units.
   * - R9
     - The resistors need about 430 kohm, 29 x 24 um, where the plan
       allowed 12 x 12 um.
     - medium
     - R_T runs at 8 uA with a drop of about 0.6 V, so it is near
       75 kohm, and the block needs about 175 kohm, about 24 x 12 um.
     - Yes. The block holds 35 units of 0.5 x 9.75 or 0.5 x 12.965 um, a
       resistor footprint of 330 um2, within the compact plan's 36 units of
       0.5 x 10 um, and the drawn block meets its width and height rows
       (59.95 x 59.69 um, ``area.py block``).
   * - R10
     - A 1 kHz ripple run takes about 4 minutes a corner, the whole CI
       budget of the block.
     - medium
     - The ripple row runs at 100 kHz, 1 MHz and 10 MHz, with the chain at
       a fixed 20 MHz and a window of two ripple periods.
     - Yes. ``bench/iref/ripple.spice`` runs at 100 kHz, 1 MHz and 10 MHz
       with the chain at 20 MHz, over a window of whole ripple periods, at
       least two and at least 1 us, with known-answer cases in
       ``tests/test_ripple_bench.py``. Its 15 runs take 386 s on four
       cores, about 100 s of one core a run (block notes, section "Supply
       ripple"). The stretch row ``ripple_sensitivity`` is measured and
       misses at 1 and 10 MHz (``miss:ripple/ripple_sensitivity``).
       ``.ci/run`` prints its wall time and that of each sign-off run.

Second review
-------------

S1 to S3 are also the three cases of the second reading of the plan against
the specification. Each was checked against the plan as it now stands: S1
holds for the withdrawn diode MD and is answered by the plan's stage, and S2
and S3 held until the lock gained the rows named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A diode MD matched to M16 in series with R_T cancels M16's threshold
       and its fall with temperature, so I_T rises no faster than I_OUT and
       nothing is compensated (the loop's own 3750 ppm/C remained).
     - high
     - The paper's stage: R_T from VDD, M16's gate at its lower end, no
       diode in series. The temperature study also tries a falling
       correction current added at I_REF and setting the two loops'
       temperature slopes apart.
     - Partly. The stage is built with a falling correction current beside
       I_T (block notes, section "Temperature stage and output mirror"): 140
       ppm/C worst on the extracted cells, met on the block's schematic.
       ``iref:spec:drift`` is met on the extracted block (144 ppm/C), and
       ``iref:spec:drift_mismatch`` misses (349 ppm/C).
   * - S2
     - Line sensitivity and drift rest on matched cancellation, but no row
       checked them under mismatch. A 10 % error of the N mirror with loop
       2 at 45 %/V leaves 4.5 %/V.
     - high
     - The lock holds ``line_sensitivity_mismatch`` and
       ``drift_mismatch``, 30 fixed-seed samples at tt, mean plus 3 sigma
       within 2 %/V and 300 ppm/C. The N mirror and the loops are sized
       from them.
     - Partly. The N mirror and the loops are built and measured under
       mismatch (stretch rows ``subtract_sigma`` and
       ``subtract_line_mismatch``): the sigma of I_OUT is 8.4 % and the
       mean plus 3 sigma of its line slope 8.1 %/V at -20 C, and the study
       shows that 1 % needs several times the block's area. Both rows are
       listed in ``signoff/pending``.
   * - S3
     - The pin range of 0.4 V to VDD is never tested at either end, so an
       output cascode that leaves saturation at 0.47 V passes every row.
     - medium
     - The lock holds ``output_current_pin_low`` and
       ``output_current_pin_high``, which force the pin to 0.4 V and to VDD
       through the ``compliance`` bench at every corner, supply and
       temperature.
     - Yes at the lock's corners. ``bench/iref/compliance.spice`` runs on
       the extracted block, and both rows are met (10.15 to 11.40 uA at
       0.4 V, 10.23 to 11.51 uA at VDD). The candidate study runs the same
       two cases on the schematic at the crossings too.
   * - S4
     - The paper's stage cancels drift only near one level of I_OUT. A
       shift of I_OUT by 3 % moved the drift from 235 to about 320 ppm/C,
       and a sigma of I_OUT of 6.8 % gives about 930 ppm/C at 3 sigma.
     - high
     - The loops and the N mirror are sized for a sigma of I_OUT near 1 %,
       and the temperature study reports drift and line with I_OUT shifted
       by plus and minus 3 sigma.
     - Partly. The loops and the N mirror are built with a sigma of
       I_OUT of 8.4 %, not 1 %, because 1 % would need about 75 times the
       matched area (subtraction study, section "Mismatch").
       ``iref:spec:drift_mismatch`` is pending.
   * - S5
     - Line sensitivity under mismatch fails at both ends of temperature
       (4.68 %/V at -20 C and 3.58 %/V at 100 C, mean plus 3 sigma).
     - high
     - The line figure is budgeted stage by stage at -20 and 100 C with the
       kit's mismatch models, with loop 2 sized first.
     - Partly. The budget is in the subtraction study, section "Line
       budget". Under mismatch, I_OUT alone gives 3.3 %/V at I_REF at
       -20 C with the review's gain. ``iref:spec:line_sensitivity_mismatch``
       is pending.
   * - S6
     - M16's drain follows VDD, which adds 0.8 to 1.0 %/V at 100 C.
     - medium
     - M16 gets a PMOS cascode with its gate referred to VDD.
     - Built (M16C on VC1). The line row misses for other reasons (the
       copies after the subtraction), and is pending.
   * - S7
     - The R_T stack has no headroom margin for ff or mismatch: the drop
       reaches 0.874 V on a +3 sigma sample at 100 C and 1.08 V.
     - medium
     - The drop at 27 C is set near 0.6 V, or the sink is designed to need
       less than 0.3 V, and the mismatch runs print the sink's drain
       voltage.
     - Partly. The drop at 27 C is 0.57 V, and the sink's cascode takes a
       low-voltage bias, so its drain stands at 0.31 V at ff, 100 C, 1.08 V.
       The headroom study prints Vds - Vdsat of MNM and MNMC on the worst
       sample of the line row as well, and both fall below 50 mV there.

Third review
------------

The third review read the plan for the compact block against the built
block and ran short decks on its schematic. Each finding below was
confirmed on the extracted block at the crossing corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Loop 1's start-up locks itself on at ff with wcs resistors, -20 C,
       1.32 V: the injector carries 1.41 uA and the block has two steady
       states, because loop 1's detector wins by only 2 (1/40 against 1/80).
     - high
     - Every detector wins by at least 4 at the running state, and the
       start-up and injector benches run at both crossings.
     - Yes at the crossings, by ``make crossings`` on the extracted block:
       at ff with wcs the four injectors carry at most 3.2e-4 uA (100 C,
       1.32 V) and every start-up run is valid, 0.094 us at most after the
       ramp, -20 C and 1.32 V included. ``compact.py detectors`` prints
       each detector's win (block notes, section "Start-up detectors"). The crossing
       corners do not join ``signoff/iref.toml`` yet, because the drift
       misses at ff with wcs (T2), so the row at ff with wcs, -20 C,
       1.32 V is judged by ``make crossings`` and not by sign-off.
   * - T2
     - The correction current breaks output current, drift and supply
       current at the crossings: 13.46 to 14.16 uA at ss with bcs and 8.17
       uA at ff with wcs, a ratio of 1.73 against the window's 1.67, drift up
       to 375 ppm/C and 62.0 uA of supply.
     - high
     - The MOS corners get about 10 % of I_REF, centred at 9.68 uA, with the
       levers in order: a smaller weight of I_C with I_OUT's slope lowered,
       a higher overdrive for I_C's Vgs, loops that follow 1 / R.
     - Partly, by ``make crossings`` on the extracted block. With the
       resistors re-centred the output current reads 7.59 to 12.31 uA over
       both crossings (a ratio of 1.622) and the supply 55.07 uA at most.
       The drift misses at ff with wcs (307 and 337 ppm/C at 1.08 and
       1.32 V) while ss with bcs reads 284 ppm/C of the opposite sign, so
       no weight of B I_C and I_T brings both under 300 ppm/C at 1.32 V;
       it is listed (``miss:crossing/drift/ff_wcs``), and the crossing
       corners stay outside the configuration until it is met.
   * - T3
     - No DC bench tells loop 2's start-up from none: started from zero,
       loop 2 reaches its running state with and without its injector.
     - medium
     - Each loop's own settling after a 1 us ramp at ss, -20 C, 1.08 V is a
       row of at most 1 us, read at a net of the top cell, and the fault is
       judged on loop 2's.
     - Partly. ``bench/iref/startup_loops.spice`` with the rows
       ``loop1_settling`` and ``loop2_settling`` reads NG1 and NG2, labelled
       in the top cell, with known-answer cases in
       ``tests/test_startup_loops_bench.py``. Both rows are met on the
       extracted block (0.066 and 0.039 us). The fault
       ``loop2_startup_removed`` is judged on ``loop2_settling`` and is not
       caught there (0.155 us without the injector), while the first built
       block's schematic separated it (2.80 against 0.43 us); it stays
       pending.
   * - T4
     - Weak inversion costs the loops matching at K = 8: 1.17 % a millivolt
       against 1.07 % for the built loop 1, and holding 1.07 % needs K near
       21 and 39 % of the gate budget for loop 1's pair.
     - medium
     - The loops are sized by the measured sigma that a square micron buys,
       M2's area counts in the budget, and a larger K is no lever ahead of
       area.
     - Partly. ``compact.py shares`` prints each device's sigma of IREF
       alone with its area, for the built and the block's schematic, and
       ``compact.py budgets`` counts every device, M2 included. Loop 1
       nearer weak inversion (7 / 1 and 56 / 1) raised the line row under
       mismatch to 5.09 %/V and was not taken. The row misses on the
       extracted block (4.831 %/V) and is recorded as out of reach inside
       the box (block notes, section "Rows out of reach").
   * - D1
     - The pin range reads as holding every row, but the line row holds only
       on the 8 / 1 um PMOS diode load.
     - low
     - The block notes name that load with each line figure.
     - Documents only.
