# Layouts, netlists and tests of aitbias-primitives

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT

MIRRORS = nmirror_1_4_w1 nmirror_1_4_w2 ncascode_1_1_2_w1 ncascode_1_1_2_w2 \
	pmirror_1_4_w1 pmirror_1_4_w2
STRINGS = rstring_20k rstring_50k
CAPS = cmim_2x2_w10 cmim_3x4_w7
PRIMITIVES = $(MIRRORS) $(STRINGS) $(CAPS)
IREF_CELLS = iref
LIBRARY = $(wildcard lib/*.tcl)
NGSPICE = PDK=ihp-sg13g2 ngspice -b

# Verdict each configuration must end with: the library is signed off, the
# reference block is still being built
CONFIGS = primitives:PASS iref:OPEN

.PHONY: all test unit check-rings check-layout signoff pending study rows picture crossings bench-checks clean

all: $(PRIMITIVES:%=build/gds/%.gds) $(IREF_CELLS:%=build/gds/%.gds)

# LAYOUTS
CELL_SCRIPTS = cells/build.tcl $(wildcard cells/primitives/*.tcl cells/iref/*.tcl)
$(PRIMITIVES:%=build/gds/raw/%.gds) $(IREF_CELLS:%=build/gds/raw/%.gds): build/gds/raw/%.gds: \
		$(CELL_SCRIPTS) $(LIBRARY) | build
	CELL=$* $(MAGIC) cells/build.tcl > build/$*.build.log 2>&1 || \
		{ cat build/$*.build.log; exit 1; }

# Magic's GDS lacks EXTBlock over rppd, so every layout passes through
# this step before sign-off reads it
build/gds/%.gds: build/gds/raw/%.gds lib/extblock.py lib/gds_file.py
	$(PYTHON_EXE) lib/extblock.py $< $@ --cell $*

.PRECIOUS: build/gds/raw/%.gds
build:
	mkdir -p build

# OWN CHECKS
# No prerequisite on the layouts, so a planted fault in a built file stays
# The check judges MOS gates, so the resistor and MIM test cells are left out
check-rings:
	@status=0; for cell in $(MIRRORS) $(IREF_CELLS); do \
		echo "$$cell:"; \
		$(PYTHON_EXE) checks/guard_rings.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# LU.b and the space beside wide lines, on every built layout
check-layout:
	@status=0; for cell in $(PRIMITIVES) $(IREF_CELLS); do \
		echo "$$cell:"; \
		$(PYTHON_EXE) checks/latchup.py build/gds/$$cell.gds --cell $$cell || status=1; \
		$(PYTHON_EXE) checks/wide_spacing.py build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# TESTS
test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	tests/run

signoff: all
	@status=0; for entry in $(CONFIGS); do \
		config=$${entry%%:*}; expected=$${entry#*:}; \
		start=$$(date +%s); \
		signoff run signoff/$$config.toml > build/signoff-$$config.log 2>&1; \
		tail -n 40 build/signoff-$$config.log; \
		echo "signoff $$config: $$(( $$(date +%s) - start )) s"; \
		last=$$(tail -n 1 build/signoff-$$config.log); \
		case "$$last" in \
			"SIGNOFF PASS"*) ;; \
			"SIGNOFF OPEN"*) [ "$$expected" = OPEN ] || status=1 ;; \
			*) status=1 ;; \
		esac; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# STUDIES
# Design studies of doc/iref.rst; not part of the tests. The area study reads the drawn block
study: $(IREF_CELLS:%=build/gds/%.gds) | build
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/
	cd build/study && $(NGSPICE) ../../bench/iref/study/stage_diode.spice
	$(PYTHON_EXE) bench/iref/study/loop1.py sizes
	$(PYTHON_EXE) bench/iref/study/loop1.py startup
	$(PYTHON_EXE) bench/iref/study/loop1.py hold
	$(PYTHON_EXE) bench/iref/study/loop1.py headroom
	$(PYTHON_EXE) bench/iref/study/loop2.py sizes
	$(PYTHON_EXE) bench/iref/study/loop2.py shares
	$(PYTHON_EXE) bench/iref/study/loop2.py scale
	$(PYTHON_EXE) bench/iref/study/stage.py attempts
	$(PYTHON_EXE) bench/iref/study/line.py
	$(PYTHON_EXE) bench/iref/study/area.py block build/gds/iref.gds
	for study in budgets detectors terms headroom spec mismatch shares lineshares levers; do \
		$(PYTHON_EXE) bench/iref/study/compact.py $$study || exit 1; \
	done
	$(MAKE) --no-print-directory rows
	$(MAKE) --no-print-directory rows ROWS_SCHEMATIC=bench/iref/study/built

# The block's devices in rows without routing, and their area; not part of the
# tests. ROWS_SCHEMATIC=bench/iref/study/built draws the first built sizes the
# same way
ROWS_SCHEMATIC ?= cells/iref
ROWS_OUT = build/rows/$(notdir $(patsubst %/,%,$(ROWS_SCHEMATIC)))
rows:
	mkdir -p $(ROWS_OUT)
	ROWS_SCHEMATIC=$(ROWS_SCHEMATIC) ROWS_OUT=$(ROWS_OUT) $(MAGIC) bench/iref/study/rows.tcl \
		> $(ROWS_OUT)/rows.log 2>&1 || { cat $(ROWS_OUT)/rows.log; exit 1; }
	$(PYTHON_EXE) bench/iref/study/area.py rows $(ROWS_OUT)

# Picture of the routed block for the notes; not part of the tests
picture: build/gds/iref.gds
	$(PYTHON_EXE) bench/iref/study/picture.py build/gds/iref.gds doc/iref_block.png

# The block at the crossed corners ss_bcs and ff_wcs, which the locked corners
# leave out. A measurement, not a test
crossings: all
	$(PYTHON_EXE) bench/iref/crossings.py

# Cost of the own checks on large arrays; a measurement, not a test
bench-checks:
	$(PYTHON_EXE) bench/checks/guard_rings_cost.py

clean:
	rm -rf build
