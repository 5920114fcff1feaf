# ----------------------------------------------------------------------
# Makefile  Donquad simulation, tests and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout macro extract layout-plot check crossings-trim plots clean

# filter at tt, code 32, both ranges, on the extracted blocks and top-level wiring
sim: extract
	$(SIGNOFF) sim signoff/donquad.toml response --corner tt

test:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# drawn blocks, one Magic script each in layout/, into build/gds
# Each block has its own configuration signoff/BLOCK.toml. A script may draw
# more than one cell (sf_buffer draws one for each output), so the cells are
# listed apart. A fault that patches one block rebuilds only that block, with
# DRAWN and CELLS set on the command line; the top level is drawn again
# every time.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   = magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN   := vdta trim_dac cap_pair sf_buffer range_hold
CELLS   := vdta trim_dac cap_pair sf_buffer_lp sf_buffer_bp sf_buffer_hp range_hold

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds build/lef build/magic
	rm -f $(CELLS:%=build/gds/%.gds) build/gds/donquad.gds build/lef/donquad.lef build/magic/donquad_wiring.spice
	@for block in $(DRAWN); do \
	  echo "magic layout/$$block.tcl"; \
	  $(MAGIC) layout/$$block.tcl < /dev/null > build/magic-$$block.log 2>&1 \
	    || { tail -20 build/magic-$$block.log >&2; exit 1; }; \
	done
	@for cell in $(CELLS); do \
	  test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds" >&2; exit 1; }; \
	  $(PYTHON) layout/resistor_layers.py build/gds/$$cell.gds || exit 1; \
	done
	@echo "magic layout/donquad.tcl"
	@$(MAGIC) layout/donquad.tcl < /dev/null > build/magic-donquad.log 2>&1 \
	  || { tail -20 build/magic-donquad.log >&2; exit 1; }
	@test -s build/gds/donquad.gds || { echo "layout: no build/gds/donquad.gds" >&2; exit 1; }
	@test -s build/lef/donquad.lef || { echo "layout: no build/lef/donquad.lef" >&2; exit 1; }
	$(PYTHON) layout/wiring.py build/gds/donquad.gds build/gds/donquad_wiring.gds
	@$(MAGIC) layout/wiring.tcl < /dev/null > build/magic-wiring.log 2>&1 \
	  || { tail -20 build/magic-wiring.log >&2; exit 1; }
	@test -s build/magic/donquad_wiring.spice || { echo "layout: no build/magic/donquad_wiring.spice" >&2; exit 1; }

# the hard macro: GDS and LEF of the top level in build/gds and build/lef
macro: layout

# extracted blocks with their parallel fingers merged, and the netlist that
# every filter bench simulates: the blocks with the top level's own wiring
# Emptying merged makes signoff extract write Magic's netlist rather than
# the merged one that the configurations name. The top level is also
# extracted whole for its own configuration.
extract: layout
	mkdir -p build/merged
	@for block in $(DRAWN); do \
	  $(SIGNOFF) extract -D merged= --to build/magic signoff/$$block.toml || exit 1; \
	done
	@for cell in $(CELLS); do \
	  $(PYTHON) layout/merge_fingers.py build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	$(PYTHON) layout/top_netlist.py cells/donquad.spice build/magic/donquad_wiring.spice build/merged build/merged/donquad.spice
	$(SIGNOFF) extract -D merged= --to build/magic signoff/macro.toml donquad
	$(PYTHON) layout/merge_fingers.py build/magic/donquad.spice build/merged/donquad_flat.spice

# pictures of the drawn VDTA and top level for the datasheet
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/vdta.gds doc/vdta_layout.png --width 700
	$(PYTHON) layout/plot.py build/gds/donquad.gds doc/donquad_layout.png --width 700

# The drawn blocks' and the top level's configurations run side by side,
# each into its own log, before the filter's, which uses every core itself.
# The pending list is printed whole whatever the verdict, because signoff
# shows only its keys with a colon.
BLOCK_CONFIGS := $(filter-out signoff/donquad.toml,$(CONFIGS))

check: test extract
	@status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/check-$$name.rc; \
	  ( $(SIGNOFF) run $$config > build/check-$$name.log 2>&1; echo $$? > build/check-$$name.rc ) & \
	done; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check-$$name.log; \
	  test "$$(cat build/check-$$name.rc 2>/dev/null)" = 0 || { echo "check: $$config did not pass"; status=1; }; \
	done; \
	$(SIGNOFF) run signoff/donquad.toml || status=1; \
	echo; echo "signoff/pending (open rows and parts not built yet):"; \
	cat signoff/pending || status=1; \
	exit $$status

# trim bench at the four crossings, for the trim plot
crossings-trim:
	$(SIGNOFF) sim signoff/crossings/crossings.toml trim --corner fast_hot_low,slow_cold_bcs,fast_cold_wcs,fast_hot_wcs --samples 0 -j 2 --out build/signoff/crossings.trim

# datasheet plots into doc/plots
# They are drawn from the folders of the last check and crossings-trim, which
# must be run first, because plots starts no simulation.
plots:
	$(PYTHON) -m donquad.plots

clean:
	rm -rf build spec
