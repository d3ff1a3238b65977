Review findings of the reference block plan
===========================================

The design review of the reference block plan returned ten findings (R1
to R10) before any design work. A later reading of the plan against the
specification found three more (S1 to S3), and a reader of the changed
plan found four more (S4 to S7). Every finding was fixed in the plan and no
limit was eased.
The tables below are our record of each: the case that fails without the
fix, its severity, the fix, and the test or run that covers it in this
repository. Where that test does not exist yet, the row says so. The mirror,
guard ring and resistor string parts of the library and every part of the
block are built, and the block is laid out, though not yet within its area,
so several rows are still open.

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
     - Not built yet. The drift row is pending (``iref:spec:drift``), and
       the temperature stage and its corner study do not exist.
   * - R3
     - The R_T stack runs out of headroom when hot, leaving its sink
       0.17 V at 1.08 V and 100 C.
     - high
     - The headroom of the R_T stack is checked at ss, -20 C and at ff,
       100 C, both at 1.08 V, and its cascoded sink gets 0.3 V. With MD
       withdrawn, the drop on R_T is bounded by this budget alone (S7).
     - Not built yet. The headroom table and the line row at ff are
       pending.
   * - R4
     - The start-up figure passes a loop stuck at zero (a steady but wrong
       IREF) and goes negative on a slow ramp.
     - high
     - The start-up bench runs an operating point first and is void when
       that value lies outside the current range or the end of the
       transient differs from it by more than 1 %. The figure is
       max(0, t - t_ramp).
     - Partly. ``bench/iref/startup.spice`` runs on the block and
       ``bench/iref/startup_loop1.spice`` on loop 1. Both share the
       known-answer cases (one that settles during the ramp and reads 0,
       one that never settles and voids the run) in
       ``tests/test_startup_bench.py``. The row ``startup_time`` is met on
       the extracted block. The fault ``loop2_startup_removed`` is built
       and not caught, since the block starts as fast without loop 2's
       injector; it is listed as pending.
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
     - Partly. LVS of every mirror test cell and of ``loop1`` in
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
     - Not built yet. The fault ``n_ratio_missized`` is pending.
   * - R8
     - Magic writes rppd without EXTBlock (111/0), and ``guard 1`` turns a
       cap_cmim into a cap_rfcmim, so DRC fails on every rppd string and
       the MIM array can fail LVS on device kind.
     - medium
     - A KLayout Python step in the build adds 111/0 over every rppd body.
       Resistors use ``bar 0`` and MIMs ``guard 0``.
     - Partly. ``lib/extblock.py`` with ``tests/test_extblock.py``, and
       LVS of the resistor string test cells ``rstring_20k`` and
       ``rstring_50k`` in ``signoff/primitives.toml`` and of ``loop1`` in
       ``signoff/iref.toml``. Without the step, the kit's DRC decks report
       nothing on our strings, but Magic reads no rppd back from the GDS,
       so LVS is what catches it. The MIM array is not built yet.
   * - R9
     - The resistors need about 430 kohm, 29 x 24 um, where the plan
       allowed 12 x 12 um.
     - medium
     - R_T runs at 8 uA with a drop of about 0.6 V, so it is near
       75 kohm, and the block needs about 175 kohm, about 24 x 12 um.
     - Not built yet. The width and height rows are pending
       (``iref:spec:width``, ``iref:spec:height``). Loop 1's R1 is six
       units (about 32 kohm).
   * - R10
     - A 1 kHz ripple run takes about 4 minutes a corner, the whole CI
       budget of the block.
     - medium
     - The ripple row runs at 100 kHz, 1 MHz and 10 MHz, with the chain at
       a fixed 20 MHz and a window of two ripple periods.
     - Not built yet. The ripple bench does not exist. ``.ci/run`` prints
       its wall time and that of each sign-off run.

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
       ``iref:spec:drift_mismatch`` misses (313 ppm/C).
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
     - Not built yet. The bench is listed in ``signoff/iref.toml`` and both
       rows are listed in ``signoff/pending``.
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
       The worst mismatch sample's drain voltage is not printed yet.
