Reference block design notes
============================

The reference block ``iref`` subtracts the currents of two beta-multiplier
loops so that their supply dependence cancels, and then subtracts a
resistor-derived current to cancel the positive temperature coefficient.
These notes hold the studies behind each part as it is built. Only loop 1
exists so far.

Loop 1
------

Loop 1 makes I1. M1 is a diode-connected sg13_lv_nmos on NG, M2 is K1 = 8
times wider with the rppd resistor R1 in its source, and a 1:1 PMOS mirror
closes the loop. A third PMOS of the mirror array copies I1 to the pin I1,
so the subtractor can take it without a second mirror.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Role
   * - M1
     - sg13_lv_nmos
     - 4 / 2
     - 1
     - diode on NG
   * - M2
     - sg13_lv_nmos
     - 32 / 2
     - 8
     - gate on NG, drain PG, source on R1
   * - R1
     - rppd
     - 0.5 / 10 a unit
     - 6 units
     - about 32 kohm, S2 to VSS
   * - M3, M4, M5
     - sg13_lv_pmos
     - 8 / 2 each
     - 4 each
     - M4 diode on PG, M3 into NG, M5 the copy to I1
   * - MS1
     - sg13_lv_pmos
     - 1 / 10
     - 1
     - detector, 1/40 of the loop current into DET
   * - MS2
     - sg13_lv_nmos
     - 0.3 / 12
     - 1
     - pull-down of DET, 1/80 of M1
   * - MS3
     - sg13_lv_pmos
     - 0.3 / 10
     - 1
     - injector from VDD into NG, gate on DET
   * - MC
     - sg13_lv_nmos
     - 1 / 2
     - 1
     - hold capacitor, gate on DET, channel on VSS

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Note
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate, p+ ring
   * - I1
     - output, current source
     - copy of I1 out of the cell; its drain should sit near V(NG)
   * - NG
     - output, bias
     - gate line of the NMOS pair, for copies of I1 from the NMOS side

Sizing study
~~~~~~~~~~~~

The loop was sized on the kit's models at the five corners of the
specification, each swept over -20, 27 and 100 C and 1.08 to 1.32 V
(``bench/iref/study/loop1.py sizes``, run by ``make study``). The line figure is the
box slope of I1 over the supply, the drift the box drift over -20 to
100 C, both as the specification defines them for IREF. Selected rows at tt
are given below; the script prints all five corners. Every PMOS is split
into four fingers, as the mirror is drawn.

.. list-table::
   :header-rows: 1

   * - M1 W/L
     - K1
     - R1 units
     - PMOS W/L
     - I1, tt, 27 C, 1.2 V (uA)
     - line -20 / 27 / 100 C (%/V)
     - drift (ppm/C)
   * - 4/2
     - 8
     - 4
     - 8/2
     - 5.28
     - 32.1 / 30.5 / 28.2
     - 3742
   * - 4/2
     - 8
     - 7
     - 8/2
     - 2.62
     - 30.6 / 28.9 / 26.5
     - 3602
   * - 4/2
     - 8
     - 7
     - 8/4
     - 2.54
     - 29.8 / 28.6 / 26.9
     - 3566
   * - 4/4
     - 8
     - 7
     - 8/4
     - 3.07
     - 26.0 / 24.7 / 22.9
     - 3861
   * - 4/2
     - 4
     - 4
     - 8/4
     - 3.54
     - 41.2 / 39.1 / 35.9
     - 3658
   * - 2/2
     - 8
     - 7
     - 8/4
     - 3.12
     - 30.4 / 29.1 / 27.1
     - 3765
   * - 4/2
     - 8
     - 6
     - 8/2
     - 3.16
     - 31.1 / 29.4 / 27.0
     - 3632

The last row is built. Its line slope is set by M2 and M3, whose drains see
the whole supply step. The PMOS length hardly matters (8/2 against 8/4
moves the slope by under 1 %/V), while a 4 um NMOS length brings it from
29.4 to 24.7 %/V at the price of a pair twice as long. K1 = 4 raises the
slope to about 40 %/V, which is the lever that loop 2 will use, since its
relative slope must be the larger one. Loop 1 stays at L = 2 um so that the
pair fits beside loop 2 in the floorplan. The devices will be resized for
the mismatch rows in the subtraction study (design review S4, S5), which
may lengthen them.

Over every corner, -20 to 100 C and 1.08 to 1.32 V the schematic gives I1
from 2.19 uA (ss, -20 C, 1.08 V) to 4.84 uA (ff, 100 C, 1.32 V). The
loop's own current range, which stands in for the block's 7.5 to 12.5 uA
on loop 1 alone, is set 20 % beyond these ends, 1.75 to 5.8 uA. The row
``loop1_current`` and the start-up bench use it.

Headroom
~~~~~~~~

The schematic's operating points at both ends of the stack
(``bench/iref/study/loop1.py headroom``, run by ``make study``):

.. list-table::
   :header-rows: 1

   * - Corner
     - NG (V)
     - PG (V)
     - M2 Vds / Vdsat (V)
     - M3 Vds / Vdsat (V)
     - M4 Vsg (V)
   * - ss, -20 C, 1.08 V
     - 0.343
     - 0.577
     - 0.503 / 0.094
     - 0.737 / 0.126
     - 0.503
   * - tt, 27 C, 1.2 V
     - 0.300
     - 0.736
     - 0.639 / 0.111
     - 0.900 / 0.156
     - 0.464
   * - ff, 100 C, 1.32 V
     - 0.259
     - 0.903
     - 0.767 / 0.139
     - 1.061 / 0.202
     - 0.417

M2 and M3 stay saturated with at least 0.4 V to spare at the worst corner
of the stack, ss and -20 C at 1.08 V, where the PMOS diode takes 0.50 V.

Start-up
~~~~~~~~

The detector is referred to VDD (design review R5). MS1, a long PMOS copy
of the loop current at 1/40, charges DET against MS2, a long NMOS copy of
M1's current at 1/80. While the loop is off, DET stays low and the injector
MS3, a PMOS from VDD, puts current into M1's diode. Once the loop runs,
MS1 wins by two to one at every corner, because both copies scale with the
loop current, so DET rises to within about 0.1 V of VDD and MS3 is off.

A detector whose pull-down is an always-on NMOS with its gate on VDD was
not used. At 1/40 of a 2 uA loop the pull-down would have to carry less
than 50 nA with 1.08 to 1.32 V on its gate, which needs a W/L of well under
1/100, a gate hundreds of microns long.

The injector must stay weak against the loop. While it feeds NG, it raises
M1's current and with it MS2's, so a strong injector can hold DET low and
itself on, a second steady state. An operating point with DET forced low
first (``.nodeset``) shows whether that state exists
(``bench/iref/study/loop1.py startup``, run by ``make study``, 90 operating points:
five corners, three temperatures, three supplies, each from a free start
and from DET held low).

.. list-table::
   :header-rows: 1

   * - Injector L (um)
     - Pull-down L (um)
     - States with the injector held on
   * - 4
     - 12
     - ff and fs at -20 C, all supplies, and at 27 C, 1.32 V; tt at -20 C,
       1.32 V
   * - 10
     - 12
     - none
   * - 10
     - 24
     - none
   * - 20
     - 12
     - none

The built loop has a 10 um injector and a 12 um pull-down.

The ratio that holds DET high once the loop runs holds it high in the zero
state as well, because at leakage levels both copies still scale with the
loop's current. The detector therefore only works if DET starts low, and
it must stay low while the supply ramps. Without help it does not: the
injector's gate is coupled to its channel, which sits at VDD, and MS1
passes a share of the current that charges PG through M4, so DET follows
the supply. At ss, -20 C, with a 1 us ramp to 1.08 V, DET reached 1.01 V
at the end of the ramp (a run with two fingers a PMOS, before the mirror
was redrawn), the injector never turned on, and the loop grew
from its own leakage instead, reaching 1 % of its final value 3.7 us after
the ramp. The zero state is not a steady state of this loop (an operating
point started from NG at 0 V and PG and DET at VDD converges to the running
state, because the loop gain exceeds one at low current), but the start-up
must not rely on leakage. MC, an NMOS capacitor from DET to VSS, holds DET
low during the ramp. It must stay small, since DET then charges with only
the difference of MS1 and MS2 once the loop runs, and the injector adds to
the loop current until it is off
(``bench/iref/study/loop1.py hold``, run by ``make study``, schematic,
every corner at -20 and 100 C and at 1.08 and 1.32 V).

.. list-table::
   :header-rows: 1

   * - MC W/L (um)
     - Worst start-up after a 1 us ramp (us)
     - At
   * - none
     - 3.66
     - ss, -20 C, 1.08 V
   * - 1 / 2
     - 2.22
     - ff, -20 C, 1.32 V
   * - 1 / 4
     - 5.55
     - ff, -20 C, 1.32 V
   * - 2 / 4
     - 13.10
     - ff, -20 C, 1.32 V
   * - 4 / 4
     - 17.62
     - fs, -20 C, 1.32 V
   * - none, and no injector
     - 3.85
     - ss, -20 C, 1.08 V

The built loop has MC at 1 / 2. MC's gate leakage pulls DET slightly below
VDD once the loop runs, which the injector's leakage row covers.

The last row shows a limit of the start-up row. With no injector at all,
the loop in the kit's models still grows from its own leakage to within
1 % of its current 3.85 us after a 1 us ramp, inside the limit of 10 us.
On loop 1 alone, the row therefore cannot tell a working start-up from a
missing one. The block's fault that removes loop 2's start-up may meet the
same limit, and must be shown to be caught when it is built.

The diode in series with R_T
----------------------------

The second review's first case (design review S1) was run once on loop 1,
because the temperature stage is not built yet. Loop 1's I1 feeds, through
ideal copies of 2.5 I1, both the planned stage (R_T from VDD, M16's gate at
its lower end) and the withdrawn one with a diode MD in series with R_T,
MD matched to M16 in current density. Both were set to the same drop of
0.64 V at 27 C and the same I_T of about 2 uA (tt, 1.2 V,
``bench/iref/study/stage_diode.spice``, run by ``make study``).

.. list-table::
   :header-rows: 1

   * - Stage
     - I(100 C) / I(-20 C)
   * - I1, the input of both
     - 1.545
   * - I_T with R_T alone
     - 6.27
   * - I_T with MD in series
     - 1.547

With MD, I_T rises exactly as fast as its input, so subtracting it cannot
cancel any drift. The planned stage rises four times faster. The case held
for the withdrawn plan and does not hold for the current one.

Layout
~~~~~~

Loop 1 is drawn from the library's generators only
(``cells/iref/loop1.tcl``) and measures 46.44 x 41.17 um including its two
rings. The PMOS mirror is one row in common centroid, ``AABBCCCCBBAA`` with
three dummies at each end (A is M4, B M3, C M5), in which the three devices
share their centroid and differ in mean stress figure by 0.041 1/um. Two
dummies a side would leave 0.067 1/um, over the library's limit. The
injector and the detector stand above the mirror in the same n+ ring on
VDD. The NMOS pair stands below in a p+ ring on VSS as three columns turned
on their side: M2 as ``DBBBBD`` to the left and right of M1 as ``DAD``,
placed so that the centroid of M2 falls on M1. R1, the pull-down and MC
stand at the bottom of the same ring. The pins VDD, VSS, I1 and NG are on
Metal2 at the left edge, and routing uses Metal1 to Metal3 with two cuts
at every via. The cell is clean in the kit's DRC deck and matches its
schematic in LVS with sizes (``signoff run signoff/iref.toml``), and the
guard ring check finds every device in a ring of the right type.

The cell grew from 25.78 x 35.21 um when the generators took up the
matching rules of the library (Generator library datasheet, section "Row
and mirror drawing"). The mirror's twelve fingers and six dummies of 2 um
length set the width, and the NMOS band leaves about 20 x 25 um empty at
its right. The floorplan is to be redrawn with loop 2 in one block. The
start-up devices match nothing and take end dummies 0.5 um long.

Known weaknesses of the layout: M1 is a single finger, so its source lies
on one side only, and it stands in its own island while M2's fingers stand
in two four-finger islands. The two devices differ in mean stress figure
(0.54 against 0.32 1/um), which no bench can show because the kit's models
take no stress parameters. Resizing M1 and M2 for mismatch belongs to the
loop 2 work.

Characterisation
~~~~~~~~~~~~~~~~

The figures below are on the extracted netlist with wire resistance, from
``signoff run signoff/iref.toml`` (``build/signoff/iref/spec/values.csv``,
rows ``loop1_current``, ``loop1_line`` and ``loop1_drift``, bench
``bench/iref/loop1.spice``). The I1 copy's drain is held at V(NG), where
the loop's own mirror drain sits. Each corner is run at -20, 27 and 100 C
and at 1.08, 1.2 and 1.32 V, not only at its own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - I1 at 27 C, 1.2 V (uA)
     - I1 range (uA)
     - Line at -20 / 27 / 100 C (%/V)
     - Drift at 1.08 / 1.2 / 1.32 V (ppm/C)
   * - tt
     - 3.153
     - 2.53 to 4.18
     - 31.0 / 29.4 / 27.0
     - 3636 / 3592 / 3557
   * - ss
     - 2.748
     - 2.19 to 3.66
     - 34.0 / 32.1 / 29.5
     - 3680 / 3629 / 3590
   * - ff
     - 3.645
     - 2.94 to 4.82
     - 28.4 / 26.9 / 24.8
     - 3614 / 3575 / 3543
   * - sf
     - 3.173
     - 2.54 to 4.22
     - 30.9 / 29.2 / 26.9
     - 3654 / 3610 / 3575
   * - fs
     - 3.129
     - 2.51 to 4.15
     - 31.1 / 29.4 / 27.1
     - 3624 / 3579 / 3544

At 27 C and 1.2 V the extracted loop reads 0.33 to 0.41 % below the
schematic at every corner (``signoff sim signoff/iref.toml loop1
--schematic``), which is the resistance the extraction adds to R1's path:
its contacts and wiring. Its line slope and
drift are the loop's own and are cancelled later, by loop 2 and the
temperature stage. They are printed as stretch rows and gate nothing.

Start-up
~~~~~~~~

The start-up bench (``bench/iref/startup.spice``) holds loop 1 alone until
the block exists. It runs an operating point at the supply first, then
ramps VDD from 0 in 1 us, 10 us, 100 us or 1 ms and holds it for 50 us. The
run is void when I1 at the operating point lies outside the loop's own
range, 1.75 to 5.8 uA, or the end of the transient differs from it by more
than 1 %. The figures below are on the extracted netlist, from
``signoff run signoff/iref.toml`` (rows ``loop1_startup_time`` and
``startup_leak``), at the five corners, -20 and 100 C and 1.08 and 1.32 V.
No run was void, and the loop never stayed at zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - -20 C, 1.08 V (us)
     - -20 C, 1.32 V (us)
     - 100 C, 1.08 V (us)
     - 100 C, 1.32 V (us)
   * - tt
     - 0.37
     - 0.74
     - 0.03
     - 0.04
   * - ss
     - 0.45
     - 0.49
     - 0.03
     - 0.05
   * - ff
     - 0.99
     - 2.58
     - 0.03
     - 0.06
   * - sf
     - 0.35
     - 0.53
     - 0.02
     - 0.04
   * - fs
     - 0.49
     - 1.52
     - 0.03
     - 0.05

These are the 1 us ramps. With ramps of 10 us, 100 us and 1 ms the loop is
within 1 % by the end of the ramp in all 60 runs and reads 0. Every run is
under the block's limit of 10 us. The injector's current once running is
0.37 nA at most (ff, 100 C, 1.32 V), against the project's own limit of
0.1 uA (row ``startup_leak``).
