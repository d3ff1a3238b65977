Generator library datasheet
===========================

The library's test cells are signed off in their own configuration, with the
corners tt, ss and ff of the reference block's specification. Each row below
is a limit of the library itself, set before the first measurement and never
eased afterwards.

Mirror ratio error
------------------

A mirror's ratio error is the output current against the finger ratio times
the reference current, in percent. The bench forces 10 uA into the diode and
holds every output drain at the diode's voltage, so the figure shows what the
drawn array adds (edge fingers, diffusion sharing, wiring) and not the output
conductance. With equal drain voltages the nominal error of a well-drawn
array is a small fraction of a percent, so the limit leaves room for the
extracted wiring only.

=================  =======================  ============
Row                Cells                    Limit
=================  =======================  ============
ratio error        every mirror test cell,  -1 % to +1 %
                   every output, tt ss ff
=================  =======================  ============

The figures below are on the extracted netlists with wire resistance
(``parasitics = "rc"``), from ``signoff run signoff/primitives.toml``
(``build/signoff/primitives/spec/values.csv``). Every row is met.

==================  ======  =========  =========  =========
Cell                Output  tt (%)     ss (%)     ff (%)
==================  ======  =========  =========  =========
nmirror_1_4_w1      OUT     +0.027     +0.031     +0.021
nmirror_1_4_w2      OUT     +0.026     +0.030     +0.020
ncascode_1_1_2_w1   OUT1    -0.019     -0.022     -0.015
ncascode_1_1_2_w1   OUT2    -0.026     -0.025     -0.026
ncascode_1_1_2_w2   OUT1    -0.027     -0.030     -0.020
ncascode_1_1_2_w2   OUT2    -0.027     -0.027     -0.027
pmirror_1_4_w1      OUT     +0.017     +0.019     +0.015
pmirror_1_4_w2      OUT     +0.019     +0.021     +0.017
==================  ======  =========  =========  =========

On the hand-written schematics the same bench reads within 0.0013 % of
zero, so what remains is the drawn wiring. Note what the row does not show:

- The kit's PSP models take no stress or well-proximity parameters from the
  extracted netlist, so an edge finger and an inner finger simulate alike.
  A reference at the row end (``nmirror_1_4_*``) is therefore not penalised
  here, though it would be on silicon.
- Mismatch is not simulated, so the row says nothing about the random
  ratio error, which dominates a 1 um by 1 um finger.

The ratio figure was compared once with a hand calculation from the finger
counts. ``tests/test_mirror_bench.py`` runs the bench on stand-in cells
built from identical single-finger devices, where the hand value is exact:
0 % for the right counts, +25 % for five output fingers against a claimed
four, +50 % for three against two, -50 % for two against four, for NMOS and
PMOS mirrors. The bench agrees within 0.01 points at zero and within 5 % of
the hand value otherwise.

Mirror ratio sigma
------------------

A second row holds the random part of the ratio error: the sigma of the same
figure over 30 mismatch samples with fixed seeds at tt. Its limit was set
from a hand estimate before the first mismatch run, as 1.4 times the
estimate rounded up to two figures. The sample sigma of 30 draws spreads by
about 1/sqrt(58), or 13 %, so 1.4 is about three of those, and the chance of
one row failing with an exact estimate is about 0.15 %.

The estimate takes the kit's mismatch model as it reaches the extracted
netlist, where every finger is a separate instance that draws its own
values:

- threshold, A_VT / sqrt(W L) with A_VT = 3.9 mV um (NMOS) and 2.2 mV um
  (PMOS), times gm/Id
- current factor, A_U / sqrt(W L) with A_U = 0.5 % um (NMOS) and
  0.33 % um (PMOS)
- width and length, 4 nm and 2 nm on each finger against its effective W
  and L

A device of N fingers has the finger sigma over sqrt(N), and the ratio sigma
is the root sum of squares of the reference's and the output's. gm/Id is
taken from one nominal operating point of the schematic cells with the
bench's 10 uA. The threshold term is 90 % or more of every finger sigma. The
cascode row moves the lower drains by about 0.8 dVt and adds at most 0.3 %
of the sigma, so it is left out of the limits.

==================  ======  =====  ===========  ===========  =========
Cell                Output  gm/Id  Finger (%)   Hand sigma   Limit,
                            (1/V)               (%)          max (%)
==================  ======  =====  ===========  ===========  =========
nmirror_1_4_w1      OUT     10.1   4.00         3.17         4.5
nmirror_1_4_w2      OUT     13.2   3.67         2.90         4.1
ncascode_1_1_2_w1   OUT1    12.9   5.09         3.61         5.1
ncascode_1_1_2_w1   OUT2    12.9   5.09         3.12         4.4
ncascode_1_1_2_w2   OUT1    16.6   4.59         3.25         4.6
ncascode_1_1_2_w2   OUT2    16.6   4.59         2.82         4.0
pmirror_1_4_w1      OUT     5.8    1.39         1.10         1.6
pmirror_1_4_w2      OUT     7.8    1.27         1.00         1.5
==================  ======  =====  ===========  ===========  =========

The reference of every cell has two fingers (four in the cascode cells) and
sets most of the sigma, as a mirror's reference does when the output is
four times larger.

Resistor string value error
---------------------------

A resistor string's value error is its resistance between the two ends
against the resistance of the same number of units of the kit's rppd model,
drawn W and L, at the same corner, in percent. The target follows the
corner, so the figure shows what the drawn string adds (Metal1 links,
contacts, the extracted length of each unit) and not the spread of the sheet
resistance, which the kit's corners already hold at about -10 % and +10 %.
A Metal1 link of a few squares is well under 1 ohm against 5 kohm a unit,
so the limit leaves room for the extracted length and the wiring only.

=================  =======================  ============
Row                Cells                    Limit
=================  =======================  ============
value error        every resistor string    -1 % to +1 %
                   test cell, tt ss ff
=================  =======================  ============

The bench hangs each string and its target from VDD and reads both
currents, so the supply's value drops out of the ratio. The figures below
are on the extracted netlists with wire resistance (``parasitics = "rc"``),
from ``signoff run signoff/primitives.toml``
(``build/signoff/primitives/spec/values.csv``), the run that ended SIGNOFF
PASS with DRC and LVS clean. Every row is met.

============  =========  =========  =========  =========
Cell          tt (kohm)  tt (%)     ss (%)     ff (%)
============  =========  =========  =========  =========
rstring_20k   19.84      +0.344     +0.300     +0.404
rstring_50k   49.74      +0.066     +0.053     +0.086
============  =========  =========  =========  =========

Where a unit's heads are wired, signoff gives the extracted rppd
``postsim=1``, so the model leaves out its share for the contacts and
Magic's contacts and vias take their place. The error is then mostly
contact resistance. A 0.5 um head holds one contact of about 15 ohm
against the 9 ohm that the model leaves out, and a 1.0 um head holds three,
so the narrow units of ``rstring_20k`` carry about five times the error of
``rstring_50k``. Each string also has a Via1 at each end in series.

On the hand-written schematics the bench reads 0 % at every corner. The
printed resistance was compared once with a hand value at tt from the
kit's sheet resistance (260 ohm/sq) and head resistance (35e-6 ohm m / w
at each end). With the width taken as w + 6 nm, as the rppd subcircuit
gives it, the strings come to 20.003 and 49.999 kohm, and the bench reads
19.776 and 49.707 kohm, 1.1 % and 0.6 % lower. Both match a width of
w + 12 nm, because the model's own width offset (``xw``, 6 nm) adds to the
6 nm of its subcircuit. ``tests/test_resistor_bench.py`` takes w + 12 nm
and holds that comparison within 1 %, and runs
the bench on stand-in strings with one unit too many and one too few, where
the error must be +25 % and -25 % for four units, +10 % and -10 % for ten,
within 5 % of the hand value.

Test cells
----------

Each mirror sits in its own guard ring with its rail tapped onto the ring,
and every port is labelled on Metal2 at the left edge. Each resistor string
sits in a p+ ring on VSS with both end dummies tied to the ring. Its ends
and taps are labelled on Metal2 at the nearer of the bottom and top edges,
and VSS at the left edge.

==================  =====  ============  ===========  =======================
Cell                Type   Unit W/L      Ratio        Row
==================  =====  ============  ===========  =======================
nmirror_1_4_w1      NMOS   1.0 / 1.0     1:4          ``DABBBBD``, reference
                                                      at the row end
nmirror_1_4_w2      NMOS   2.0 / 1.0     1:4          as above
ncascode_1_1_2_w1   NMOS   1.0 / 1.0,    1:1:2        ``DCABCD``, cascode row
                           cascode 0.5                with the same order
ncascode_1_1_2_w2   NMOS   2.0 / 1.0     1:1:2        as above
pmirror_1_4_w1      PMOS   1.0 / 1.0     1:4          ``DBBABBD``, centred
                                                      reference, one break
pmirror_1_4_w2      PMOS   2.0 / 1.0     1:4          as above
rstring_20k         rppd   0.5 / 9.46    4 in series  one dummy each side,
                                                      about 20 kohm
rstring_50k         rppd   1.0 / 19.075  10 in        as above, about
                                         series       50 kohm, taps T1 after
                                                      3 units, T2 after 6
==================  =====  ============  ===========  =======================

The ``{1 4}`` NMOS cells prove the case where the strip shared with an end
dummy is a drain: the dummy's gate, source and drain sit on IN, so LVS drops
it as a shorted device. The PMOS cells prove a diffusion break, which the
row puts in where a one-finger reference between output fingers cannot share
a strip with both neighbours.

The two resistor strings prove the generator at one and at three contacts a
head, and ``rstring_50k`` proves a tap on a top link (T1) and on a bottom
link (T2). Each dummy has both heads on its net, so LVS drops it as a
shorted device. Units stand Sal.c + Sal.d (0.40 um) apart, so the SalBlock
and the EXTBlock of a string each merge into one rectangle.
