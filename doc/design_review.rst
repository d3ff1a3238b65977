Review findings of the reference block plan
===========================================

The plan of the reference block was reviewed before any design work, and
ten findings (R1 to R10) came back. Every finding was fixed in the plan. The
table below is our record of each: the case that fails without the fix, its
severity, the fix, and the test or run that covers it in this repository.
Where that test does not exist yet, the row says so. Only the mirror and
guard ring parts of the library are built so far, so most rows are still
open.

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
     - Not built yet. The line row of ``signoff/iref.toml`` is pending
       (``iref:spec:line_sensitivity``), and the stage-by-stage line budget
       belongs to the subtraction study. The cascode row of
       ``aitbias::mirror`` exists and is signed off in the test cells
       ``ncascode_1_1_2_w1`` and ``ncascode_1_1_2_w2``.
   * - R2
     - Drift misses at ss and ff (350 and 390 ppm/C against 300), because
       M16's threshold moves about 35 mV between corners while M I_OUT R_T
       does not.
     - high
     - A diode-connected PMOS MD, matched to M16, in series with R_T, with
       M16's gate at the lower end of R_T.
     - Not built yet. The drift row is pending (``iref:spec:drift``), and
       the temperature stage and its corner study do not exist.
   * - R3
     - The R_T stack runs out of headroom when hot, leaving its sink
       0.17 V at 1.08 V and 100 C.
     - high
     - With MD in place the drop on R_T is smaller. The headroom of the
       R_T stack is checked at ss, -20 C and at ff, 100 C, both at 1.08 V.
     - Not built yet. The headroom table and the line row at ff are
       pending.
   * - R4
     - The start-up figure passes a loop stuck at zero (a steady but wrong
       IREF) and goes negative on a slow ramp.
     - high
     - The start-up bench runs an operating point first and is void when
       that value lies outside 7.5 to 12.5 uA or the end of the transient
       differs from it by more than 1 %. The figure is max(0, t - t_ramp).
     - Not built yet. The start-up bench, its known-answer cases and the
       fault ``loop2_startup_removed`` do not exist;
       ``iref:spec:startup_time`` is pending.
   * - R5
     - A start-up that senses the PMOS gate line leaks 3.2 uA at ff,
       100 C, 1.32 V, against a budget of 0.1 uA.
     - medium
     - The detector is referred to VDD: a weak long PMOS copy of the loop
       current charges a long NMOS pull-down that turns the injector off.
     - Not built yet. The project row ``startup_leak`` is added with the
       start-up circuit.
   * - R6
     - A dummy tied to the rail shorts a shared signal strip in ``DABBAD``
       or in a ``{1 4}`` mirror with its one-finger reference at the row
       end. A dummy left with source and drain apart is an off device that
       the schematic does not list.
     - medium
     - A dummy's gate, source and drain are tied to the net of the strip it
       shares, or the row ends in a diffusion break. ``aitbias::mos_row``
       does this for every pattern.
     - Partly. LVS of ``nmirror_1_4_w1`` and ``nmirror_1_4_w2`` (reference
       at the row end, its dummy on IN) and of the PMOS mirrors (centred
       reference with a diffusion break) in ``signoff/primitives.toml``, and
       the generator tests ``mos_row-end-reference`` and ``mos_row-break``.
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
     - Not built yet. The resistor string and MIM array generators and
       their test cells do not exist.
   * - R9
     - The resistors need about 430 kohm, 29 x 24 um, where the plan
       allowed 12 x 12 um.
     - medium
     - R_T runs at 8 uA, which brings the block to about 150 kohm, about
       20 x 12 um.
     - Not built yet. The width and height rows are pending
       (``iref:spec:width``, ``iref:spec:height``).
   * - R10
     - A 1 kHz ripple run takes about 4 minutes a corner, the whole CI
       budget of the block.
     - medium
     - The ripple row runs at 100 kHz, 1 MHz and 10 MHz, with the chain at
       a fixed 20 MHz and a window of two ripple periods.
     - Not built yet. The ripple bench does not exist. ``.ci/run`` prints
       its wall time and that of each sign-off run.
