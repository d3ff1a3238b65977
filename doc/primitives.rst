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
nmirror_1_4_w1      OUT     +0.039     +0.044     +0.032
nmirror_1_4_w2      OUT     +0.042     +0.048     +0.034
ncascode_1_1_2_w1   OUT1    -0.013     -0.014     -0.009
ncascode_1_1_2_w1   OUT2    +0.007     +0.011     +0.001
ncascode_1_1_2_w2   OUT1    -0.016     -0.018     -0.009
ncascode_1_1_2_w2   OUT2    +0.006     +0.009     +0.003
pmirror_1_4_w1      OUT     +0.024     +0.027     +0.021
pmirror_1_4_w2      OUT     +0.027     +0.030     +0.024
==================  ======  =========  =========  =========

On the hand-written schematics the same bench reads within 0.0013 % of
zero, so what remains is the drawn wiring. Note what the row does not show:

- The kit's PSP models take no stress or well-proximity parameters from the
  extracted netlist, so an edge finger and an inner finger simulate alike.
  The generators avoid those effects by construction instead (section "Row
  and mirror drawing").
- Mismatch is not simulated in this row. The next row holds it.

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

The measured sigma below is on the extracted netlists from
``signoff run signoff/primitives.toml`` (``build/signoff/primitives/spec/values.csv``).
Every row is met. Against the hand estimate the measurement reads 0.71 to
1.13 times, 0.91 on average. A sample sigma of 30 draws spreads by 13 % at
one sigma, so the lowest ratios lie a little over two of those below one.
A factor of 2 either way, or a model that drew once for all fingers, would
stand out clearly.

==================  ======  ===========  ============  ======
Cell                Output  Hand sigma   Measured      Ratio
                            (%)          sigma (%)
==================  ======  ===========  ============  ======
nmirror_1_4_w1      OUT     3.17         2.27          0.72
nmirror_1_4_w2      OUT     2.90         2.94          1.01
ncascode_1_1_2_w1   OUT1    3.61         4.02          1.11
ncascode_1_1_2_w1   OUT2    3.12         2.82          0.90
ncascode_1_1_2_w2   OUT1    3.25         2.49          0.77
ncascode_1_1_2_w2   OUT2    2.82         2.64          0.94
pmirror_1_4_w1      OUT     1.10         0.78          0.71
pmirror_1_4_w2      OUT     1.00         1.13          1.13
==================  ======  ===========  ============  ======

The samples draw per device instance, so a change of the layout that
renumbers the extracted devices gives other draws with the same seeds. The
first run, on the same devices with another numbering, read 3.91, 3.27,
3.12 and 2.13 % for the four cascode outputs and the same for the others.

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
rstring_20k   19.83      +0.298     +0.259     +0.354
rstring_50k   49.73      +0.048     +0.037     +0.067
============  =========  =========  =========  =========

Where a unit's heads are wired, signoff gives the extracted rppd
``postsim=1``, so the model leaves out its share for the contacts and
Magic's contacts and vias take their place. The error is then mostly
contact resistance. A 0.5 um head holds one contact of about 15 ohm
against the 9 ohm that the model leaves out, and a 1.0 um head holds three,
so the narrow units of ``rstring_20k`` carry about six times the error of
``rstring_50k``. Each string also has two Via1 cuts at each end in series.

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

MIM array value error
---------------------

A MIM array's value error is its capacitance from TOP to BOT against the
capacitance of the same number of units of the kit's cap_cmim model, drawn
w and l, at the same corner, in percent. The target follows the corner, so
the figure shows what the drawn array adds (the TopMetal1 straps and bar)
and not the spread of the MIM's area capacitance, which the kit's corners
hold at -10 % (bcs, at ff) and +10 % (wcs, at ss).

=================  =======================  ============
Row                Cells                    Limit
=================  =======================  ============
value error        every MIM array test     -1 % to +4 %
                   cell, tt ss ff
=================  =======================  ============

The bench drives each array and its target through a source of 1 V AC at
1 MHz on top of VDD and reads the imaginary part of the current. BOT is
ground, and so is the substrate of the extracted cell, so the row also
counts the top plate's capacitance to the substrate, as a decoupling array
from VDD to VSS over a substrate on VSS sees it.

The limit was set from a hand value before the first measurement. The
kit's model (``cmim_core``) gives a unit CJ w l + CJSW 2 (w + l), with CJ
of 1.5 fF/um2 at typ, 1.35 at bcs and 1.65 at wcs, and CJSW of 0.04 fF/um
at every corner.

============  =====  ============  =========  =========  =========
Cell          Units  Unit at tt    tt (fF)    ff, bcs    ss, wcs
                     (fF)                     (fF)       (fF)
============  =====  ============  =========  =========  =========
cmim_2x2_w10  4      151.60        606.40     546.40     666.40
cmim_3x4_w7   12     74.62         895.44     807.24     983.64
============  =====  ============  =========  =========  =========

What the extraction adds was estimated with the kit's extraction
coefficients for TopMetal1 over Metal5 (42.7 aF/um2 of area, 65.9 aF/um
from a TopMetal1 edge, 36.4 aF/um from a Metal5 edge) and over the
substrate (5.6 aF/um2, 37.4 aF/um), on these parts of the drawing:

- the straps where they cross the gaps between MIMs and the plate's top
  margin, by area and by both edges (3.68 and 12.32 um of strap)
- the straps' last 0.84 um and the top bar over the substrate, by area and
  by the whole perimeter
- the bar's lower edge and the plate's upper edge, which stand 0.84 um
  apart, each at its full edge coefficient
- the edges of the top plates, 0.2 um inside the MIMs, whose fringe reaches
  the Metal5 beyond each MIM. The MIM shields an unknown part of it, so this
  term counts from nothing up to the full edge coefficient.

============  ===========  ===========  ============  ============
Cell          Straps and   Plate edges  Hand value    Hand value
              bar (fF)     (fF, at      at tt (%)     over the
                           most)                      corners (%)
============  ===========  ===========  ============  ============
cmim_2x2_w10  5.19         9.47         0.86 to 2.42  0.78 to 2.68
cmim_3x4_w7   9.02         18.70        1.01 to 3.10  0.92 to 3.43
============  ===========  ===========  ============  ============

The bar's lower edge is counted both to the substrate and to the plate, so
the upper ends are bounds. The largest, 3.43 % on ``cmim_3x4_w7`` at bcs,
sets the upper limit at 4 %. Nothing in the drawing takes capacitance away,
so the lower limit of -1 % only leaves room for rounding, and a unit that is
missing or not joined reads -25 % on ``cmim_2x2_w10`` and -8.3 % on
``cmim_3x4_w7``.

The bench was compared once with the hand value from the model's terms.
``tests/test_capacitor_bench.py`` (run by ``tests/run``) runs it on the
hand-written schematics, where it must print the capacitance of the table
above within 0.1 % at every corner (606.40 and 895.44 fF at tt) and an
error of 0 %, on stand-ins with one unit too many and one too few, where the
error must be +25 % and -25 % for four units and +8.333 % and -8.333 % for
twelve, within 5 % of the hand value, and on a stand-in with a plain
capacitor of 1 % of the target between the plates, which must read +1 %.

The figures below are on the extracted netlists with wire resistance
(``parasitics = "rc"``), from ``signoff run signoff/primitives.toml``
(``build/signoff/primitives/spec/values.csv``, and the printed capacitance
from each corner's ``run.log`` beside it), the run that ended SIGNOFF PASS
with DRC and LVS clean. Every row is met.

============  =========  =========  =========  =========
Cell          tt (fF)    tt (%)     ss (%)     ff (%)
============  =========  =========  =========  =========
cmim_2x2_w10  615.32     +1.471     +1.339     +1.632
cmim_3x4_w7   911.61     +1.806     +1.644     +2.003
============  =========  =========  =========  =========

The extraction adds 8.92 fF to ``cmim_2x2_w10`` and 16.17 fF to
``cmim_3x4_w7`` at tt, inside the hand ranges of 5.19 to 14.65 fF and
9.02 to 27.73 fF. Half or twice either figure falls outside its range, so
a factor of 2 in the bench or the extraction would stand out. The
extracted netlists (``build/signoff/primitives/netlists/``) put 5.13 and
11.29 fF between the plates and 3.79 and 4.89 fF from the top plate to the
substrate. Between the plates the hand terms without the plate edges come
to 3.04 and 5.85 fF, so the plate edges carry about a quarter of their full
coefficient (2.1 of 9.47 fF and 5.4 of 18.70 fF).

Row and mirror drawing
----------------------

The kit's models set the stress and well-proximity terms to zero, so no
bench shows what the drawing does to a ratio. The generators avoid the
known effects by construction and report what they drew.

- **Diffusion ends.** ``aitbias::mos_row`` puts a dummy on each side of
  every diffusion break and gives every island dummies at both ends (one by
  default, ``dummies`` at the row ends). A dummy's gate is tied to the strip
  on its side away from the devices by a Metal1 bar, so dummies take no
  track.
- **Stress figure.** For each device the row returns the mean over its
  fingers of S = 1/(SA + L/2) + 1/(SB + L/2), where SA and SB run from the
  gate edges to the ends of the island, with the device's centroid and the
  number of fingers with the source on each side.
- **Common centroid.** ``aitbias::mirror`` builds its order from pairs of
  fingers of one device (source, drain, source), as a half mirrored about
  the centre, so every device of a ratio list, tied entries included, has
  its centroid at the row centre and as many sources on the left as on the
  right. One device may hold an odd unit at the centre. Of all such halves
  the one with the least spread of stress figure is drawn. The cascode row
  stands each pair in an island of its own with a dummy at each end.
- **Refusal.** The mirror refuses a row whose devices differ in mean S by
  more than 0.05 1/um, or in centroid by more than a quarter of the finger
  pitch, and names the devices and the figures. At L = 1 um a 1:4 mirror
  with two end dummies is refused, since its reference reads 0.059 1/um
  below the output; with three it is drawn.
- **Units and dummies.** Where ``units`` is not given, the mirror takes
  the fewest fingers a unit of 2, 4 and 8 that give a common-centroid order
  without breaks and a row within both limits; where ``dummies`` is not
  given, the fewest end dummies from 2 to 8 (``dummy_bound``) that bring
  the row within them. Units go first: more dummies are tried at one unit
  count before the next count is. A value given is used as given and
  refused as before. A given ``order`` fixes the units to the step whose
  finger counts it holds. Since end dummies move no centroid, a row off
  centre is not tried with more of them. A request that no choice draws is
  refused with every choice tried and the last figure of each. The
  returned dict gives ``units`` and ``dummies``. An empty value is the same
  as none.
- **Well.** A PMOS row keeps 3 um of NWell beyond its outer real gates and
  beyond its channel, the same on both sides (``well``).
- **Landings.** Every strip, gate and jumper lands on its track with two
  Via1 or Via2 cuts side by side, and a gate of 0.64 um or longer takes two
  contacts. Gates shorter than 0.3 um are refused, because their
  neighbour's riser leaves no room for a two-cut pad. Pads of neighbour
  strips or gates of one net closer than a Metal1 space are drawn as one,
  so their cuts fall in one array. A strip of a device narrower than
  0.64 um holds one contact (the start-up devices of loop 1). No test cell
  has gates under 0.5 um. Rows and a cascoded mirror at 0.30, 0.35, 0.40,
  0.45 and 0.50 um were put through the kit's DRC deck once, outside the
  build, and showed only the latch-up rule of a layout without substrate
  ties.
- **Strip tracks.** A row's strip nets run on Metal2 tracks below its
  diffusion (``strip_tracks below``, the default), or over it
  (``strip_tracks over``): the first track 0.15 um under the top edge of
  the diffusion, so that its pad keeps a Metal1 space from the gate risers
  above, the next ones a track pitch (0.60 um) lower, and those that the
  diffusion cannot hold on below it. Each strip's Metal1 then runs from its
  lowest contact or its track, whichever is lower, and a track crosses the
  strips of other nets on Metal2 only. A row over its diffusion is lower by
  the tracks that it holds: a row of 4 um with four strip nets is 5.70 um
  high against 8.10 um (generator test ``mos_row-over-wide``). The option
  moves tracks and Metal1 only; fingers, pattern and stress figures are the
  same either way. The generator tests extract three such rows (NMOS of
  4 um and 1 um, PMOS of 1 um, gates of 1 and 0.3 um) to the devices asked
  for and find them clean in Magic's DRC; a copy whose strips stop at their
  tracks fails the DRC test. The iref block draws every row this way. The
  mirror and its test cells keep the default, and their GDS is the same as
  before the option, compared cell by cell.
- **Rings.** Each test cell's ring stands at the same clearance on all four
  sides of the Activ, at least 2 um and more where the mirror's Metal1 or
  NWell needs it, and its rail is tapped onto both side arms with two-cut
  vias.

The stress figure was compared once with a hand calculation on the drawn
row ``DAABD`` (w = 1, l = 1, generator test ``mos_row-stress-hand``): A has
fingers with SA, SB of 1.72, 4.48 um and 3.10, 3.10 um, and B of 4.48,
1.72 um, which gives 0.6034 and 0.6513 1/um. The generator returns the same
to four places, and the centroids 3.11 and 5.18 um. A factor of 2 or a side
taken from the wrong island end would change both.

Units and dummies that the mirror takes for the common ratios, from the
generator tests ``mirror-default-*``. The stress figure depends on L only,
so each entry holds for NMOS and PMOS at W = 1 and 2 um; all 120 cases are
drawn. Each test also finds the request refused with one dummy fewer and
with the unit step below, so the choice is the least.

=========  ======  ======  ======  ======  ======  ======
L (um)     1:1     1:2     1:4     2:3     1:1:2   1:2:4
=========  ======  ======  ======  ======  ======  ======
0.3        4, 5    2, 4    2, 4    2, 4    4, 4    2, 5
0.5        4, 4    2, 3    2, 4    2, 3    4, 4    2, 4
1          4, 3    2, 3    2, 3    2, 2    4, 3    2, 3
2          4, 2    2, 2    2, 2    2, 2    4, 2    2, 2
4          4, 2    2, 2    2, 2    2, 2    4, 2    2, 2
=========  ======  ======  ======  ======  ======  ======

Each entry is units, dummies. 1:1 and 1:1:2 take four fingers a unit
because with two, both A and B would need the row centre for an odd unit.
The largest request of the tests, eight devices of one unit each, is drawn
at L = 0.35 um with units 8 and dummies 8, the last of both, and refused at
L = 0.30 um, where the best row still has 0.0517 1/um between its devices.

The choice was compared once with a hand calculation (generator test
``mirror-default-hand``): 1:2 at W = 1, L = 1 um draws as ``BBAABB``, with
an island end of 0.34 um (Cnt.c + Cnt.a + Cnt.f) and a finger pitch of
1.38 um. With two dummies the island is 14.10 um long, and B's fingers
have SA, SB of 3.10, 10.00 and 4.48, 8.62 um, A's 5.86, 7.24 um. S of B is
(0.3730 + 0.3105) / 2 = 0.3417 and of A 0.2864 1/um, 0.0553 apart, over
the limit. With three the island is 16.86 um: B has 4.48, 11.38 and 5.86,
10.00 um, A 7.24, 8.62 um, so B reads 0.2687 and A 0.2388 1/um, 0.0299
apart. The mirror takes three dummies and returns the same figures to
four places. A factor of 2 in S, or a dummy counted at one end only,
would change the count or the figures.

The figures of the test cells, as the generator returns them:

==================  ========  ========  ========  ==========  ===========
Cell                Row       Spread    Centroid  Ring        Area before
                              of S      offset    clearance   / after
                              (1/um)    (um)      (um)        (um2)
==================  ========  ========  ========  ==========  ===========
nmirror_1_4_w1      matched   0.0357    0         2.145       86 / 172
nmirror_1_4_w2      matched   0.0357    0         2.145       100 / 200
ncascode_1_1_2_w1   matched   0.0343    0         2.745       207 / 531
\                   cascode   0         0
ncascode_1_1_2_w2   matched   0.0343    0         2.745       236 / 611
\                   cascode   0         0
pmirror_1_4_w1      matched   0.0357    0         2.400       116 / 204
pmirror_1_4_w2      matched   0.0357    0         2.400       132 / 233
==================  ========  ========  ========  ==========  ===========

The area before is the cells as they were drawn with one finger a unit,
one dummy at each end and a ring 0.5 um out. The cascode cells grew most,
because a 1:1:2 ratio with two tied entries needs four fingers a unit for a
common centroid without breaks, so their device count went from 4 to 16
fingers a row.

Tap straps
----------

A ring alone leaves the middle of a tall block further than 20 um from a
substrate tie, which LU.b (SG13G2 Layout Rules section 7.2) forbids for
any N+ Activ, and ``checks/latchup.py`` measures it. ``aitbias::tap_strap``
draws a straight tap to cross the block between row groups:

- an NMOS strap is p+ (psubdiff over pwell) on VSS, a PMOS strap n+
  (nsubdiff) on VDD inside NWell, which stands NW.e (0.24 um) beyond the
  tap on every side
- Metal1 covers the whole tap, over one row of contacts along its centre
  that stops 0.10 um short of each end
- a Metal2 track 0.30 um wide runs along the centre over the cell's full
  width, joined to the Metal1 by Via1 pairs every 2 um, centred on the
  length

The cell's origin is at its lower left. The router reaches the strap on its
Metal2 track as it reaches a row's, so the returned dict has the keys of
``aitbias::mos_row`` that the router reads.

==========  ========  ====================================================
Option      Default   Meaning
==========  ========  ====================================================
``name``    required  cell name
``type``    required  ``nmos`` for a p+ tap on VSS, ``pmos`` for an n+ tap
                      in NWell on VDD
``length``  required  length of the tap Activ (um), at least 0.70
``width``   0.36      width of the tap Activ (um), at least Cnt.a + 2 Cnt.c
                      (0.30)
==========  ========  ====================================================

==========  ===============================================================
Key         Value
==========  ===============================================================
``cell``    the cell's name
``width``   ``length``, plus 0.48 um of NWell for PMOS
``height``  ``width``, plus 0.48 um of NWell for PMOS
``tracks``  one track ``net side y x1 x2``, with side ``strap``, from 0 to
            the cell's width
``net``     ``VSS`` or ``VDD``
==========  ===============================================================

The shortest strap is 0.70 um, the Metal1 pad of one Via1 pair, which also
holds the 0.64 um that a pair of contacts needs. A width of an odd number
of grid steps puts the track and the contacts on the grid step below the
middle. Integer and real arguments draw the same cell.

Placement was checked on the generator tests ``tap_strap-beside-nmos`` and
``tap_strap-beside-pmos``, which Magic's DRC finds clean:

- An NMOS strap may stand 0.30 um from an NMOS row, the space the block
  keeps between rows, above or below it.
- A PMOS strap 0.30 um from a PMOS row would break NW.b (0.62 um), so it
  abuts the row and shares its NWell.
- The strap's Metal1 is wider than 0.3 um at the default width, so Metal1
  that runs beside it for over 1 um must keep 0.22 um away (M1.e).

A 20 um strap of each type, and the straps beside a row of each type as
above, were put through the kit's DRC deck once, outside the build, and
were clean. The NMOS row alone showed LU.b. No test cell holds a strap, because one would
need an entry in the sign-off configuration of the library.

MIM arrays
----------

``aitbias::cap_array`` draws cap_cmim units of one size in rows and
columns, for decoupling. It paints the MIM layers itself, so no unit comes
from the kit's generator and none can turn into a cap_rfcmim. The cell's
origin is at its lower left.

- One Metal5 rectangle is the bottom plate of every unit. It reaches MIM.c
  (0.60 um) past the MIMs on the sides and at the top, and holds a bar of
  1.64 um below them that carries the pin BOT.
- Over each MIM the MIM contact stands 0.20 um inside the MIM edge, as the
  kit's own Magic generator draws it. Magic writes it as TopMetal1 and as
  Vmim cuts of 0.42 um, 0.84 um apart and centred, at least 0.36 um inside
  the contact, so 0.56 um inside the MIM, where MIM.d asks for 0.36 um.
- A TopMetal1 strap of 1.64 um (TM1.a) runs up the middle of each column
  from plate to plate and on to a TopMetal1 bar of 1.64 um across the cell,
  1.44 um above the top row's MIMs, which carries the pin TOP. The bar
  keeps TM1.b (1.64 um) from the top plates, which is more than MIM.e
  (0.60 um), and stands clear of the Metal5.
- MIMs stand 1.24 um apart by default, so that the top plates of
  neighbours keep TM1.b. MIM.b alone would allow 0.60 um.

===========  ========  ==================================================
Option       Default   Meaning
===========  ========  ==================================================
``name``     required  cell name
``w``        required  MIM width along x (um), at least 2.04
``l``        required  MIM length along y (um), at least 2.04, and
                       ``w`` times ``l`` at most 5625 um2 (MIM.g)
``rows``     required  units along y
``columns``  required  units along x
``space``    1.24      MIM edge to MIM edge (um), at least 1.24
``top``      ``TOP``   net and pin of the top plates
``bottom``   ``BOT``   net and pin of the bottom plate
===========  ========  ==================================================

=============  ============================================================
Key            Value
=============  ============================================================
``cell``       the cell's name
``width``,     the cell's size (um)
``height``
``terminals``  each net with the point of its pin, at the middle of its bar
``layers``     each net with its pin's layer, ``metal6`` (TopMetal1) or
               ``metal5``
``bars``       each net with its bar's box, where a router may land anywhere
``units``      rows times columns
``pitch``      the unit pitch along x and y
``mims``       the box around all MIMs
=============  ============================================================

The narrowest MIM, 2.04 um, is the one whose top plate is TM1.a wide, which
also holds a Vmim cut with MIM.d around it (1.14 um, the same as MIM.a).
Each refusal names the parameter and the rule:

- ``w`` or ``l`` under MIM.a (1.14 um) or under 2.04 um (TM1.a), or off the
  grid
- a unit over MIM.g (5625 um2)
- ``space`` under MIM.b (0.60 um) or under 1.24 um (TM1.b), or off the grid
- ``rows`` or ``columns`` not a whole number of at least 1
- ``top`` or ``bottom`` not a net name, or both the same

The generator tests (``cap_array-*``) hold each refusal just past its limit,
draw the narrowest MIM, the largest (75 x 75 um) and the closest space,
check a 2 x 3 array of 3 x 4 um units against the hand figures (12.68 x
14.56 um, straps at 1.28, 5.52 and 9.76 um), find every array clean in
Magic's DRC, and extract each to its cap_cmim units with the top plate
first. A plate of an odd count of grid steps puts its strap on the grid step
left of the middle. Integer and real arguments draw the same cell.

Note the following where the array is used:

- Magic's own DRC in its full style reports MIM.e wherever a strap leaves
  its plate across the MIM's rim of 0.20 um, as it does on an array from
  the kit's own generator (``guard 0``, ``tconnect 1``). The kit's deck
  finds no MIM.e in the test cells, and the generator tests count Magic's
  errors in its default style.
- The kit's deck measures the slot rule Slt.c (30 um) on metal outside the
  MIMs only. At the default space no metal of the array outside its MIMs
  is wider than 2.24 um (the bottom bar with the plate's margin), whatever
  the unit size, and only a space of 30 um or more would reach the rule.
- Via4 onto the Metal5 plate must stay 0.81 um from any MIM, by Magic's
  rule MIM.i. The bottom bar and margin give 2.24 um below the bottom row,
  so such vias belong in the lower part of the bar.

Test cells
----------

Each mirror sits in its own guard ring with its rail tapped onto both sides
of the ring, and every port is labelled on Metal2 at the left edge. Each
resistor string sits in a p+ ring on VSS with both end dummies tied to the
ring. Its ends and taps are labelled on Metal2 at the nearer of the bottom
and top edges, and VSS at the left edge. Each MIM array is the generator's
own cell, with TOP on TopMetal1 and BOT on Metal5 at the middle of their
bars.

==================  =====  ============  ===========  ==========================
Cell                Type   Finger W/L    Ratio        Row
==================  =====  ============  ===========  ==========================
nmirror_1_4_w1      NMOS   1.0 / 1.0     1:4          ``DDDBBBBAABBBBDDD``
nmirror_1_4_w2      NMOS   2.0 / 1.0     1:4          as above
ncascode_1_1_2_w1   NMOS   1.0 / 1.0,    1:1:2        ``DDDCCAABBCCCCBBAACCDDD``,
                           cascode 0.5                cascode row in pairs
ncascode_1_1_2_w2   NMOS   2.0 / 1.0     1:1:2        as above
pmirror_1_4_w1      PMOS   1.0 / 1.0     1:4          ``DDDBBBBAABBBBDDD``
pmirror_1_4_w2      PMOS   2.0 / 1.0     1:4          as above
rstring_20k         rppd   0.5 / 9.46    4 in series  one dummy each side,
                                                      about 20 kohm
rstring_50k         rppd   1.0 / 19.075  10 in        as above, about
                                         series       50 kohm, taps T1 after
                                                      3 units, T2 after 6
cmim_2x2_w10        MIM    10 / 10       2 x 2        606 fF by the model,
                                                      22.44 x 26.56 um
cmim_3x4_w7         MIM    7 / 7         3 rows of 4  895 fF by the model,
                                                      32.92 x 28.80 um
==================  =====  ============  ===========  ==========================

The 1:4 cells have two fingers of reference and eight of output, the 1:1:2
cells four, four and eight, so that every device reads source, drain,
source in pairs. Each dummy has its gate, source and drain on one net, so
LVS drops it as a shorted device.

The two resistor strings prove the generator at one and at three contacts a
head, and ``rstring_50k`` proves a tap on a top link (T1) and on a bottom
link (T2). Each dummy has both heads on its net, so LVS drops it as a
shorted device. Units stand Sal.c + Sal.d (0.40 um) apart, so the SalBlock
and the EXTBlock of a string each merge into one rectangle.

The two MIM arrays prove the generator with one strap between rows and
with two, and with two and four columns on the top bar. Neither has a
guard ring. Nothing in them reaches the substrate (no Activ, no well), so
no device body needs a tie and LU.b has no N+ area to measure, and a ring
would add a third port that an array over a block does not want. Sign-off
ties the untied substrate to ground, so the top plate's capacitance to the
substrate counts in the value error as it would over a substrate on VSS.
