Reference block design notes
============================

The reference block ``iref`` subtracts the currents of two beta-multiplier
loops so that their supply dependence cancels, and then subtracts a
resistor-derived current to cancel the positive temperature coefficient.
These notes hold the studies behind each part as it was built. The first
block was drawn as five cells stacked in a column; the sections up to
"Compact block sizing" describe it, with its sizes now kept in
``bench/iref/study/built/`` for the studies. The block as now drawn, by rows
of one device type and channel length in two rings, is in "Drawn block" at
the end.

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

Layout
~~~~~~

Loop 1 is drawn from the library's generators only
(``cells/iref/loops.tcl``) and measures 46.44 x 41.17 um including its two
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

Loop 1's own start-up bench (``bench/iref/startup_loop1.spice``) holds loop
1 alone. It runs an operating point at the supply first, then
ramps VDD from 0 in 1 us, 10 us, 100 us or 1 ms and holds it for 50 us. The
run is void when I1 at the operating point lies outside the loop's own
range, 1.75 to 5.8 uA, or the end of the transient differs from it by more
than 1 %. The figures below are on the extracted netlist, from
``signoff run signoff/iref.toml`` (row ``loop1_startup_time``), at the five
corners, -20 and 100 C and 1.08 and 1.32 V.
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
0.1 uA. The row ``startup_leak`` now holds every injector of the block (see
"The block").

Loop 2 and the subtraction
--------------------------

Loop 2 makes I2 with a larger relative slope against VDD than loop 1, so
that N I2 carries the same absolute slope as I1 and I_OUT = I1 - N I2 keeps
little of it. The subtractor takes I1 from loop 1's copy M5 into its node
OUT, takes N I2 out of it through an NMOS mirror of ratio 1/2 fed from loop
2's copy, and lets I_OUT flow into the diode MD.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Role
   * - M1 (loop 2)
     - sg13_lv_nmos
     - 8 / 1
     - 2
     - diode on NG
   * - M2 (loop 2)
     - sg13_lv_nmos
     - 24 / 1
     - 6
     - K2 = 3, gate on NG, drain PG, source on R2
   * - R2
     - rppd
     - 0.5 / 13.3 a unit
     - 2 units
     - S2 to VSS
   * - M3, M4, M5 (loop 2)
     - sg13_lv_pmos
     - 8 / 2 each
     - 4 each
     - M4 diode on PG, M3 into NG, M5 the copy to I2
   * - MS1, MS2, MS3, MC (loop 2)
     - as in loop 1
     - 1 / 10, 0.3 / 12, 0.3 / 10, 1 / 2
     - 1 each
     - start-up of the same kind as loop 1's
   * - MA (subtractor)
     - sg13_lv_nmos
     - 8 / 2
     - 4
     - N mirror reference, diode on I2
   * - MB (subtractor)
     - sg13_lv_nmos
     - 4 / 2
     - 2
     - N mirror output, N = 1/2, drain on OUT
   * - MD (subtractor)
     - sg13_lv_nmos
     - 2.6 / 2
     - 2
     - diode that takes I_OUT, source on SOUT

MA, MB and MD run at one current density, so MB's drain at OUT sits within
10 mV of MA's at every corner and temperature, and the ratio holds without
a cascode. M5 of loop 1 has its drain at OUT and M3 at NG, 15 to 25 mV
apart, which a PMOS of 8/2 turns into well under 0.1 % of I1. MD's source
is brought out as SOUT so that a testbench reads I_OUT. It is tied to VSS
in the block.

Loop 2 start-up follows loop 1's. Its detector copies 1/40 of the loop
current and its pull-down 1/320 of M1's, so DET stands higher once the loop
runs than in loop 1. Its start-up has not been simulated on its own, since
the start-up bench holds loop 1 until the block exists.

Sizing study
~~~~~~~~~~~~

Loop 2 was chosen from candidates with both loops' copies held at their
own mirror drains and N set to cancel the slopes at tt, 27 C
(``bench/iref/study/loop2.py sizes``, run by ``make study``, schematic). The
residual is the signed box slope of I_OUT at tt, the worst one over the
five corners and -20, 27 and 100 C. I1 / I_OUT is the factor by which the
subtraction multiplies the relative errors of I1 and N I2.

.. list-table::
   :header-rows: 1

   * - M1 W/L
     - K2
     - R2
     - PMOS W/L
     - N
     - I_OUT (uA)
     - I1 / I_OUT
     - residual at tt, -20 / 27 / 100 C (%/V)
     - worst residual (%/V)
     - I_OUT drift at tt (ppm/C)
   * - 4/2
     - 4
     - 6 x 0.5/10
     - 8/2
     - 1.106
     - 0.69
     - 4.60
     - -1.89 / 0.00 / 3.01
     - 1615.00 (ff, -20 C)
     - 3896
   * - 4/2
     - 3
     - 6 x 0.5/10
     - 8/2
     - 1.171
     - 1.00
     - 3.17
     - -1.94 / 0.00 / 3.04
     - -1483.25 (ff, -20 C)
     - 3908
   * - 4/2
     - 2
     - 6 x 0.5/10
     - 8/2
     - 1.304
     - 1.46
     - 2.17
     - -2.04 / 0.00 / 3.10
     - -465.51 (ff, -20 C)
     - 3897
   * - 4/2
     - 3
     - 3 x 0.5/10
     - 8/4
     - 0.493
     - 1.14
     - 2.77
     - -0.74 / 0.00 / 1.43
     - 1.83 (sf, 100 C)
     - 3818
   * - 4/1
     - 3
     - 3 x 0.5/10
     - 8/4
     - 0.489
     - 1.41
     - 2.24
     - 0.11 / 0.00 / 0.59
     - 0.98 (sf, 100 C)
     - 4070
   * - 2/1
     - 4
     - 3 x 0.5/10
     - 8/4
     - 0.377
     - 1.20
     - 2.64
     - -0.02 / 0.00 / 0.27
     - 0.66 (ss, 100 C)
     - 4015
   * - 8/2
     - 3
     - 3 x 0.5/10
     - 8/4
     - 0.603
     - 1.08
     - 2.93
     - 0.13 / 0.00 / 0.82
     - 1.20 (sf, 100 C)
     - 4058
   * - 8/1
     - 3
     - 1 x 0.5/10
     - 8/2
     - 0.142
     - 1.53
     - 2.07
     - -0.19 / 0.00 / 0.64
     - 1.15 (ss, 100 C)
     - 4071
   * - 8/1
     - 3
     - 2 x 0.5/9.65
     - 8/2
     - 0.333
     - 1.35
     - 2.35
     - -0.40 / 0.00 / 1.10
     - 1.46 (sf, 100 C)
     - 4095
   * - 8/1
     - 3
     - 2 x 0.5/13.3
     - 8/2
     - 0.493
     - 1.26
     - 2.52
     - -0.82 / 0.00 / 1.70
     - 2.10 (sf, 100 C)
     - 4155

The first three candidates lose I_OUT at ff and -20 C, where N I2 grows to
meet I1, so their worst residual has no meaning. A shorter pair in loop 2
raises its relative slope to about 50 %/V, which keeps I1 / I_OUT near 2.3
to 2.5, and K2 = 3 with a 1 um pair tracks loop 1's slope over temperature
to within about 2 %/V. The last row is built: R2 is set so that N = 1/2,
one finger pair against two, with the residual split evenly between -20
and 100 C. Loop 2 with 2 um devices and a 4 um PMOS gives the lowest I_OUT
drift of the candidates (3818 against 4155 ppm/C), 340 ppm/C less work for
the temperature stage, at the price of I1 / I_OUT = 2.77, and is the first
change to try if the temperature stage needs it (design review S1).

Residual slope on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are on the extracted netlists of ``loop1``, ``loop2`` and
``subtractor`` with wire resistance, from
``signoff sim signoff/iref.toml subtract --at temp=-20,27,100`` (bench
``bench/iref/subtract.spice``), at each corner's own supply. Best N is the
ratio of the slopes of I1 and I2, and the residual is the signed box slope
of I_OUT with the built N = 1/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - I1 (uA)
     - I2 (uA)
     - I_OUT (uA)
     - I1 slope (%/V)
     - I2 slope (%/V)
     - Best N
     - Residual (%/V)
   * - tt
     - -20
     - 2.63
     - 3.23
     - 1.01
     - 31.0
     - 53.0
     - 0.477
     - -1.38
   * - tt
     - 27
     - 3.15
     - 3.84
     - 1.23
     - 29.4
     - 50.1
     - 0.481
     - -0.37
   * - tt
     - 100
     - 4.06
     - 4.87
     - 1.62
     - 27.0
     - 45.7
     - 0.493
     - +1.51
   * - ss
     - -20
     - 2.19
     - 2.54
     - 0.91
     - 34.1
     - 59.1
     - 0.479
     - -1.25
   * - ss
     - 27
     - 2.64
     - 3.05
     - 1.10
     - 32.1
     - 55.7
     - 0.483
     - -0.28
   * - ss
     - 100
     - 3.42
     - 3.92
     - 1.44
     - 29.5
     - 50.6
     - 0.494
     - +1.57
   * - ff
     - -20
     - 3.14
     - 4.01
     - 1.15
     - 28.3
     - 47.6
     - 0.477
     - -1.02
   * - ff
     - 27
     - 3.76
     - 4.73
     - 1.40
     - 26.8
     - 45.1
     - 0.482
     - -0.07
   * - ff
     - 100
     - 4.83
     - 5.94
     - 1.86
     - 24.8
     - 41.4
     - 0.495
     - +1.82
   * - sf
     - -20
     - 2.64
     - 3.23
     - 1.03
     - 30.9
     - 52.6
     - 0.481
     - -0.73
   * - sf
     - 27
     - 3.17
     - 3.85
     - 1.25
     - 29.2
     - 49.7
     - 0.485
     - +0.13
   * - sf
     - 100
     - 4.09
     - 4.88
     - 1.65
     - 26.9
     - 45.4
     - 0.496
     - +1.83
   * - fs
     - -20
     - 2.61
     - 3.23
     - 1.00
     - 31.1
     - 53.2
     - 0.474
     - -1.84
   * - fs
     - 27
     - 3.13
     - 3.83
     - 1.22
     - 29.4
     - 50.3
     - 0.478
     - -0.73
   * - fs
     - 100
     - 4.03
     - 4.84
     - 1.60
     - 27.1
     - 45.9
     - 0.491
     - +1.31

The worst nominal residual is 1.84 %/V at fs and -20 C, and 1.83 %/V at sf
and 100 C. Best N moves from about 0.474 at -20 C to 0.496 at 100 C, so no
fixed N cancels both ends, and the built N leaves the residual of either
sign there. At 27 C the extracted cells read up to 0.73 %/V, since R2 was
set on the schematic.

The temperature slopes below are the box slopes of each current from -20 to
100 C at each corner's supply, from the same run (figures
``i1_tc_ppm_per_c``, ``ni2_tc_ppm_per_c`` and ``iout_tc_ppm_per_c``). N I2
rises more slowly than I1, so I_OUT rises faster than either loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - I1 (ppm/C)
     - N I2 (ppm/C)
     - I_OUT (ppm/C)
   * - tt
     - 3812
     - 3581
     - 4174
   * - ss
     - 3913
     - 3809
     - 4057
   * - ff
     - 3758
     - 3446
     - 4283
   * - sf
     - 3833
     - 3614
     - 4172
   * - fs
     - 3798
     - 3562
     - 4170

Mismatch
~~~~~~~~

Thirty samples with fixed seeds at tt on the extracted cells
(``signoff sim signoff/iref.toml subtract --corner tt --samples 30
--at temp=-20,27,100``) give:

.. list-table::
   :header-rows: 1

   * - T (C)
     - Sigma of I1 (%)
     - Sigma of N I2 (%)
     - Sigma of I_OUT (%)
     - Line slope of I_OUT, mean + 3 sigma (%/V)
   * - -20
     - 2.64
     - 5.35
     - 10.35
     - 8.09
   * - 27
     - 2.21
     - 4.38
     - 8.40
     - 5.22
   * - 100
     - 1.75
     - 3.30
     - 6.26
     - 5.06

The same figures are printed in CI by the stretch rows ``subtract_sigma``
and ``subtract_line_mismatch``. Each device's share comes from samples in
which only that device draws its mismatch and every other instance has
``mm_ok=0`` (``bench/iref/study/loop2.py shares``, schematic, 27 C):

.. list-table::
   :header-rows: 1

   * - devices with mismatch
     - sigma of I1 (%)
     - sigma of I2 (%)
     - sigma of I_OUT (%)
   * - loop 1, M1
     - 1.30
     - 0.00
     - 3.16
   * - loop 1, M2
     - 0.58
     - 0.00
     - 1.41
   * - loop 1, M3 and M4
     - 1.13
     - 0.00
     - 2.77
   * - loop 1, M5 (the I1 copy)
     - 0.77
     - 0.00
     - 1.89
   * - loop 1, R1
     - 0.46
     - 0.00
     - 1.12
   * - loop 2, M1
     - 0.01
     - 2.58
     - 3.68
   * - loop 2, M2
     - 0.00
     - 1.54
     - 2.22
   * - loop 2, M3 and M4
     - 0.00
     - 1.12
     - 1.60
   * - loop 2, M5 (the I2 copy)
     - 0.00
     - 0.72
     - 1.04
   * - loop 2, R2
     - 0.00
     - 0.41
     - 0.59
   * - N mirror
     - 0.01
     - 0.00
     - 3.70
   * - every device
     - 2.32
     - 2.95
     - 8.58

The shares add in quadrature to the sigma of every device together. No
single device dominates: the N mirror, loop 2's M1, loop 1's M1 and loop 1's
PMOS pair each give about 3 %. Doubling W and L of every matched device,
four times the gate area, halves the sigma
(``bench/iref/study/loop2.py scale``):

.. list-table::
   :header-rows: 1

   * - W and L of every matched device
     - I_OUT (uA)
     - sigma of I1 (%)
     - sigma of I2 (%)
     - sigma of I_OUT (%)
   * - x 1
     - 1.22
     - 2.32
     - 2.95
     - 8.58
   * - x 2
     - 1.22
     - 1.24
     - 1.63
     - 4.51

A sigma of I_OUT near 1 % would therefore need about 75 times the matched
gate area, about 17 000 um2 against the 230 um2 of loop 1, loop 2 and the N
mirror now, several times the block's 3600 um2. The levers before area are
spent: I1 / I_OUT is 2.5, and a smaller factor needs loop 2's relative slope
well above 50 %/V, which the candidates with a 1 um pair did not reach
without losing the cancellation over temperature. The mismatch rows
``line_sensitivity_mismatch`` and ``drift_mismatch`` cannot be met with this
topology within the block's area. They stay listed in ``signoff/pending``
until the block is measured, where the attempts are to be recorded.

Line budget
~~~~~~~~~~~

The temperature stage passes a relative change of I_OUT to I_REF with a
gain g that the temperature study sets. The review measured g = +0.41 at
-20 C, +0.17 at 27 C and -0.20 at 100 C for the paper's stage (design
review S5), and the budget uses those until the stage exists. The
specification allows 2 %/V at I_REF.

.. list-table::
   :header-rows: 1

   * - Case
     - I_OUT slope (%/V)
     - Through the stage (%/V)
     - Left for the five stages after (%/V)
     - Each stage (%/V)
   * - nominal, -20 C
     - 1.84
     - 0.75
     - 1.25
     - 0.25
   * - nominal, 100 C
     - 1.83
     - 0.37
     - 1.63
     - 0.33
   * - mismatch, -20 C
     - 8.09
     - 3.32
     - none
     - none
   * - mismatch, 100 C
     - 5.06
     - 1.01
     - 0.99
     - 0.20

The five stages are the A I_OUT copy, the sink under R_T, M16 with its
cascode, the I_T sink and the output mirror, each cascoded (design review
R1, S6). Under mismatch at -20 C the subtraction alone already exceeds the
limit through the stage, unless the magnitude of the temperature stage's g is under 0.25
there.

N error
~~~~~~~

A relative change of N moves I_OUT by -N I2 / I_OUT times as much: -1.60
at -20 C, -1.56 at 27 C and -1.50 at 100 C at tt (from the extracted
figures above). It moves I_OUT's slope by N I2 s2 / I_OUT, 0.85, 0.78 and
0.69 %/V for each percent of N, so an error of one eighth of N adds about
10.6, 9.8 and 8.6 %/V at I_OUT. With the review's gains that is 4.3, 1.7 and
1.7 %/V at I_REF, on top of the nominal residual. The fault
``n_ratio_missized`` is sized from these with the measured gains of the
temperature stage (design review R7).

Layout and area
~~~~~~~~~~~~~~~

``loop2`` is drawn by the same generator procedure as ``loop1``
(``cells/iref/loops.tcl``) and measures 48.86 x 32.19 um. ``subtractor``
(``cells/iref/subtractor.tcl``) holds the N mirror as one row
``DDDAABBAADDD`` in common centroid and MD above it, in a p+ ring 2.145 um
from the Activ on all sides, and measures 34.79 x 10.97 um. Both are clean
in the kit's DRC deck, match their schematics in LVS with sizes
(``signoff run signoff/iref.toml``), and have every device in a ring of the
right type (``make check-rings``).

.. list-table::
   :header-rows: 1

   * - Part
     - Matched gate area (um2)
     - Cell area now (um2)
   * - loop 1
     - 120
     - 1912
   * - loop 2
     - 80
     - 1573
   * - subtractor
     - 29
     - 382
   * - sum
     - 229
     - 3867

The three cells as drawn already take more than the block's 3600 um2,
before the temperature stage, R_T and the output mirror. Most of it is
empty: each loop's PMOS mirror is one row 45 um long (twelve fingers and
six dummies of 2 um), and each NMOS band leaves about a fifth of its ring
empty. The block therefore needs the loops redrawn as the plan's floorplan
has them, side by side with one VSS ring and one n+ ring across the top,
and the PMOS rows folded. The rows ``width`` and ``height`` stay listed,
and the area floor of the whole block (under The block) shows that such a
redraw alone does not reach the box.

Temperature stage and output mirror
-----------------------------------

I_OUT rises by about 4200 ppm/C. The stage forms I_REF = A I_OUT - I_T +
B I_C at REF, the reference of the output mirror, which gives 4 I_REF into
the pin. I_C is a falling correction current, the Vgs of an NMOS across an
rppd string, and carries most of the compensation. I_T comes from M16, a
PMOS with its gate at the lower end of R_T, which a cascoded copy of 6 I_OUT
pulls down from VDD, so M16's Vsg is 6 I_OUT R_T. No diode sits in series
with R_T. Every copy after the subtraction is cascoded: the A I_OUT path (an
NMOS copy of I_OUT into a PMOS diode and a PMOS copy into REF), the sink
under R_T, M16, the I_T sink, the correction current's copy and the output
mirror.

Attempts
~~~~~~~~

The levers were tried in the order of the plan, each on the loops and
subtractor as built, with exact copies and held drains standing for the
cascoded mirrors, real R_T, M16 and correction loop, and the weights fitted
for the least drift at tt, 1.2 V with I_REF at 2.5 uA
(``bench/iref/study/stage.py attempts``, run by ``make study``, schematic).
Drift is over the five corners and 1.08, 1.2 and 1.32 V. I_OUT shifted by 3
sigma is 25 % either way, with the sigma of 8.4 % of the subtraction study.
Gain is the relative change of I_REF for one of I_OUT. The supply current
counts the loops, the subtractor, R_T, M16, the correction loop and A I_OUT,
but not the bias branches.

.. list-table::
   :header-rows: 1

   * - Attempt
     - A / M16 scale / B
     - I_T / A I_OUT
     - worst drift (ppm/C)
     - drift at I_OUT -/+ 3 sigma (ppm/C)
     - line at I_OUT -/+ 3 sigma (%/V)
     - drift, mean + 3 sigma (ppm/C)
     - line at -20 C, mean + 3 sigma (%/V)
     - worst line, tt (%/V)
     - V(T) at 1.08 V, ss -20 C / ff 100 C (V)
     - gain at -20 / 27 / 100 C
     - line the stage adds, worst (%/V)
     - supply current, tt (uA)
     - resistor area (um2)
   * - 1, stage alone
     - 2.49 / 2.00 / 0.00
     - 0.18
     - 852 (ss, 1.32 V)
     - 1903 / 1064
     - 1.35 / 0.16
     - 1903
     - 8.64
     - 0.84
     - 0.63 / 0.31
     - +0.59 / +0.18 / -0.21
     - 0.01
     - 32.0
     - 107
   * - 2, with correction current
     - 1.08 / 0.24 / 0.34
     - 0.05
     - 140 (fs, 1.08 V)
     - 244 / 263
     - 1.55 / 1.49
     - 261
     - 2.82
     - 1.47
     - 0.63 / 0.31
     - +0.39 / +0.40 / +0.49
     - 0.77
     - 41.3
     - 213
   * - 3, loop slopes apart
     - 2.59 / 2.32 / 0.00
     - 0.15
     - 1050 (ss, 1.32 V)
     - 1993 / 1588
     - 0.73 / 0.72
     - 2177
     - 5.42
     - 0.51
     - 0.66 / 0.39
     - +0.67 / +0.28 / -0.31
     - 0.00
     - 32.1
     - 107

- The paper's stage alone, with the largest drop on R_T that leaves the sink
  0.3 V at 1.08 V, ff, 100 C (0.57 V at 27 C), reaches 852 ppm/C at ss,
  1.32 V. M16's threshold moves with the corner while the drop does not, and
  I_OUT moves by 15 % between corners (design review R2).
- The correction current (``correction_cell`` in the study) brings the worst
  drift to 140 ppm/C. It is far less tied to the level of I_OUT: 244 and 263
  ppm/C with I_OUT shifted by 3 sigma, and 261 ppm/C at mean plus 3 sigma of
  30 samples. I_T keeps 5 %, the least the fit was allowed.
- Setting the loops' temperature slopes apart, with the study's loop 2 of the
  lowest I_OUT drift, does not help the stage alone (1050 ppm/C).

Attempt 2 was built. Its correction loop needs a start-up that turns off:
a first version with a weak PMOS always on into Y gave the loop a line slope
of 8 %/V, and a detector like the loops' (MS1, MS2, MS3, MC) takes it to
1.5 %/V. At ff, the first detector held DET low above 1.26 V, a second
steady state with the injector on, so MS1 was doubled and MS2 and MS3 made
twice as long.

Built stage
~~~~~~~~~~~

``cells/iref/temperature_stage.spice``, with the bias for the cascodes:

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Sizes (um)
   * - cascode biases
     - MB1 and MPC (VC1, one low-density Vsg below VDD); MPN, MPNC, MNC1,
       MNC2 (VN2, two Vgs); MPL, MPLC, MNL (VCNL, one low-density Vgs)
     - NMOS copies 2.6 / 2, PMOS 4 / 2 with 4 / 4 cascodes, MPC 0.5 / 8,
       MNL 0.5 / 4
   * - A I_OUT
     - MN1 with MN1C into MP0; MPA with MPAC into REF
     - 2.6 / 2 (A = 1), 4 / 2, cascodes 4 um long
   * - R_T and its sink
     - MNM with MNMC; 14 rppd units
     - 15.6 / 2 (6 I_OUT), 0.5 / 10 a unit
   * - I_T
     - M16 with M16C into MT and MTC; MI with MIC from REF
     - M16 0.3 / 10, MT and MI 2 / 2
   * - I_C
     - MA, MB, R_C of 13 units, P1, P2, P3 with P3C into REF
     - MA and MB 8 / 2, PMOS 32 / 4, P3 12 / 4 (B = 3/8)
   * - start-up of I_C
     - MS1, MS2, MS3, MC
     - 2 / 10, 0.3 / 24, 0.3 / 20, 1 / 2
   * - start-up of the cascode biases
     - MSB1, MSB2, MSB3, MCB
     - 1 / 10, 0.3 / 24, 0.3 / 20, 1 / 2

``cells/iref/output_mirror.spice`` is a 1:4 NMOS mirror of 5.2 / 4 fingers,
cascoded on VCNL, drawn by ``aitbias::mirror`` in common centroid. VCNL is a
low-density Vgs, so the pin works down to 0.4 V. The pin range holds the
output-current rows. The line-sensitivity row holds only with the pin on an
sg13_lv_pmos diode of 8 / 1 um from VDD, so that the pin follows VDD. With
the pin held at a fixed voltage, tied to VDD, or on a much wider PMOS diode
(32 / 1 um), the line sensitivity misses 2 %/V.

The figures below are on the extracted netlists of the five cells wired as
the block's schematic, with the pin on that diode, from
``signoff sim signoff/iref.toml stage --at temp=-20,27,100`` (bench
``bench/iref/stage.spice``; CI prints only the row ``stage_gain`` now, see
"Run time").

.. list-table::
   :header-rows: 1

   * - Corner
     - Line at -20 / 27 / 100 C (%/V)
     - Drift at 1.08 / 1.2 / 1.32 V (ppm/C)
     - Gain at -20 / 27 / 100 C
   * - tt
     - 2.81 / 2.98 / 4.44
     - 64 / 72 / 76
     - 0.36 / 0.37 / 0.40
   * - ss
     - 3.15 / 3.30 / 4.79
     - 122 / 135 / 140
     - 0.34 / 0.37 / 0.38
   * - ff
     - 2.70 / 2.86 / 3.91
     - 76 / 66 / 57
     - 0.36 / 0.38 / 0.42
   * - sf
     - 3.04 / 3.12 / 4.10
     - 53 / 45 / 46
     - 0.33 / 0.34 / 0.37
   * - fs
     - 2.65 / 2.93 / 4.82
     - 91 / 108 / 115
     - 0.38 / 0.40 / 0.43

The pin current lies between 10.13 and 11.41 uA. The worst drift is 140
ppm/C at ss, 1.32 V, within the specification's 300 ppm/C. The line slope is
2.65 to 4.82 %/V, the worst at fs, 100 C, against 2 %/V. Under mismatch, 30
samples at tt gave mean plus 3 sigma of 6.07 %/V for the line slope (at
100 C) and 271 ppm/C for the drift, in two stretch rows since withdrawn (see
"Run time"). On the schematic of the block the
output current, supply current, drift and both pin-range rows are met
(``signoff run signoff/iref.toml``, the ``ROW/schematic`` items); the supply
current reaches 59.5 uA at ff, 100 C, 1.32 V, against 60.

Why the line slope misses
~~~~~~~~~~~~~~~~~~~~~~~~~

Each path's own slope at tt, 27 C on the schematic, from a run with a sense
source in each path (not committed): I_OUT -0.41 %/V, A I_OUT +2.2 %/V,
B I_C +1.3 %/V, and the output mirror adds 1.4 %/V between REF and the pin.
The A I_OUT path gains about 1.4 %/V in the NMOS copy, whose cascode holds
its drain to 5 mV while the PMOS diode above moves with VDD, and 1.2 %/V in
the fold to the PMOS copy. Longer cascodes (4 um) and longer output devices
(4 um) were tried and took off about 0.5 %/V in all. The attempts that
followed on the block are in "Line attempts". The rows
``line_sensitivity`` and ``line_sensitivity_mismatch`` stay listed.

Line attempts
~~~~~~~~~~~~~

``bench/iref/study/line.py`` (run by ``make study``, on the block's
schematic) splits the slope into its paths with sense sources and tries
four changes to copies of the netlists. At fs, 100 C the built stage's VC1
sits at 65 mV with 1.08 V, MB1 is in triode, and VC1 follows only 43 % of a
supply step, so the PMOS fold (MPA, MPAC) adds 2.5 %/V and the P3 copy
1.3 %/V. The output mirror adds 1.2 %/V, with MCA in triode.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst line (%/V)
     - IREF (uA)
     - Worst supply (uA)
     - Worst drift (ppm/C)
     - Devices added
   * - built
     - 4.81 (fs, 100 C)
     - 10.17 to 11.46
     - 59.55
     - 144
     - none
   * - 1, cascoded diodes MP0C and P1C, VC1 bias on half the current
     - 2.70 (ss, 100 C)
     - 10.29 to 11.48
     - 58.70
     - 77
     - 2
   * - 2, 1 with NMOS cascodes 8 um long
     - 2.35 (ss, 100 C)
     - 10.32 to 11.64
     - 58.74
     - 125
     - 2
   * - 3, 1 with a regulated output cascode (MRO, MPO), MCA withdrawn
     - 1.38 (ss, 100 C)
     - 9.88 to 11.40
     - 58.82
     - 290
     - 3
   * - 4, 3 with MI and MIC at half width
     - 1.73 (ss, 100 C)
     - 10.04 to 11.54
     - 58.82
     - 159
     - 3

Attempt 3 removes the output mirror's share, but the built mirror's ratio
rose 3 to 5 % from 27 to 100 C as MCA left saturation, and the drift trim
had relied on it; attempt 4 trims I_T back. Attempt 4 meets the line row on
the schematic with 0.27 %/V to spare, but at 1.08 V and fs, 100 C, MP0C,
P1C and M16 leave saturation (by 23, 122 and 72 mV), where the built stage
has MB1, MPNC, MPLC and MCA out of saturation instead. It is not built: the
single-diode VC1 bias leaves too little room for both corners, and a bias
that tracks both is the next step. Extraction, mismatch, start-up and the
stability of the regulation loop were not run on any attempt.

Headroom, gain and N error
~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower end of R_T stands at 0.63 V at ss, -20 C and 0.31 V at ff, 100 C
with 1.08 V, which leaves the sink's low-voltage cascode enough (study,
attempt 2). The drain voltage of that sink on the worst mismatch sample has
not been printed. The stage passes a relative change of I_OUT to the pin
with a gain of 0.33 to 0.45 over all corners and temperatures. With the
subtraction's 0.78 %/V of I_OUT slope for each percent of N, an N error of
one eighth moves the line slope at the pin by about 3.5 to 4.5 %/V, twice
the limit, so the fault ``n_ratio_missized`` can use a mirror of ratio
``{3 2}`` for N = 2/3, a third more, once it is confirmed by simulation.

Layout
~~~~~~

``temperature_stage`` (``cells/iref/stage.tcl``) stands its NMOS rows and
both resistor strings in a column of p+ rings and its PMOS rows in an n+
ring above, with every net joined on Metal3 right of both columns. A p+
ring closes before its rows grow taller than 34 um, so every N+ point lies
within LU.b of a ring's arm: in one ring 71 um tall, the middle of the
widest rows stood 31.5 um from the nearest tie, which the kit's deck
passes, since a tie reaches that N+ area at its ends, and the own LU.b
measurement does not. In two rings the largest distance is 15.7 um. The
PMOS rows stand with the narrow ones in the middle, so the wide ones keep
within LU.a of the n+ ring's top or bottom arm. The cell measures 147.1 x
129.5 um, far beyond the block's budget, because each ring takes the width
of its widest row and the Metal3 joins take about 25 um.
``output_mirror`` measures 96.3 x 19.3 um. Both are clean in the kit's DRC
deck and match their schematics in LVS with sizes
(``signoff run signoff/iref.toml``), and every device is in a ring of the
right type (``make check-rings``). The layouts prove the netlists. The block
needs them redrawn compactly.

The block
---------

``cells/iref/iref.spice`` is the hand-written top: it includes the five
cells' netlists and wires them, with the subtractor's SOUT on VSS.
``cells/iref/block.tcl`` stacks the five cells in one column, output mirror
at the bottom and loop 1 at the top, 2 um apart, and joins every port on a
Metal3 trunk in a channel at their left: VDD, VSS, OUT, I2, REF, VCNL and
IREF, each pin reaching its trunk on Metal2. The block's ports VDD, VSS and
IREF are labelled on Metal2 at the left edge. Routing uses Metal1 to Metal3.
The block is clean in the kit's DRC deck, matches its schematic in LVS with
sizes, and has every one of its 303 devices in a ring of the right type.

It measures 153.3 x 240.9 um against 60 x 60 um. The cells were drawn to
prove their netlists, one row a device group and one ring a band, and the
block places them as they are. The rows ``width`` and ``height`` are not
met. Fitting 60 x 60 um needs the loops side by side in shared rings, the
PMOS rows folded, and the temperature stage packed rather than stacked a
row a line. The area study below shows that packing alone does not get
there.

Every binding row after extraction of the whole block, from
``signoff run signoff/iref.toml`` (``build/signoff/iref/spec/values.csv``):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Met
   * - output_current
     - 7.5 to 12.5 uA
     - 10.17 / 11.46 uA
     - fs, -20 C, 1.08 V / sf, 27 C, 1.32 V
     - yes
   * - supply_current
     - 60 uA
     - 59.55 uA
     - ff, 100 C, 1.32 V
     - yes
   * - line_sensitivity, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 2 %/V
     - 4.82 %/V
     - fs, 100 C
     - no
   * - drift
     - 300 ppm/C
     - 144 ppm/C
     - ss, 1.32 V
     - yes
   * - output_current_pin_low
     - 7.5 to 12.5 uA
     - 10.15 / 11.40 uA
     - fs, -20 C, 1.08 V / sf, 27 C, 1.32 V
     - yes
   * - output_current_pin_high
     - 7.5 to 12.5 uA
     - 10.23 / 11.51 uA
     - fs, -20 C, 1.08 V / sf, 27 C, 1.32 V
     - yes
   * - line_sensitivity_mismatch, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 2 %/V
     - 5.84 %/V
     - tt, 100 C, mean + 3 sigma
     - no
   * - drift_mismatch
     - 300 ppm/C
     - 349 ppm/C
     - tt, 1.32 V, mean + 3 sigma
     - no
   * - width, height
     - 60 um
     - 153.3, 240.9 um
     - the block's box
     - no
   * - startup_time
     - 10 us
     - 2.25 us
     - ff, -20 C, 1.32 V, 1 us ramp
     - yes
   * - startup_leak (own)
     - 0.1 uA
     - 0.37 nA
     - ff, 100 C, 1.32 V
     - yes

The stretch row ``mismatch_spread`` reads a sigma over mean of 0.0399, against
0.0333. The supply current leaves 0.45 uA of margin at ff, 100 C, 1.32 V.
The mismatch rows move with the devices that the block holds, because the
30 samples draw in device order: the start-up devices added to the
temperature stage and its second p+ ring moved ``drift_mismatch`` from 313
to 349 ppm/C and ``line_sensitivity_mismatch`` from 5.96 to 5.84 %/V. A sigma taken from 30
samples has a standard error of about 13 % of itself.

Area floor
~~~~~~~~~~

``bench/iref/study/area.py`` (in ``make study``) measures each built
layout: its box, the Activ that a gate crosses (the device diffusion,
dummies included), the gate area, and the SalBlock over the rppd strings
(the resistor footprint, dummies included). The fill is diffusion plus
resistor footprint over the box. The last column is the gate area of the
schematic, without dummies. Figures in um2, from ``area.py`` on the
layouts that ``.ci/run`` built at ``2315352`` (the layouts are unchanged
since):

.. list-table::
   :header-rows: 1

   * - Cell
     - Box (um)
     - Box
     - Diffusion
     - Gate
     - Resistor
     - Fill
     - Schematic gate
   * - loop1
     - 46.4 x 41.2
     - 1912
     - 258
     - 213
     - 72
     - 0.172
     - 139
   * - loop2
     - 48.9 x 32.2
     - 1573
     - 192
     - 149
     - 48
     - 0.153
     - 99
   * - subtractor
     - 34.8 x 11.0
     - 382
     - 77
     - 64
     - 0
     - 0.201
     - 29
   * - temperature_stage
     - 147.1 x 129.5
     - 19040
     - 1027
     - 914
     - 282
     - 0.069
     - 683
   * - output_mirror
     - 96.3 x 19.3
     - 1855
     - 784
     - 707
     - 0
     - 0.422
     - 416
   * - iref
     - 153.3 x 240.9
     - 36921
     - 2337
     - 2047
     - 401
     - 0.074
     - 1366

By hand, the output mirror's schematic gate is 2 x (10.4 + 41.6) x 4 =
416 um2, as printed, and ``tests/test_area_study.py`` checks the layout
figures on a drawn case against hand values.

The block's devices as drawn take 2739 um2, 76 % of the 3600 um2 box,
before any well, ring, tie, spacing or route. The densest cell, the output
mirror, fills 0.422 of its box with two rows in one ring. The block at that
fill would be 80.5 um square. A hard floor that no layout can go under is
the schematic's gates and resistor bodies alone, 1366 + 178 um2, 43 % of
the box. It leaves out every source and drain, the dummies that matching
needs, the 3 um of NWell beyond each PMOS gate and the 2 um ring
clearance that the library draws by default, and the ties that LU.b asks
for every 20 um.

The rows ``width`` and ``height`` are therefore out of reach for the
devices that the other rows need, and more so for the mismatch rows,
which ask for about 75 times the matched gate area (see Mismatch). Of the
block's schematic gate, 416 um2 is the output mirror and 683 um2 the
temperature stage. A design that meets the box must first cut those
devices, which sets the line slope and drift that the stage and mirror
reach. No compact redraw was attempted, and no row was changed.

Run time
~~~~~~~~

The full ``signoff run signoff/iref.toml`` with the block took 1010 s on
this machine's 8 cores, shared with other work:

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - lock, DRC, LVS, extraction of six cells
     - 14
   * - benches of every row
     - 730
   * - faults (``loop2_startup_removed`` reruns the 80 start-up runs)
     - 278

Counted run by run, the benches took 96 minutes of one core, 58 of them in
the chain bench ``stage``, whose rows repeated on five separately extracted
cells what the block's own rows measure on the extracted block. Every run of
that bench sweeps supply and temperature, so each of its rows costs the
whole sweep. Its two stretch rows under mismatch were withdrawn first, which
left 71 minutes of one core in a second run, 30 of them still in ``stage``.
Its rows ``stage_current``, ``stage_line`` and ``stage_drift`` were then
withdrawn too, since ``output_current``, ``line_sensitivity`` and ``drift``
hold the same limits or figures on the whole extracted block, and only the
stretch row ``stage_gain``, which no block row gives, stays. That leaves
about 47 minutes of one core, 21 of them in the start-up bench, and the
fault ``loop2_startup_removed`` adds about 20 more. ``.ci/run`` on a clean
clone, held to two cores as the plan assumes, took 53 minutes with the
chained-cell rows still in, and 39.5 minutes (2370 s) without them, 37.6
minutes of it in this configuration (benches 1297 s, faults 958 s) against
the plan's 25. The whole run stays within the 60-minute limit, with less
room than the plan's 40 minutes.

Start-up of the block
~~~~~~~~~~~~~~~~~~~~~

The block's start-up bench (``bench/iref/startup.spice``) is loop 1's bench
moved to the pin: the load of ``op``, an sg13_lv_pmos diode of 8 / 1 um
from VDD, hangs on IREF, the run is
void when IREF at the operating point lies outside 7.5 to 12.5 uA or the end
of the transient differs from it by more than 1 %, and the figure is the
time after the end of the ramp. Its known-answer tests run loop 1's
stand-ins behind a wrapper that draws their current from the pin.

The first run on the block missed by a wide margin: 44 us at ss, -20 C,
1.08 V on the schematic. Both loops and the correction loop were running
within 2 us, but the temperature stage's cascode biases were not. PB, the
gate of the A I_OUT mirror, feeds VN2 through MPN, and VN2 biases the
cascode MN1C that draws PB down, so the bias loop has a resting state of
its own and left it on leakage alone, slowest in the cold. Two fixes were
tried on the schematic:

- A PMOS diode (0.3 / 20) from VDD into VN2 started every run within 2.2 us
  but stayed on, with 0.21 uA at ff, 100 C, 1.32 V. VN2 then follows the
  supply, and the line slope rose from 4.81 to 5.96 %/V at fs, 100 C.
- A detector of the same kind as the loops' (MSB1 copies 1/20 of the PB
  current into DETB against the pull-down MSB2, 1/104 of the VN1 diode's
  current, the injector MSB3
  feeds VN2 while DETB is low, and MCB holds DETB low during the ramp)
  starts every run within 2.2 us and leaves the line slope at 4.81 %/V.
  This one was built. The diode had reached the layout first, and the
  extracted block gave 5.97 %/V with it.

On the extracted block the worst start-up is 2.25 us at ff, -20 C, 1.32 V
with a 1 us ramp, against 10 us (80 runs, ``signoff run signoff/iref.toml``,
row ``startup_time``). At the default solver tolerance
a few runs at -20 C with ramps of 100 us and 1 ms stopped with a time step
of 1e-18 s at loop 1's PG, so the bench integrates with Gear at a relative
tolerance of 1e-4. On the schematic, one run (tt, -20 C, 1.32 V, 1 ms ramp)
still stops that way. The rows are judged on the extracted block, where
every run completes.

The row ``startup_leak`` (``bench/iref/startup_leak.spice``) now measures
all four injectors of the block at the operating point with replicas, the
MS3 of each loop, MS3 of the correction loop and MSB3, and prints the
largest. The largest is 0.37 nA, at ff, 100 C, 1.32 V, against the
project's 0.1 uA.

The fault ``loop2_startup_removed`` (``tests/faults/loop2_startup_removed.patch``)
disconnects loop 2's injector from NG in the layout and the schematic. It
is not caught: the extracted block still starts within 2.245 us at worst,
against 2.247 us with it. In weak inversion the drop on R2 is small against
the thermal voltage, so the pair's width ratio of 3 gives loop 2 a gain of about 3
around its zero-current state, and the ramp's coupling and the devices'
leakage in the kit's models lift it out. The start-up stays, since whether
that state holds in silicon turns on leakage that no bench here can bound.
The fault stays listed as pending.

The guard ring check names a net by the labels of the top cell only, since
a cell's port name is an alias there: the block ties the subtractor's SOUT
to VSS, and its rings carry both names once flattened. The fault
``guard_ring_deleted`` also runs on a copy of the block with the
subtractor's ring deleted.

Loop settling
^^^^^^^^^^^^^

The block's settling does not show whether each loop's own start-up acts,
because a loop without its injector also leaves zero in the kit's models
(design review T3). The rows ``loop1_settling`` and ``loop2_settling``
therefore time each loop's current after a 1 us ramp at ss, -20 C, 1.08 V,
where a loop's leakage is least, against 1 us. They hold at that point only.
At ff and fs in the cold loop 1 takes longer with its injector working, up
to 3.18 us at ff, -20 C, 1.32 V (``signoff sim signoff/iref.toml
startup_loops --corner ff --at ramp=1u --at vdd=1.32 --at temp=-20``), and
``startup_time`` holds the block at every corner.

The bench ``bench/iref/startup_loops.spice`` ramps VDD as the block's
start-up bench does and reads each loop at its NG. NG1 and NG2 are labelled
in the top cell on Metal2 within each loop's NG strap, so the drawn metal is
unchanged and a bench finds both nets on the extracted block under a layout
fault too. A replica of the loop's M1 (4 / 2 um for loop 1, 8 / 1 um in two
fingers for loop 2), with its gate and drain driven from NG, carries the
loop's current without loading the block. The reference is the operating
point, as in the block's bench. A run is void when the end of the transient
lies more than 1 % from it, or when it lies outside the loop's own range
(1.75 to 5.8 uA for loop 1, 2.0 to 7.2 uA for loop 2, 20 % beyond the
schematic's corners), because a loop that never leaves zero would settle at
once on its own final value. We do not read loop 2 at the subtractor's node
I2. MB's gate on it moves with OUT when loop 1 starts, so a copy read there
settles with loop 1.

On the extracted block (``signoff run signoff/iref.toml``, the fault from
its fault section):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Block
     - Without loop 2's injector
   * - loop1_settling
     - 1 us
     - 0.65 us
     - 0.64 us
   * - loop2_settling
     - 1 us
     - 0.15 us
     - 0.30 us

The fault ``loop2_startup_removed`` is now judged on ``loop2_settling`` and
is still not caught. The schematic separates the two cases clearly, 0.43 us
with the injector and 2.80 us without it (``signoff sim signoff/iref.toml
startup_loops --schematic --corner ss``, with and without the fault's
patch). The extracted block adds wiring capacitance, the dummies and the
drawn junction areas, which couple the ramp into loop 2 and lift it out of
zero without the injector. The fault stays listed as pending.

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

Crossings
---------

The lock pairs ss transistors with wcs resistors and capacitors and ff
transistors with bcs ones. The specification's ranges also allow the
crossings, which none of the locked corners covers, so we run the extracted
block at two more corners. ``signoff/crossings.toml`` includes the block's
configuration and adds them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
   * - ss_bcs
     - ss
     - bcs
   * - ff_wcs
     - ff
     - wcs

Each corner runs at 1.08 and 1.32 V and at -20, 27 and 100 C where the
bench takes them, and the start-up bench at ramps of 1 us, 10 us, 100 us and
1 ms. Slow and cold (ss at -20 C) and fast and hot at the low supply (ff at
100 C, 1.08 V) need no run of their own: each row of these benches already
sweeps the supply and temperature that they need at the lock's ss and ff
corners. Every figure is judged against the limit of the row that reads it,
and a void run counts as a miss. The figures below are from ``make
crossings`` (``bench/iref/crossings.py``, which calls ``signoff sim
signoff/crossings.toml BENCH --corner C --samples 0 --at ...`` for each bench
and corner) at commit c7214cf with the crossing configuration, script and
tests added. The run took 2 min 48 s on four cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - ss_bcs
     - ff_wcs
     - Limit
   * - output_current
     - 1.08 V, -20 C
     - 13.462 (miss)
     - 8.5513
     - 7.5 to 12.5 uA
   * - output_current
     - 1.32 V, -20 C
     - 13.578 (miss)
     - 10.265
     - 7.5 to 12.5 uA
   * - output_current
     - 1.08 V, 27 C
     - 13.722 (miss)
     - 8.4676
     - 7.5 to 12.5 uA
   * - output_current
     - 1.32 V, 27 C
     - 13.862 (miss)
     - 8.5173
     - 7.5 to 12.5 uA
   * - output_current
     - 1.08 V, 100 C
     - 13.961 (miss)
     - 8.1745
     - 7.5 to 12.5 uA
   * - output_current
     - 1.32 V, 100 C
     - 14.161 (miss)
     - 8.237
     - 7.5 to 12.5 uA
   * - supply_current
     - 1.08 V, -20 C
     - 43.658
     - 32.909
     - at most 60 uA
   * - supply_current
     - 1.32 V, -20 C
     - 46.168
     - 44.664
     - at most 60 uA
   * - supply_current
     - 1.08 V, 27 C
     - 49.011
     - 36.987
     - at most 60 uA
   * - supply_current
     - 1.32 V, 27 C
     - 51.963
     - 38.849
     - at most 60 uA
   * - supply_current
     - 1.08 V, 100 C
     - 58.165
     - 43.858
     - at most 60 uA
   * - supply_current
     - 1.32 V, 100 C
     - 62.011 (miss)
     - 46.156
     - at most 60 uA
   * - line_sensitivity, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - -20 C
     - 3.5755 (miss)
     - 5.1546 (miss)
     - at most 2 %/V
   * - line_sensitivity, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 27 C
     - 4.2446 (miss)
     - 2.4364 (miss)
     - at most 2 %/V
   * - line_sensitivity, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 100 C
     - 5.9353 (miss)
     - 3.1728 (miss)
     - at most 2 %/V
   * - drift
     - 1.08 V
     - 302.24 (miss)
     - 373.36 (miss)
     - at most 300 ppm/C
   * - drift
     - 1.32 V
     - 349.42 (miss)
     - 1902 (miss)
     - at most 300 ppm/C
   * - startup_leak
     - 1.08 V, -20 C
     - 1.8042e-08
     - 0.00023329
     - at most 0.1 uA
   * - startup_leak
     - 1.32 V, -20 C
     - 3.0637e-08
     - 1.4149 (miss)
     - at most 0.1 uA
   * - startup_leak
     - 1.08 V, 27 C
     - 1.3076e-07
     - 3.1152e-05
     - at most 0.1 uA
   * - startup_leak
     - 1.32 V, 27 C
     - 1.6192e-07
     - 9.3011e-05
     - at most 0.1 uA
   * - startup_leak
     - 1.08 V, 100 C
     - 8.4015e-06
     - 0.00028893
     - at most 0.1 uA
   * - startup_leak
     - 1.32 V, 100 C
     - 9.966e-06
     - 0.00045488
     - at most 0.1 uA

The start-up time (limit at most 10 us) from the same run reads as follows.
A figure of 0 means the current settled before the ramp ended.

.. list-table::
   :header-rows: 1

   * - Condition
     - ss_bcs, ramp 1u / 10u / 100u / 1m (us)
     - ff_wcs, ramp 1u / 10u / 100u / 1m (us)
   * - 1.08 V, -20 C
     - void / void / void / void
     - 2.9809 / 0.013059 / 0 / 0
   * - 1.08 V, 27 C
     - void / void / void / void
     - 0.63645 / 0.0054292 / 0 / 0
   * - 1.08 V, 100 C
     - void / void / void / void
     - 0.38199 / 0.053192 / 0 / 0
   * - 1.32 V, -20 C
     - void / void / void / void
     - 26.749 (miss) / void / void / void
   * - 1.32 V, 27 C
     - void / void / void / void
     - 1.852 / 0.014986 / 0 / 0
   * - 1.32 V, 100 C
     - void / void / void / void
     - 0.66492 / 0.036514 / 0 / 0

At the locked corners the output current stays between 10.55 and 11.06 uA
(``signoff sim signoff/iref.toml op --corner ss --samples 0 --at
vdd=1.08,1.32 --at temp=-20,27,100``, and the same with ``--corner ff``).
Changing only the resistor corner moves it by 28 to 31 % up at ss (bcs
against wcs) and by 22 to 25 % down at ff (wcs against bcs), apart from ff
at -20 C, 1.32 V, the case below. The transistor and resistor corners move
the current in opposite directions, so at the locked corners they nearly
cancel, and at the crossings they add. At ss_bcs every case lies above 12.5
uA, and the supply current follows the same currents to 62.0 uA at 100 C,
1.32 V, against 48.2 uA at ss. At ff_wcs the current stays in range, between
8.17 and 8.55 uA, apart from the case below.

Every start-up run at ss_bcs is void. The bench voids a run whose operating
point lies outside the output-current range, and every operating point at
ss_bcs does, so the start-up time there follows the output-current miss. A
copy of the decks that prints the settling time regardless (not committed)
settled within 1.22 us after 1 us ramps and before the end of 1 ms ramps, at
-20 and 100 C and both supplies.

At ff_wcs, -20 C, 1.32 V loop 1's injector stays on. The operating point
reads 10.27 uA against 8.55 uA at 1.08 V, and the injector carries 1.41 uA,
14 times the start-up leak limit (the largest of the four injectors is loop
1's). The drift bench's temperature sweep begins at -20 C, and a box from
8.24 uA at 100 C to this state's 10.27 uA accounts for the 1902 ppm/C at
1.32 V, against 373 ppm/C at 1.08 V. After a 1 us ramp the block reaches
this state in 26.7 us. After slower ramps it ends more than 1 % away from
it, which voids the run, since the operating point itself is in range. A
longer run of the 10 us ramp (not committed) held 8.66 uA from 50 to 500 us
after the ramp, so the block has two stable states there.

The line sensitivity misses at every case, as it does at the locked corners
(4.79 %/V at ss, 100 C and 3.91 %/V at ff, 100 C from ``signoff sim
signoff/iref.toml line --corner ss --samples 0 --at temp=-20,27,100`` and
the same with ``--corner ff``). At ss_bcs the crossing adds 0.4 to 1.2 %/V.
At ff_wcs it takes off 0.4 to 0.7 %/V at 27 and 100 C but adds 2.5 %/V at
-20 C, where the second state lies. The drift at ss_bcs reads 302 and 349
ppm/C against 124 and 144 ppm/C at ss, and 373 ppm/C at ff_wcs, 1.08 V,
against 71 ppm/C at ff (``signoff sim signoff/iref.toml drift --corner ss
--samples 0 --at vdd=1.08,1.32``, and ``--corner ff``). These runs do not
show which part of the temperature stage's compensation moves with the
resistor corner. Every miss stays listed as pending until the compact block
meets it.

Compact block sizing
--------------------

The compact block keeps the topology and gets new sizes, first on a
candidate schematic in ``cells/iref/compact/``. It holds the same cells,
nets and instance names as ``cells/iref/``, so the benches and the line
study read it unchanged, and no sign-off configuration holds it yet. The
built cells stay as they are until the block is drawn again by rows.
``bench/iref/study/compact.py`` runs every study below on both schematics
(``make study`` runs all of it). Each figure is from that script on the
candidate as committed with these notes, at ``JOBS=4``. The mismatch runs
use the sign-off's samples, seeds 1 to 30 at tt.

The candidate differs from the built cells in these devices:

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Built W / L (um), fingers
     - Candidate
     - Why
   * - loop1
     - M1, M2
     - 4 / 2, 1 and 32 / 2, 8
     - 7 / 2, 2 and 56 / 2, 14
     - lever 3: loop 1 nearer weak inversion, which balances the
       subtraction's supply slopes at the crossings
   * - loop1
     - MS2
     - 0.3 / 12
     - 0.3 / 24
     - T1: the detector wins by 7 in W / L against 2
   * - temperature_stage
     - MSB1, MSB2, MS2
     - 1 / 10, 0.3 / 24, 0.3 / 24
     - 2 / 10, 0.3 / 48, 0.3 / 48
     - T1 for the stage's two start-ups
   * - temperature_stage
     - P1, P2
     - 32 / 4, 8
     - 16 / 2, 4
     - area; the share of sigma is under 1 %
   * - temperature_stage
     - P3, P3C
     - 12 / 4, 3
     - 4.55 / 2, 2
     - area, and B at 0.284 of I_C against 0.375 (lever 1)
   * - temperature_stage
     - MI, MIC
     - 2 / 2 and 2 / 4, 4
     - 1.1 / 2 and 1.1 / 4, 2
     - I_T at 0.55 of the built weight (lever 1)
   * - temperature_stage
     - MNMC
     - 15.6 / 4, 12
     - 7.8 / 2, 6
     - area; a cascode at the same W / L
   * - output_mirror
     - MA, MCA, MB, MCB
     - 10.4 / 4, 2 and 41.6 / 4, 8
     - 5.2 / 2, 2 and 23.4 / 2, 9
     - area, and a ratio of 4.5 that centres IREF at 9.68 uA

MNM keeps the built 15.6 / 2. At L = 1 um it no longer tracks MD (2.6 / 2),
and I_T fell from 0.042 to 0.002 uA at tt.

Budgets
~~~~~~~

``compact.py budgets`` and ``compact.py spec`` give:

.. list-table::
   :header-rows: 1

   * - Budget of the plan
     - Built
     - Candidate
   * - schematic gate area, at most 700 um2
     - 1366
     - 824 (**over**)
   * - rppd, at most 36 units of 0.5 x 10 um
     - 35.7
     - 35.7
   * - supply current at the worst corner or crossing, at most 45 uA
     - 62.0 (ss_bcs, 100 C, 1.32 V)
     - 54.2 (ss_bcs, 100 C, 1.32 V, **over**)
   * - line sensitivity at every corner, at most 1 %/V, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 5.93 (ss_bcs, 100 C)
     - 1.29 (ss_bcs, 100 C, **over**)

Binding rows
~~~~~~~~~~~~

``compact.py spec`` runs the block's own benches on each schematic at the
five corners and both crossings (ss with bcs resistors and ff with wcs),
at -20, 27 and 100 C and 1.08, 1.2 and 1.32 V, with the start-up bench at
-20 and 100 C, 1.08 and 1.32 V and ramps of 1 us to 1 ms. The worst case is
given as corner, temperature, supply and ramp. On the built schematic the
figures at the crossings agree with those of the extracted block from
``make crossings`` (section "Crossings"): 14.16 against 14.161 uA, 62.01
against 62.011 uA and 5.926 against 5.935 %/V at ss_bcs, and the same
locked state at ff_wcs, -20 C, 1.32 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Built: range, worst case
     - Candidate: range, worst case
     - Candidate meets
   * - ``output_current``
     - 7.5 to 12.5 uA
     - 8.173 to 14.16, 14.16 at ss_bcs, 100, 1.32
     - 7.597 to 12.37, 7.597 at ff_wcs, 100, 1.32
     - yes
   * - ``supply_current``
     - at most 60 uA
     - 32.91 to 62.01, 62.01 at ss_bcs, 100, 1.32
     - 30.27 to 54.24, 54.24 at ss_bcs, 100, 1.32
     - yes
   * - ``line_sensitivity``, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - at most 2 %/V
     - 2.439 to 5.926, 5.926 at ss_bcs, 100
     - 0.07532 to 1.291, 1.291 at ss_bcs, 100
     - yes
   * - ``drift``
     - at most 300 ppm/C
     - 47.11 to 1904, 1904 at ff_wcs, 1.32
     - 35.14 to 284, 284 at ss_bcs, 1.2
     - yes
   * - ``output_current_pin_low``
     - 7.5 to 12.5 uA
     - 8.143 to 14.09, 14.09 at ss_bcs, 100, 1.32
     - 7.522 to 12.3, 7.522 at ff_wcs, 100, 1.32
     - yes
   * - ``output_current_pin_high``
     - 7.5 to 12.5 uA
     - 8.206 to 14.22, 14.22 at ss_bcs, 100, 1.32
     - 7.636 to 12.47, 12.47 at ss_bcs, 100, 1.2
     - yes
   * - ``startup_time``
     - at most 10 us
     - 0 to 9.853, 9.853 at ff_wcs, -20, 1.32, 1u, 21 void runs
     - 0 to 1.868, 1.868 at ss, -20, 1.08, 1u, 2 void runs
     - no
   * - ``startup_leak``
     - at most 0.1 uA
     - 1.804e-08 to 1.415, 1.415 at ff_wcs, -20, 1.32
     - 1.803e-08 to 5.401e-05, 5.401e-05 at ff_wcs, 100, 1.32
     - yes

The candidate meets every nominal binding row on the schematic at the five
corners and both crossings, with thin margins. The output current spans
7.597 to 12.37 uA, a ratio of 1.628 against the window's 1.667, centred at
9.69 uA. The pin rows reach 7.522 uA at ff_wcs, 100 C, 1.32 V with the pin
at 0.4 V and 12.47 uA at ss_bcs, 100 C, 1.2 V with it at VDD, where the
compliance of the output cascode spends most of what is left. The drift
reaches 284 ppm/C at ss_bcs, 1.2 V. Two start-up runs of the 1 ms ramp at
-20 C are void on the schematic (fs at 1.08 V, ss_bcs at 1.32 V). The
transient stops with a time step of 1e-18 s at loop 1's PG, the solver
failure that the block notes name for the built schematic (section "Start-up
of the block"), and the set of stopped runs changes with small edits of the
netlist. The start-up row is judged after extraction, in the last step.

Terms of I_REF
~~~~~~~~~~~~~~

``compact.py terms`` splits I_REF at 27 C, 1.2 V into the currents that
reach REF. Every term goes with 1 / R, and B I_C also carries the
threshold's corner shift, since I_C = Vgs(MA) / R_C.

The terms at each corner and crossing (uA at 27 C, 1.2 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Built: A I_OUT, I_T, B I_C
     - Built: IREF
     - Candidate: A I_OUT, I_T, B I_C
     - Candidate: IREF
   * - tt
     - 1.216, 0.044, 1.521
     - 10.86
     - 0.940, 0.004, 1.199
     - 9.71
   * - ss
     - 1.084, 0.016, 1.602
     - 10.74
     - 0.863, 0.001, 1.250
     - 9.59
   * - ff
     - 1.390, 0.102, 1.433
     - 11.03
     - 1.042, 0.014, 1.147
     - 9.91
   * - sf
     - 1.235, 0.062, 1.662
     - 11.42
     - 0.956, 0.008, 1.317
     - 10.30
   * - fs
     - 1.199, 0.032, 1.386
     - 10.31
     - 0.927, 0.003, 1.089
     - 9.16
   * - ss_bcs
     - 1.436, 0.031, 2.030
     - 13.81
     - 1.105, 0.002, 1.584
     - 12.17
   * - ff_wcs
     - 1.050, 0.070, 1.116
     - 8.49
     - 0.815, 0.010, 0.895
     - 7.77

The shift of each term against tt with typical resistors:

.. list-table::
   :header-rows: 1

   * - Term
     - Built: ss, ff, wcs, bcs (%)
     - Candidate: ss, ff, wcs, bcs (%)
   * - A I_OUT
     - +1.8, -1.4, -12.5, +16.0
     - +3.1, -2.7, -11.0, +13.9
   * - I_T
     - -51, +88, -22, +30
     - -69, +175, -19, +27
   * - B I_C
     - +17.8, -17.4, -10.9, +13.6
     - +16.7, -16.0, -10.8, +13.5
   * - I_REF
     - +11.7, -11.9, -11.4, +14.4
     - +10.9, -10.5, -10.9, +13.6
   * - IREF at the pin
     - +11.4, -11.5, -11.4, +14.4
     - +10.6, -10.2, -10.8, +13.5

At tt the shares of I_REF are 45 % A I_OUT, 2 % I_T and 56 % B I_C in the
built block (1.216, 0.044 and 1.521 uA), and 44 %, 0 % and 56 % in the
candidate (0.940, 0.004 and 1.199 uA). I_T acts only when hot. The MOS
corner moves B I_C by about 16 % either way in both, and the resistor
corner moves every term by 11 to 14 %. At the crossings the two add, which
is why the built block leaves the window (ss with bcs: 13.81 uA at 27 C,
1.2 V). The candidate narrows the spread by loop 1's larger share of the
supply slope and by its lower weight of I_C, not by a smaller corner shift
of I_C, and centres it with the output ratio. The script prints the terms
for every pair of MOS and resistor corners.

Start-up detectors
~~~~~~~~~~~~~~~~~~

Each detector must win over its pull-down by at least 4 at the running state
(design review T1). ``compact.py detectors`` prints the ratio of the two
copy fractions by W / L, and the measured ratio: replicas of the detector and
the pull-down with their gates at the running state's voltages and their
drains at half the supply, least over the corners and crossings at -20 and
100 C, 1.08 and 1.32 V.

.. list-table::
   :header-rows: 1

   * - Start-up
     - Built: by W / L, measured
     - Block: by W / L, measured
   * - loop 1 (MS1 over MS2)
     - 2.0, **0.84**
     - 14.0, 10.62
   * - loop 2 (MS1 over MS2)
     - 8.0, **2.18**
     - 32.0, 13.54
   * - stage bias (MSB1 over MSB2)
     - 5.2, **1.90**
     - 20.8, 7.44
   * - correction loop (MS1 over MS2)
     - 8.0, **3.18**
     - 16.0, 8.43

The built block's loop 1 loses to its pull-down at ff_wcs, -20 C, 1.32 V,
which is the case that locks with its injector on (section "Crossings"),
and every built detector fails the measured ratio somewhere. The block's
start-ups are sized again for a short gate at the same win: each detector
is 2.4/0.5 um, each injector 0.3/0.5 um, the loops' pull-downs 0.3/1 um, the
stage's 0.3/2 um and each hold capacitor 2/1 um. Their rows shrink from
249.6 to 23.6 um of gate and strip length. Every detector now wins by at
least 7.44, at the stage bias at ff_wcs, -20 C, 1.32 V (``compact.py
detectors``, on the block's schematic as drawn). On the candidate schematic,
before its finger counts followed the layout, ``compact.py spec`` read the
supply current up from 54.24 to 54.94 uA at ss_bcs, 100 C, 1.32 V and the
worst start-up down from 1.87 to 0.11 us, with no start-up run stopped in the
solver. A one-off run outside the repository over 30 mismatch samples at
three places found the least win 5.25; no test holds it.

An earlier version of the command set each loop's pull-down replica from a
net that is a port of the loop cell, so the replica's gate stayed at 0 V
and the loops read 62 to 95. It now takes each replica's gate from its
device's own Vgs and stops when a gate lies outside the supply
(``tests/test_compact_study.py``).

Headroom
~~~~~~~~

``compact.py headroom`` prints Vds - Vdsat of every device that carries a
signal current at 1.08 V, at the five corners and both crossings at -20 and
100 C, and on the worst sample of the line row (tt, 100 C: seed 18 for the
built schematic, seed 21 for the candidate). The devices below 50 mV
somewhere, with the least margin (mV); every other device keeps at least
50 mV at every case, and the script prints each device's least margin and
where it falls:

.. list-table::
   :header-rows: 1

   * - Device
     - Built
     - Candidate
   * - loop1 M1, loop2 M1
     - 58, 24
     - 31, 24
   * - subtractor MA, MB, MD
     - 44, 43, 44
     - 44, 25, 32
   * - stage MB1, MPNC, MPLC
     - -119, -192, -119
     - -92, -149, -67
   * - stage MNC1, MN1
     - 43, 15
     - 31, 9
   * - stage MNM, MNMC
     - -12, -16
     - -17, 198
   * - stage M16
     - 1
     - 187
   * - stage MT, MTC, MI, MIC
     - -40, -233, 24, -181
     - -67, -231, 25, -165
   * - output MA, MB, MCA
     - -10, -1, -164
     - -15, -6, -144

Neither schematic holds the 50 mV rule. The diodes and the devices that
copy them at the same drain voltage (loop M1, subtractor MA, MB and MD, MNC1
and MN1) lose it only at 100 C with fast NMOS (ff, fs, ff_wcs), where the
model's Vdsat approaches their Vds. The cascode bias lines do not fit
1.08 V. VC1 leaves MB1, MPNC and MPLC in triode when hot. VCNL leaves the
cascoded diodes MT and MCA and the cascodes MTC and MIC without margin at
most cases, and the output mirror's MA and MB short of it, MB when cold. The cascode bias needs a new scheme in the drawn block
(a bias that tracks both ends of temperature), which the line attempts of
the temperature stage already pointed to.

Share of sigma
~~~~~~~~~~~~~~

``compact.py shares`` runs the 30 samples with the mismatch of one device
(or one resistor string) at a time, at tt, 27 C, 1.2 V, and with all of it.
The sigma over mean of IREF with every device is 4.36 % for the built
schematic and 6.25 % for the candidate, against the stretch row's 3.33 %.
The largest shares:

.. list-table::
   :header-rows: 1

   * - Device
     - Built: area (um2), sigma alone (%)
     - Candidate: area (um2), sigma alone (%)
   * - stage MN1
     - 5.2, 1.55
     - 5.2, 1.59
   * - subtractor MB
     - 8.0, 1.52
     - 8.0, 2.20
   * - loop2 M1
     - 8.0, 1.38
     - 8.0, 1.99
   * - subtractor MD
     - 5.2, 1.21
     - 5.2, 1.46
   * - loop1 M1
     - 8.0, 1.18
     - 14.0, 1.49
   * - loop1 M4
     - 16.0, 1.16
     - 16.0, 1.50
   * - output MA
     - 41.6, 1.15
     - 10.4, 2.40
   * - subtractor MA
     - 16.0, 1.03
     - 16.0, 1.49
   * - loop2 M2
     - 24.0, 0.83
     - 24.0, 1.20
   * - stage P1, P2, P3
     - 128, 128, 48: 0.22, 0.04, 0.24
     - 32, 32, 9.1: 0.44, 0.08, 0.66
   * - output MB
     - 166.4, 0.57
     - 46.8, 0.91

The large devices of the built stage and output mirror buy little: P1, P2,
P3 and the output MB hold 470 um2 and under 3 % of the variance. The small
devices of the subtraction set it. The candidate's wider loop 1 M1 lowers
I1 from 3.11 to 2.81 uA at tt, and I_OUT = I1 - N I2 falls from 1.23 to
0.95 uA, so I1 / I_OUT rises from 2.52 to 2.95, and every loop and N-mirror
share rises by 20 to 45 %. The output mirror's MA at a quarter of its area now holds the largest
share, which moves the output current but not its line or drift slope.

``compact.py lineshares`` does the same for the signed line slope of IREF at
tt, 100 C, where the line row under mismatch is worst. With every device the
sigma of the slope is 0.80 %/V for the built schematic and 1.32 %/V for the
candidate. The largest shares:

.. list-table::
   :header-rows: 1

   * - Device
     - Built: sigma alone (%/V), share of the variance
     - Candidate: sigma alone (%/V), share of the variance
   * - subtractor MB
     - 0.32, 40 %
     - 0.80, 40 %
   * - subtractor MA
     - 0.23, 20 %
     - 0.52, 17 %
   * - loop2 M1
     - 0.11, 5 %
     - 0.38, 9 %
   * - loop1 M4
     - 0.12, 6 %
     - 0.34, 7 %
   * - loop1 R1, loop2 R2
     - 0.13, 0.11
     - 0.23, 0.23
   * - loop2 M2, M4, M5
     - 0.06, 0.11, 0.08
     - 0.27, 0.28, 0.20

The N mirror sets more than half of the slope's variance in both, so its
area is the first that the line row under mismatch asks for. Nothing after
the subtraction takes more than 3 %. The candidate's larger I1 / I_OUT and
its steeper I_OUT scale every share up by 1.5 to 3.

Mismatch rows
~~~~~~~~~~~~~

``compact.py mismatch`` runs the line and drift benches' sweeps on the 30
samples at tt:

.. list-table::
   :header-rows: 1

   * - Row, condition
     - Limit
     - Built, mean + 3 sigma
     - Candidate, mean + 3 sigma
   * - ``line_sensitivity_mismatch``, -20 / 27 / 100 C, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - at most 2 %/V
     - 5.07 / 5.16 / 5.76
     - 2.41 / 3.43 / 3.76 (**over**)
   * - ``drift_mismatch``, 1.08 / 1.2 / 1.32 V
     - at most 300 ppm/C
     - 308 / 341 / 360
     - 288 / 283 / 273

The built schematic reads 5.76 %/V and 360 ppm/C, close to the extracted
block's 5.84 %/V and 349 ppm/C. The candidate meets the drift row and
misses the line row by a factor of 1.9 at 100 C.

Levers
~~~~~~

``compact.py levers`` records each lever of the plan as an edit of the
candidate, in the plan's order. For each it prints the figures as drawn
over the five corners and both crossings, then the weights of B I_C and
I_T that give the least spread of IREF with the worst drift under
250 ppm/C (or else the least worst drift), with I_T kept at half its weight
or more, and the mismatch rows as drawn. The weights are applied to the
simulated terms, through the output mirror's own gain, so they show what a
resizing of P3 and MI would give before it is drawn. The candidate itself
came out of this search: its P3 and MI carry the weights that a pass on
the earlier candidate found (0.76 and 0.55 against the sizes before, a run
that the script does not keep), with P3 trimmed to centre the pin rows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - I_OUT slope (ppm/C), B I_C share
     - As drawn: drift, line, spread, centre, supply
     - Weights B, T
     - Weighed: drift, line, spread, supply
     - Gate area (um2)
     - Mismatch: line (%/V), drift (ppm/C)
   * - candidate
     - 3606, 56 %
     - 284, 1.29, 1.628, 9.69, 54.2
     - 1.06, 0.50
     - 250, 1.27, 1.619, 54.3
     - 824
     - 3.76, 288
   * - 1, loop 1 as built (I_OUT's slope, B I_C's share)
     - 4234, 50 %
     - 820, 7.75, 1.697, 11.14, 61.5
     - 1.58, 0.55
     - 284, 7.67, 1.678, 62.3
     - 770
     - 7.90, 1011
   * - 2, MA at 4 / 2
     - 3606, 60 %
     - 576, 2.01, 1.624, 10.95, 57.0
     - 1.44, 0.50
     - 245, 2.93, 1.623, 57.8
     - 816
     - 3.34, 662
   * - 2, MA at 2 / 2
     - 3606, 65 %
     - 957, 5.88, 1.687, 12.54, 61.1
     - 2.50, 2.35
     - 328, 8.51, 1.669, 64.4
     - 812
     - 5.72, 1040
   * - 3, loop 1 at 8 / 2 and 64 / 2
     - 3798, 59 %
     - 393, 2.86, 1.631, 9.07, 51.6
     - 0.98, 0.50
     - 250, 3.11, 1.611, 51.6
     - 842
     - 6.43, 322
   * - 3, loop 1 at 7 / 1 and 56 / 1
     - 3028, 61 %
     - 733, 2.93, 1.623, 8.72, 49.3
     - 0.72, 0.50
     - 220, 2.16, 1.505, 49.0
     - 761
     - 5.09, 765
   * - 4, loop 2 at L = 0.5
     - 3816, 58 %
     - 335, 10.97, 1.729, 9.35, 54.0
     - 1.02, 0.60
     - 295, 11.25, 1.721, 54.0
     - 800
     - 16.00, 283
   * - 4, N at 0.397, balanced at tt
     - 4207, 51 %
     - 765, 7.79, 1.608, 10.84, 57.8
     - 1.52, 0.50
     - 250, 7.65, 1.602, 58.5
     - 823
     - 8.20, 864
   * - 4, loop 2 at L = 0.5 with N at 0.325, balanced at tt
     - 3837, 46 %
     - 784, 8.12, 1.637, 12.08, 62.9
     - 1.70, 0.50
     - 243, 8.59, 1.610, 63.8
     - 797
     - 8.62, 947
   * - 5, N mirror at four times the area
     - 3633, 57 %
     - 279, 1.64, 1.633, 9.60, 54.0
     - 1.06, 0.50
     - 253, 1.79, 1.624, 54.1
     - 896
     - 3.99, 257
   * - 5, N mirror at twice the W
     - 3495, 57 %
     - 403, 1.88, 1.646, 9.41, 53.5
     - 0.98, 0.50
     - 257, 2.21, 1.625, 53.5
     - 848
     - 5.00, 269
   * - 5, I_OUT copies and N mirror at four times the area
     - 3595, 56 %
     - 357, 1.87, 1.622, 9.84, 52.3
     - 1.10, 0.50
     - 241, 1.66, 1.624, 52.5
     - 943
     - 4.31, 423

The figures as drawn are drift (ppm/C), line (%/V), the largest over the
least IREF, its centre (uA) and the worst supply current (uA).

- **Lever 1, a smaller weight of I_C with I_OUT's slope lowered.** With loop
  1 as built, I_OUT rises at 4234 ppm/C and the search needs B at 1.58 of
  the candidate's; the spread then stays at 1.678, over the window. The
  candidate's loop 1 lowers I_OUT's slope to 3606 ppm/C, and the weights
  come down to B 1.06. B I_C's share stays near 56 % because I_OUT itself
  falls with the wider M1.
- **Lever 2, a higher overdrive for I_C's Vgs.** MA at 4 / 2 and 2 / 2 raise
  B I_C's share to 60 and 65 % and the drift as drawn to 576 and 957
  ppm/C; no weight brings the drift under 245 ppm/C, and the line rises. A
  higher overdrive raises I_C and its share faster than it dilutes the
  threshold shift, so it is not taken.
- **Lever 3, loops that follow 1 / R.** Loop 1 nearer weak inversion lowers
  the spread at the crossings: 1.611 at 8 / 2 and 64 / 2 and 1.505 at 7 / 1
  and 56 / 1 after weighing, against 1.619 for the candidate. Both raise the
  line slope under mismatch (6.43 and 5.09 %/V), and 7 / 1 raises the drift
  under mismatch to 765 ppm/C. The candidate takes 7 / 2 and 56 / 2, the
  size with the least line slope as drawn of a sweep of M1 from 5 / 2 to
  8 / 2 at K1 = 8 on the earlier candidate (a run that the script does not
  keep).
- **Lever 4, loop 2's relative slope against loop 1's.** At tt, 27 C the
  candidate's loops change by 25.4 and 47.6 %/V of their currents over the
  supply, so N = 0.5 takes out more than it balances (0.397 would), and I_OUT
  falls at 11.8 %/V. That fall cancels the rise of the copies after the
  subtraction, which is why the candidate's IREF is flat. With N at 0.397,
  I_OUT is flat and I1 / I_OUT falls from 2.95 to 2.40, but IREF rises at
  7.79 %/V as drawn and 8.20 %/V under mismatch. Loop 2 at L = 0.5 um
  raises its slope to 55.8 %/V, and with N balanced at 0.325 (I1 / I_OUT
  1.90) the figures are the same (8.12 and 8.62 %/V); with N unchanged the
  line reads 10.97 %/V. The loops' slopes, N and I1 / I_OUT of every
  attempt are printed below the table by the same command. The lever needs copies that no longer rise with the supply, which is
  the cascode bias of the drawn block (see Headroom).
- **Lever 5, area by the measured sigma a square micron.** The N mirror
  holds more than half of the line slope's variance (``lineshares``). At four
  times its area (16 / 4 and 8 / 4) the line under mismatch reads 3.99 %/V
  and at twice its W 5.00 %/V, against 3.76 for the candidate, and with the
  I_OUT copies as well 4.31 %/V. Each moves the nominal balance (I_OUT then
  falls at 12.6 to 13.7 %/V, and the line as drawn rises to 1.64 to
  1.88 %/V), so the gain in sigma is lost to the mean. The drift under
  mismatch improves to 257 and 269 ppm/C with the N mirror alone.

Of the binding rows, only ``line_sensitivity_mismatch`` stays unmet on the
candidate (3.76 %/V against 2 %/V). The eight attempts that aimed at it here
(levers 3, 4 and 5) did not lower it. Each of them also moves the nominal
balance of the subtraction, on which the candidate's flat line rests, so
none of them isolates its lever. Lever 4 waits for copies that no longer
rise with the supply, and the row is not claimed out of reach.


Area estimate
~~~~~~~~~~~~~

``make rows`` draws the candidate's devices with the library, without
routing, each group in a cell of its own (``bench/iref/study/rows.tcl``),
and ``area.py rows`` measures them as the area study measures the built
cells. The matched groups are drawn as one common-centroid row each (each
loop's M1 with M2, each loop's PMOS mirror, the output mirror), the other
devices in rows by type and channel length, and the rppd units of all
strings side by side in one block for each unit size. Figures in um2:

.. list-table::
   :header-rows: 1

   * - Sizes
     - Diffusion
     - Gate
     - Resistor
     - Devices as drawn
     - Fill of the 60 x 60 um box
   * - built
     - 2244
     - 1970
     - 363
     - 2607
     - 0.724
   * - candidate
     - 1376
     - 1154
     - 363
     - 1739
     - 0.483

The plan's budget is 1500 um2, a fill of 0.417, so the candidate is over
by 239 um2 (16 %), and by about 316 um2 (21 %) with the subtractor's N
mirror and MD, which the generator refuses as one group: MD's 2.6 um
shares no finger width of at least 0.3 um with MA's 8 um and MB's 4 um. The
built subtractor draws 77 um2 of diffusion, and the sum counts it at that.
The largest items are loop 1's pair (220 um2), the output mirror (221 um2)
and the L = 2 NMOS row (183 um2). The loop pairs are drawn nested with
breaks, because M1 and M2 share no source. Their stress figures differ by
0.24 and 0.21 1/um (``build/rows/compact/rows.txt``), which the mirror
would refuse, so the pairs need an order of their own in the drawn block. The sum of the rows' own boxes is
6444 um2, because each is a strip without packing, and the 48 um pull-downs
of the stage's start-ups make a row 99 um long; they must stand apart or
folded in the drawn block.

What the second step starts from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The candidate meets every nominal binding row at the five corners and both
crossings on the schematic, with the start-up row's two stopped transients
left to the extracted block, and the drift under mismatch. It does not
meet, and the pending list names each:

- ``line_sensitivity_mismatch``: 3.76 %/V at tt, 100 C against 2 %/V.
- the plan's budgets: gate area 824 against 700 um2, supply current
  54.2 against 45 uA, line sensitivity 1.29 against 1 %/V, devices as drawn
  about 1816 against 1500 um2.
- the headroom rule of 50 mV at 1.08 V, on the devices listed above.
- the stretch row ``mismatch_spread``: a sigma over mean of 6.25 % against
  3.33 %.

The margins of the rows that it meets are thin (the output current's ratio
1.628 against 1.667, the pin at VDD 12.47 uA, the drift 284 ppm/C), and
extraction will move them.


Drawn block
-----------

``cells/iref/block.tcl`` draws the block from its schematic's sizes in rows
of one device type and channel length, each a ``mos_row`` or a
``resistor_string``, places them in bands in two rings, and routes them on
Metal2 and Metal3. The schematic ``cells/iref/iref.spice`` and its parts are
the candidate of the sizing study with the changes below. The five cell
layouts of the first block, their own rows (``loop1_current``,
``loop1_startup_time``, ``subtract_current`` and the rest) and their benches
are withdrawn. The stage gain is measured on the block itself: ``stage``
injects 1 % more current into OUT and reads I_OUT through a replica of MD,
as ``startup_loops`` reads the loops through replicas of their M1.

Floorplan
~~~~~~~~~

The NMOS rows and the three rppd strings stand in one p+ ring on VSS, the
PMOS rows above them in one NWell with one n+ ring on VDD. The bands, from
the bottom of each ring, left to right (a column of rows in braces, from
the bottom up):

.. list-table::
   :header-rows: 1

   * - Ring
     - Band
     - Rows
   * - p+
     - 1
     - output cascodes MCA and MCB, the N mirror (MA and MB of the
       subtractor), the stage's two pull-downs
   * - p+
     - 2
     - output mirror MA and MB, the L = 4 row (MNL, MTC)
   * - p+
     - 3
     - the I_OUT mirror (MD with MNM, MN1, MB1), {MT, MI}, MN1C
   * - p+
     - 4
     - loop 1's M1 with its M2, {the stage's cascodes MNMC, MNC1 and MNC2,
       MIC}, the four hold capacitors, the loops' pull-downs
   * - p+
     - 5
     - the strings R_T, R1 with R_C, R2, {loop 2's M1 with M2, the stage's
       MA and MB}
   * - n+
     - 1
     - the stage's PMOS cascodes, the four injectors, {loop 1's PMOS
       mirror, loop 2's PMOS mirror}
   * - n+
     - 2
     - the four detectors, {the PB mirror (MP0, MPN, MPL, MPA), MPC}, {P3
       with P3C, M16, M16C}, P1 and P2

Matched groups share a row in common centroid: each loop's M1 and M2 (M1 in
the middle between breaks, M2 in two islands of four), each loop's PMOS
mirror (``AABBCCCCBBAA``), P1 with P2 (``ABBA``), the N mirror
(``AABBAA``), the I_OUT mirror (``AAABCEAAA``, MD in the middle of MNM) and
the output mirror (``ABBBBBBBBBA``). Dummies are 0.5 um long: at the ends
of every row and at the breaks around each loop's M1. They keep the poly
pitch at the outer fingers; the kit's models set the stress terms to
zero, so the shorter end dummy moves no device in simulation (Generator
library datasheet, "Row and mirror drawing").

Every row carries its strip tracks over its diffusion (``mos_row ...
strip_tracks over``, see the primitives' notes), and only the tracks that
the diffusion cannot hold below it, so a row of a 2 um finger with four
strip nets is 3.6 um high where it was 5.5 um. Rows in a band stand
0.55 um apart and rows of one column 0.4 um, Metal2 track to track. The
channels between bands, for the Metal2 lanes, are 0.40, 0.80, 0.80 and
0.95 um in the p+ ring from the bottom and 0.80 um in the NWell; contents
stand 0.4 um inside a ring, and the NWell's ring 0.8 um above the p+ ring.
A row shorter than 0.8 um for each of its nets plus a via pad has its
tracks carried on past its end in the block, so that every net finds a
column; the injectors' row takes 0.65 um a net, which its drawn length
already holds. The p+ ring is about 38 um high inside, so the middle
of its rows lies about 19.1 um from the ring above and below it (own LU.b
measurement, "Area" below, against 20 um), and the block takes no tap strap
across it: a strap with its channel would cost about 1.3 um of height,
which the box does not have.

Routing
~~~~~~~

Every row brings each of its nets out on a Metal2 track along its length:
its strips' nets over the diffusion (and below it where the diffusion is
too narrow for them) and its gates' nets above. A string
brings its ends, taps and dummies out on Metal2 landings. The block joins
them as follows:

- VSS and VDD have a Metal2 rail along both long sides of each ring, tied to
  the ring every 4 um. Each supply track or landing takes a Metal3 trunk of
  its own to the nearest rail (or tap strap, where a band holds one), or
  else the next nearest.
- Any other net's shapes that share a span of at least 2 um across are
  joined by one vertical Metal3 trunk with a Via2 pair on each. Trunks are
  placed narrowest span first, at the first position on a 0.4 um step that
  keeps 0.25 um from every Metal3 shape of another net and either touches
  or clears its own. Where the Metal2 of two of a trunk's shapes overlap at
  the trunk (a lane or a track against a track, or against a landing
  within half a track and a pad), the trunk takes one via pair for both: a
  second pair beside the first merges with it into one via area, whose cuts
  Magic lays out again as lone cuts, or breaks V2.b. Two trunks of one net
  side by side may still bring their via pads closer than a cut space,
  which the kit's deck checks; the kept floorplan has no such pair.
- Where a net's shapes need several trunks, a Metal2 lane joins them. The
  lane goes at the height nearest the middle of the net's shapes where
  Metal2 is free: in the channels between bands, over the strings' bodies,
  or over the part of a wide row's diffusion that its tracks leave free,
  0.25 um from every other net's Metal2.
- A net whose trunk finds no free column is routed again on a spine: one
  trunk at the free position nearest its shapes' mean, and from each shape a
  short trunk to a lane of its own that runs to the spine. A landing's
  column is kept for its own net half a micron each way.
- VSS, VDD and IREF are pins on Metal2 at the block's left edge. NG1, NG2,
  OUT, I2 and REF are labelled on their tracks for the benches.

Metal1 stays inside the rows, and Metal4 and above are free.

Changes to the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

- **Finger counts.** Each device's ``ng`` is the count of fingers drawn. The
  kit's model reads W over ``ng`` as the finger width, and the loops depend
  on it: with loop 1's M1 of 7 um in one finger and its M2 of 56 um in
  fourteen, I1 at ss, -20 C, 1.08 V fell by 21 % on the schematic. The
  drawn loop has both in 7 um fingers, and the schematic now says so (M1
  ``ng=1``, M2 ``ng=8``). The other changes are MD, MB1, MN1, MNC1, MNC2,
  the PMOS cascodes MPNC, MPLC and MPAC to one finger, MNM to 6, MNMC to 3,
  the stage's MA, MB, P1 and P2 to 2.
- **Start-ups.** Each start-up is sized again for short gates at the same
  win (section "Start-up detectors"), so that no row runs longer than the
  box.
- **Loop 1's replica** in ``startup_loops`` has the size of the drawn M1
  (7/2 um in one finger). With the old two fingers it read I1 34 % low on
  the drawn block (1.34 against 2.03 uA at ss, -20 C, 1.08 V), since its
  gate voltage from the drawn M1 is 16 mV lower, and the run was void.
- **Resistors re-centred.** Every rppd unit is 2.5 % shorter: R1, R_C and
  R_T in units of 0.5 x 9.75 um, R2 in two of 0.5 x 12.965 um. Since the
  finger counts followed the layout, the output current's window over both
  crossings sat 3.5 % under its geometric centre of 9.68 uA (7.34 to
  11.91 uA). Every term of I_REF goes with 1 / R, so a common scale of the
  resistors moves the whole window and leaves its spread. The first try,
  3.5 % shorter, put the top at 12.47 uA (ss with bcs, 100 C, 1.32 V, on
  the schematic, ``signoff sim signoff/crossings.toml op --schematic``),
  0.2 % under the limit; at 2.5 % the window reads 7.59 to 12.31 uA on the
  extracted block, a ratio of 1.622, 1.2 % and 1.6 % inside its ends. The
  line slope moves from 1.848 to 1.870 %/V (fs, 27 C) and the supply from
  51.72 to 53.31 uA.

Checks and figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/iref.toml`` passes DRC with the kit's full deck and
LVS with sizes. The own checks pass on the block: 192 MOS devices inside
their rings, LU.b at 19.1 um, and the wide-line spaces. Worst figures of the
binding rows on the extracted block at the five corners, from that run on
the sixth floorplan with the resistors re-centred (the kept block, "Area"
below):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Drawn block
     - Where
   * - output current
     - 7.5 to 12.5 uA
     - 9.099 to 10.32 uA
     - fs, -20 C, 1.32 V (least)
   * - line sensitivity, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 2 %/V
     - 1.870 %/V
     - fs, 27 C
   * - drift
     - 300 ppm/C
     - 116.2 ppm/C
     - ss, 1.08 V
   * - supply current
     - 60 uA
     - 53.31 uA
     - ff, 100 C, 1.32 V
   * - start-up time
     - 10 us
     - 0.286 us, all 80 runs valid
     - ss, -20 C, 1.08 V, 1 us ramp
   * - output current, pin at 0.4 V and at VDD
     - 7.5 to 12.5 uA
     - 8.998 to 10.40 uA
     -
   * - injectors once running
     - 0.1 uA
     - 3.3e-4 uA
     - ff, 100 C, 1.32 V
   * - line sensitivity, mean + 3 sigma of 30, pin on an sg13_lv_pmos diode of 8 / 1 um from VDD
     - 2 %/V
     - **4.831 %/V**
     - tt, 100 C
   * - drift, mean + 3 sigma of 30
     - 300 ppm/C
     - 256.6 ppm/C
     - tt, 1.08 V
   * - each loop's settling
     - 1 us
     - 0.066 and 0.039 us
     - ss, -20 C, 1.08 V
   * - width and height
     - 60 um each
     - 59.95 and 59.69 um
     -
   * - sigma over mean of IREF (stretch)
     - 3.33 %
     - **5.46 %**
     - tt
   * - stage gain (stretch, no limit)
     -
     - 0.332 to 0.554; at tt 0.347, 0.413 and 0.516
     - the five corners; at tt -20, 27 and 100 C

The two 30-sample rows move with the order in which the extracted netlist
lists its devices, which sets the draws: on the sixth floorplan before the
resistors were re-centred the line row under mismatch read 4.753 %/V and
the drift row 242.3 ppm/C, and on the third floorplan 4.507 %/V and
194.2 ppm/C.

Faults of the block, from the same run:

- ``guard_ring_deleted`` (the p+ ring deleted from a copy of the GDS) is
  caught by ``make check-rings``.
- ``n_ratio_missized`` gives the N mirror's reference a fifth finger, in
  the layout and the schematic, so N falls by a fifth, from 1/2 to 2/5.
  The plan asks for at least an eighth, sized from the measured stage
  gain. By hand, with the loops' relative slopes of 25.4 and 47.6 %/V and
  N I2 at 1.95 I_OUT (section "Levers", lever 4), a fifth less N adds
  0.2 x 1.95 x 47.6 / 1.39 = 13.4 %/V to I_OUT's slope, since I_OUT rises
  by 1.39 times. Through the stage's gain at tt (0.347, 0.413 and 0.516 at
  -20, 27 and 100 C) that is 4.6, 5.5 and 6.9 %/V at IREF. On the
  schematic the faulted block reads 5.77, 5.64 and 7.08 %/V at tt, against
  0.32, 1.40 and 1.50 %/V without the fault (``signoff sim
  signoff/iref.toml line --corner tt --schematic``, on a patched copy and
  on the block), and an eighth would still give about 3.2 %/V by the same
  estimate. A finger is the least step of the drawn row. The longer row
  moves the bands, and the patch widens the top channel of the p+ ring
  from 0.95 to 1.25 um so that the faulted block routes, 61.06 um wide,
  which the fault's line row does not judge. With that channel the block
  as drawn routes too, but one start-up transient of its extraction
  stopped in the solver (ss, -20 C, 1.32 V, 1 ms ramp), the weakness
  ``miss:compact/startup_solver``, so the kept block keeps 0.95 um. The fault is caught by ``line_sensitivity`` on the extracted
  block: each of its 15 cases fails, 5.21 to 7.60 %/V, worst at ss,
  100 C.
- ``loop2_startup_removed`` is still not caught: without its injector
  loop 2 settles 0.155 us after the ramp, against 0.039 us with it.

``make crossings`` on the kept block meets every row at ss with bcs and
every row but the drift at ff with wcs: 307 and 337 ppm/C at 1.08 and
1.32 V, against 300. The output current over both crossings reads 7.59 to
12.31 uA, and every start-up run is valid. The drift at the crossings is
of opposite sign at the two: at ss with bcs IREF rises with temperature
(284 ppm/C) and at ff with wcs it falls, because I_C = Vgs / R_C carries
the threshold's corner shift (design review T2). A change of the weights
of B I_C and I_T tilts both curves alike, so it lowers one by about what it
raises the other. At 1.32 V the two sum to 621 ppm/C, and the best balance
leaves about 310 ppm/C at both. The crossing corners therefore do not
join ``signoff/iref.toml`` yet, and the two cases stay listed
(``miss:crossing/drift/ff_wcs``).

Supply ripple
~~~~~~~~~~~~~

``bench/iref/ripple.spice`` feeds the block from a DC source with a 50 mV
sine at the row's frequency (100 kHz, 1 MHz and 10 MHz) through 10 ohm,
and a chain of eight inverters of the kit's smallest logic sizes (NMOS
0.74 / 0.13 um, PMOS 1.12 / 0.13 um), clocked at 20 MHz, draws from the same
node. The pin is on the line bench's load, an sg13_lv_pmos diode of
8 / 1 um, fed from a copy of that node, so that its own current does not
ride on the feed. The figure is the
peak-to-peak ripple of the pin current over its mean, in percent, over the
peak-to-peak ripple of the shared node in volts. Both are read through the
same first-order low-pass at 100 MHz, which keeps the 100 ps displacement
spikes of the load at every edge of the chain out of the figure, over a
window of whole ripple periods, at least two and at least 1 us long, that
starts 1 us into the run. The time step is at most a fortieth of the
ripple period and at most 5 ns. A mean pin current outside 7.5 to 12.5 uA
voids the run.

The known-answer cases in ``tests/test_ripple_bench.py`` replace the block
by stand-ins: a resistor whose pin current follows the supply reads
100 / 1.2 = 83.3 %/V, a current that falls with the supply 100 / 2.4 =
41.7 %/V, and a behavioural sink that rises by 5 % a volt reads 5 %/V,
each within 5 %. Further cases move a current bump across each end of the
window, check the low-pass on a short spike, and void a mean just outside
the current range; a missing cell and a garbled netlist fail.

The stretch row on the extracted block (``signoff sim signoff/iref.toml
ripple``), in %/V:

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 kHz
     - 1 MHz
     - 10 MHz
   * - tt
     - 5.40
     - 32.19
     - 45.98
   * - ss
     - 4.60
     - 33.16
     - 56.83
   * - ff
     - 6.66
     - 33.47
     - 38.76
   * - sf
     - 4.90
     - 30.07
     - 43.54
   * - fs
     - 5.96
     - 34.25
     - 48.66

The 15 runs took 386 s on four cores, about 100 s of one core a run.

Read raw, without the low-pass, the figure follows the solver rather than
the block: 242, 290, 302 and 310 %/V at tt, 1 MHz for reltol 1e-3 to 1e-6
(reruns of signoff's deck on its extracted netlist with only that change),
so the low-pass is part of the bench. With the chain's clock held at 0 V
the block reads 3.28, 30.36 and 46.01 %/V at tt (a rerun of the same deck
with the clock at 0 V), so the chain adds little and the block's own
response sets the figure.

The row is met at 100 kHz and missed at 1 and 10 MHz, where the pin
current moves by 0.36 to 0.68 of a current proportional to VDD (83.3 %/V).
The block cancels its supply slope at DC, to under 2 %/V, by the matched
slopes of its two loops and the stage; at 1 and 10 MHz that cancellation
no longer holds, and the paths by which the ripple reaches the pin have not
been separated yet. The row is a stretch row and is listed as missed
(``miss:ripple/ripple_sensitivity``).

Decoupling over the block
~~~~~~~~~~~~~~~~~~~~~~~~~

We tried a MIM array over the block as decoupling between VDD and VSS:
``aitbias::cap_array`` of 5 x 5 units of 10 x 9.6 um (about 3.6 pF),
its Metal5 bottom plate on VSS through a via stack from the lower VSS rail
at the left end, and its TopMetal1 top plate on VDD through a TopMetal1 tab
and a stack from the upper VDD rail, inside the 60 x 60 um box (59.95 x
59.90 um). The trial ran on a copy of the block script outside the build,
with the 25 units in the schematic; it was clean in DRC with the kit's
deck and in LVS (``signoff run signoff/iref.toml --only drc,lvs``). The
ripple row on the extracted block, with and without it (``signoff sim
signoff/iref.toml ripple --corner tt,ss`` on each copy):

.. list-table::
   :header-rows: 1

   * - Corner, frequency
     - Without (%/V)
     - With the array (%/V)
   * - tt, 100 kHz
     - 5.40
     - 5.21
   * - tt, 1 MHz
     - 32.19
     - 33.54
   * - tt, 10 MHz
     - 45.98
     - 46.62
   * - ss, 100 kHz
     - 4.60
     - 4.56
   * - ss, 1 MHz
     - 33.16
     - 34.63
   * - ss, 10 MHz
     - 56.83
     - 58.03

The figure is the pin current's ripple over that of the shared VDD node,
so a capacitor across the supply cannot lower it much: at 10 MHz the array
is about 4.4 kohm against the 10 ohm feed, and the node's ripple stays the
same. Where the row misses, at 1 and 10 MHz, the array makes it 2 to 4 %
worse. Its Metal5 plate adds capacitance to the Metal3 trunks under it,
which changes how the supply reaches the block's inner nodes; the trial
did not separate those paths. The array is not kept.

Area
~~~~

``area.py block build/gds/iref.gds`` on the routed block:

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
     - Target
   * - box
     - 59.95 x 59.69 um (3578 um2)
     - 60 x 60 um (3600 um2)
   * - devices as drawn
     - 1370 um2 (1039 of gated diffusion, 330 of resistor footprint)
     - 1500 um2
   * - fill of the block's box
     - 0.383
     -
   * - Metal2 and Metal3
     - 929 and 423 um2
     -
   * - greatest LU.b distance
     - 19.1 um, at (19.7, 19.4) um
     - 20 um

Six floorplans were drawn and routed, each clean in DRC and LVS, and the
sixth is kept:

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Box
     - What changed
   * - 1
     - 72.96 x 86.93 um
     - the strings in the p+ ring, lanes over free Metal2
   * - 2
     - 77.07 x 77.50 um
     - the start-ups sized again for short gates, from 249.6 to 23.6 um of
       row length
   * - 3
     - 67.01 x 77.93 um
     - supply rails on every side of the rings and the tap strap as a bus,
       spines for nets that no straight trunk joins, bands packed to 66 um
   * - 4
     - 67.01 x 73.93 um
     - P1 and P2 in 4 um fingers, so the third PMOS band is 4 um lower; not
       kept, since the line slope then read 2.0006 %/V at fs, 27 C
   * - 5
     - 67.01 x 75.03 um
     - the PMOS rows taller than 8 um in one band, with a router that keeps
       two via pairs of one net a pad apart; not kept, since one start-up
       transient (tt, -20 C, 1.32 V, 1 ms ramp) stopped in the solver, and
       the same router no longer finds the third floorplan's routes
   * - 6 (kept)
     - 59.95 x 59.92 um, and 59.95 x 59.69 um with the resistors
       re-centred
     - strip tracks over the diffusion, end dummies of 0.5 um, two PMOS
       bands and five p+ bands with channels of their own, no tap strap,
       the rings 0.8 um apart; with the resistors 2.5 % shorter the
       NWell's channel widens from 0.70 to 0.80 um

The third floorplan's rows and strings took about 3050 and 380 um2 of
their own boxes, more than the 57.2 by 54.7 um (3130 um2) that the two rings
leave inside a 60 x 60 um box. The matched rows took 2.5 to 4 times their
gate area, for the tracks above and below their diffusion: loop 1's pair
took 395 um2 for 126 um2 of gate. With the strip tracks over the diffusion
the same rows take 2046 um2 (a Magic script that asks ``mos_row_plan`` for
each row's box, outside the build), and with end dummies of 0.5 um about
1830 um2; loop 1's pair takes 232 um2. The channels between bands then
hold the Metal2 lanes that ran over the diffusion before. The channels and
the 0.8 um between the rings were chosen by routing the block again with
narrower values (the rings 0.9, 0.8 and 0.6 um apart, the channels from
0.95 down to 0.4 um): of those tried, each narrower one left some net
without a lane or a spine.

The box came from the drawing alone: the devices, their gate area and the
mismatch rows that rest on them are those of the third floorplan. The
resistors were then shortened by 2.5 % to re-centre the output current
(section "Changes to the schematic").

CI time on two cores
~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone with an empty HOME, held to two cores
(``taskset -c 0-1``), took 614 s at the commit that re-centred the
resistors and added ``n_ratio_missized``, against the plan's 40 minutes
for two cores and the 60-minute limit. The steps, timed again one by one on
the same clone and cores:

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - build of every layout and netlist (``make -j2 all``)
     - 5
   * - generator and Python tests (``tests/run``)
     - 60
   * - own ring, LU.b and wide-line checks
     - 5
   * - ``signoff run signoff/primitives.toml``
     - 24
   * - ``signoff run signoff/iref.toml``: DRC, LVS and extraction
     - 14
   * - the same: benches of every row
     - 499
   * - the same: three faults
     - 23

The first built block took 2370 s on two cores (section "Run time" of the
block), most of it in the chained-cell benches and the start-up runs of
loop 1 alone, which the block's own rows replaced. The crossing corners
are not in the configuration (the drift at ff with wcs misses); as two
more corners they would add about two fifths of the benches' time, about
200 s.

Rows out of reach
~~~~~~~~~~~~~~~~~

One binding row is still missed on the drawn block: ``line_sensitivity_mismatch``,
4.831 %/V at tt, 100 C against 2 %/V. We record it as out of reach inside
the 60 x 60 um box. The row stays printed as unmet, with its best figure.

The analysis:

- The line slope of a sample is the nominal slope plus the residual of
  the subtraction. That residual is about S1 (I1 / I_OUT) times the
  relative error between I1 and N I2, times the stage gain (section
  "Mismatch rows"). On the block's schematic, I1 / I_OUT is 2.95 and the
  loops' relative slopes are 25.4 and 47.6 %/V (section "Levers", lever 4).
- The N mirror holds more than half of the variance (``compact.py
  lineshares``). Halving the sigma of the line slope takes four times the
  gate area of the groups that set it.
- The row is the mean plus 3 sigma of 30 samples. At tt, 100 C the mean is
  about 1.5 %/V, the nominal slope, and 3 sigma about 3.3 %/V. With that
  mean, 3 sigma must fall to 0.5 %/V, a factor of 6.5 in sigma and about
  40 in area. Even with a flat nominal line, 3 sigma must fall to 2 %/V, a
  factor of 1.6 in sigma and 2.7 in area.
- The matched groups (the loops' pairs and mirrors, P1 with P2, the N
  mirror, the I_OUT mirror and the output mirror) hold 503 of the 824 um2
  of gate. On the drawn block a row takes 2.6 times its gate area (1826 um2
  of rows for 714 um2 of gate). At 2.7 times their area the matched rows
  alone would take about 3500 um2, and at 40 times about 52 000 um2, against
  the 3600 um2 of the whole box.

Three recorded attempts, each on the block's schematic
(``compact.py levers``, section "Levers"):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Line under mismatch (%/V)
     - Why it does not close the row
   * - N mirror at four times its gate area (16 / 4 and 8 / 4)
     - 3.99, against 3.76 for the schematic then
     - the larger mirror moves the nominal balance, and the line as drawn
       rises to 1.64 %/V, so the gain in sigma is lost to the mean; the
       area is 72 um2 more gate in a box that is full
   * - N mirror and the I_OUT copies at four times their area
     - 4.31
     - the same loss to the mean, with 119 um2 more gate
   * - loop 1 nearer weak inversion (7 / 1 and 56 / 1)
     - 5.09
     - the loop's error per millivolt rises (design review T4), and the
       drift under mismatch rises to 765 ppm/C

The lever of the subtraction's balance (lever 4) makes the nominal line
worse than the mismatch (7.79 to 10.97 %/V as drawn), so it is no
attempt at this row.

The signoff command takes ``out_of_reach`` records only in the row's own
definition. This row is in the locked limits file, and a project row of the
same name is refused (``signoff validate``: "needs a name of its own"). So
the records stand here and in the row's reason in ``signoff/pending``, with
a ``tool:`` row for the records.

.. figure:: iref_block.png
   :width: 80 %

   The drawn block, from ``build/gds/iref.gds`` by ``make picture``
   (``bench/iref/study/picture.py``): the NWell ring at the top, the p+ ring
   with the strings at the left of its top band, Metal3 trunks running up
   and down over the rows.
