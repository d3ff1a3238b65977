# aitbias-primitives

aitbias-primitives is a Tcl package of parameterised layout generators for Magic on the IHP SG13G2 kit, drawn with the 1.2 V devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). The generators draw transistor fingers from Magic's own layers, so ratio arrays and common-centroid patterns can share diffusion, and every generator returns the location of each terminal so that a block's assembly script can route without reading the layout back.

The library is proved on a MOS-only self-biased current reference (`iref`), which must meet its locked specification over corners and mismatch, be clean in DRC and LVS, and still meet it after extraction. A NOR-type CAM array biased from `iref` follows.

## The library

| Generator | Draws | Status |
|---|---|---|
| `aitbias::mos_row` | a row of gate fingers with shared diffusion, one device letter a finger (`AABB`, or `AA\|BB` for a break asked for); a break goes in where neighbours cannot share a strip, with a dummy on each side, and every island gets dummies at both ends, tied to their strip. Returns each device's mean stress figure, centroid and source sides; a PMOS row keeps 3 um of NWell beyond its gates. Its strip nets run on Metal2 tracks below the diffusion, or over it with `strip_tracks over`, which makes the row lower by the tracks the diffusion holds. `aitbias::mos_row_plan` takes the same options and returns the plan without drawing, and `aitbias::mos_row_paint` draws a plan as its own cell | built |
| `aitbias::mirror` | a current mirror from a ratio list (`{1 4}`, `{1 1 2}`) in common centroid, in pairs of fingers of one device (source, drain, source), with end dummies and an optional cascode row. Unless given, the fingers a unit are the fewest of 2, 4 and 8 that give a common-centroid order without diffusion breaks, and the end dummies the fewest from 2 to 8 that bring the devices' stress figures within 0.05 1/um; the returned dict gives both. Refuses a row whose devices differ by more than 0.05 1/um in stress figure or a quarter pitch in centroid, and a request that no choice draws, naming each choice tried | built |
| `aitbias::guard_ring` | a closed p+ ring on VSS around NMOS, or an n+ ring in NWell on VDD around PMOS, 2 um from its box unless told | built |
| `aitbias::tap_strap` | a straight p+ tap on VSS or n+ tap in NWell on VDD to cross a block between rows, under Metal1, with a Metal2 track along its centre tied down by Via1 pairs every 2 um | built |
| `aitbias::route` | straps, via stacks of two cuts a level, and pin labels on Metal2 | built |
| `aitbias::resistor_string` | equal rppd units in series, side by side, with end dummies tied to one net, Metal1 links alternately at top and bottom, and taps between units | built |
| `aitbias::cap_array` | cap_cmim units in rows and columns, bottom plates joined on one Metal5 plate with its bar, top plates strapped on TopMetal1 to a bar, both bars labelled (TOP and BOT by default); refuses units, counts and spacings outside the MIM and TopMetal1 rules | built |
| `aitbias::diffpair` | common-centroid pairs | not built yet |

Rules come from `lib/rules.tcl`, one entry a rule with its section of the SG13G2 Layout Rules. A bad parameter stops a generator with a message that names the parameter and the rule, before anything is drawn:

    % aitbias::mirror name m type nmos w 0.1 l 1 ratio {1 4}
    aitbias::mirror: w = 0.1 is under 0.15 um (Act.a, SG13G2 Layout Rules section 5.5 Activ)

A mirror in its ring, as in `cells/primitives/mirrors.tcl`, which also
widens the clearance where the mirror's Metal1 or NWell needs it:

    package require aitbias
    set core [aitbias::mirror name m12 type nmos w 1.0 l 1.0 ratio {1 2}]
    set ring [aitbias::guard_ring name m12_ring type nmos box [dict get $core active]]

The mirror took two fingers a unit and three end dummies, since with two
the reference's stress figure reads 0.055 1/um below the output's:

    % list [dict get $core units] [dict get $core dummies] [dict get $core order]
    2 3 BBAABB

A value given for `units` or `dummies` is used as given. The generator test
`readme-examples` runs the examples of this section as written.

Every strip, gate and jumper lands on its track with two cuts, so a gate must be at least 0.3 um long.

Magic writes rppd without the EXTBlock layer (111/0), so its GDS goes to `build/gds/raw/` and `lib/extblock.py` adds EXTBlock over every rppd on the way to `build/gds/`, which is what sign-off and the own checks read.

The library's own datasheet, with the limits of its test cells, is in `doc/primitives.rst`. The reference block's design notes, with the studies behind each part and its figures after extraction, are in `doc/iref.rst`. The plan's review findings and where each is covered are in `doc/design_review.rst`.

## Own checks

`checks/guard_rings.py` reads a GDS and reports every MOS gate that is not inside a closed guard ring of the right kind on the right net: a p+ ring on VSS for NMOS, an n+ ring on VDD for PMOS. A gate is GatPoly over Activ of its own kind, so poly across a tap is no device. A ring is tap Activ with the gate poly cut out, parts narrower than Act.a taken away, and shapes that touch only at a corner kept apart. The ring must share the device's body: the same NWell for PMOS, and for NMOS the same p-well over nBuLay, or else the substrate. Its net is traced from the Activ through every metal up to TopMetal2 and named by the top cell's labels on the text and pin layers of each, since a sub-cell's port name is only an alias there. `make check-rings` runs it on every built layout with MOS devices, and `make bench-checks` times it on arrays of 400 to 6400 ringed cells.

Two of the kit's rules are also measured by own scripts, besides the kit's DRC deck. Both read a GDS, a cell and the kit's KLayout layer table (`sg13g2.lyp`, or `--layers`), print a figure for each rule with its location and then each violation, exit 1 on a violation and 2 when they cannot measure.

- `checks/latchup.py` measures LU.b (SG13G2 Layout Rules section 7.2): every point of N+ Activ outside NWell must lie within 20 um of a substrate tie, a p+ Activ outside NWell with a contact. It prints the largest distance, exact at the corners of the N+ area and within 1 nm elsewhere, and each N+ part past the limit. The kit's deck flags only an N+ area that no tie reaches at all, so an area that a tie reaches at one end passes the deck and not this measurement.
- `checks/wide_spacing.py` measures the space beside wide lines: on Metal1 wider than 0.3 um 0.22 um, on Metal2 to Metal5 wider than 0.39 um 0.24 um, over a parallel run above 1 um (M1.e, Mx.e, sections 5.16 and 5.17); 0.6 um where width and run pass 10 um (M1.f, Mx.f); and 5 um beside TopMetal2 wider than 5 um over a run above 50 um (TM2.bR, section 5.25). It prints the least space for each rule within 10 um (20 um on TopMetal2), or names the rule when a layout has no line wide enough for it.

`make check-layout` runs both on every built layout.

## Set-up on a fresh machine

    make          # every layout and netlist into build/
    make test     # own tests, the own layout checks, signoff run on every configuration, then the open items

`make test` fails unless `signoff/primitives.toml` ends SIGNOFF PASS and `signoff/iref.toml` ends SIGNOFF PASS or SIGNOFF OPEN. Four more targets serve the design notes and are not tests:

- `make study` reruns the design studies of `doc/iref.rst` on the schematics, among them the sizing study of the compact block on the first built schematic (`bench/iref/study/built/`) and the block's own (`bench/iref/study/compact.py`), the area study on the drawn block (`area.py block`, its box, devices, routing metal and LU.b distance), and `make rows`.
- `make rows` draws the block's devices in rows with the library, without routing, and measures their area (`ROWS_SCHEMATIC=bench/iref/study/built` for the first built sizes).
- `make picture` renders the built block to `doc/iref_block.png` on a white background (`bench/iref/study/picture.py`).
- `make crossings` runs the block's benches on the extracted block at the crossed corners, ss transistors with bcs resistors and ff with wcs (`signoff/crossings.toml`), and judges each figure against its row's limit.

`.ci/run` does the same with an empty HOME, and installs what a fresh machine lacks first.

The tools used are Magic, KLayout (its Python module, in the Python that `$PYTHON_EXE` names), netgen, ngspice, and tclsh with tcllib. The kit is ihp-sg13g2 under `$PDK_ROOT`. Where one of the tools is missing, `.ci/run` installs Debian's package of it (magic, netgen-lvs, ngspice, klayout, tcllib), and the klayout module from PyPI.

## Sign-off

The project's sign-off is `signoff`, a tool the project needs that is already installed on the machine. `make test` runs `signoff run` on `signoff/primitives.toml` and `signoff/iref.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item listed in `signoff/pending`, which `make test` prints last, and nothing in that state is released.

| Configuration | Holds | Expected now |
|---|---|---|
| `signoff/primitives.toml` | the generator test cells and the library's datasheet rows | SIGNOFF PASS |
| `signoff/iref.toml` | the reference block, with the locked specification `signoff/iref.limits.toml`, and its own rows for each loop's settling, the injectors' leakage and the temperature stage's gain, and three faults (`guard_ring_deleted`, `n_ratio_missized`, `loop2_startup_removed`) | SIGNOFF OPEN: the block passes DRC and LVS; its rows are measured after extraction, and the one binding row not met (the line slope under mismatch, out of reach inside the box) and the uncaught fault `loop2_startup_removed` are listed in `signoff/pending` |
| `signoff/crossings.toml` | `signoff/iref.toml` with the two crossed corners, for `make crossings` only | not run by `make test` |

## Repository layout

| Path | Holds |
|---|---|
| `lib/` | the Tcl package `aitbias` |
| `cells/build.tcl` | builds one cell of either folder below |
| `cells/primitives/` | test cells of each generator, with hand-written netlists |
| `cells/iref/` | the reference block: its hand-written schematic by parts (loops, subtractor, temperature stage, output mirror, and `iref.spice`), and `block.tcl`, which draws the devices in rows of one type and length, places them in two rings and routes them |
| `bench/` | ngspice testbenches; `bench/iref/study/` holds the design studies |
| `checks/` | own layout checks (`guard_rings.py`, `latchup.py`, `wide_spacing.py`) |
| `signoff/` | configurations, the locked limits, `pending` |
| `tests/` | own tests, `cases/` (own inputs), `faults/` (deliberate test bugs) |
| `doc/` | datasheets and design notes |
