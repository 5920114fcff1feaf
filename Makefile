# ----------------------------------------------------------------------
# Makefile  Donquad simulation, tests and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout extract layout-plot check crossings-trim plots clean

# filter at tt, code 32, both ranges, on the extracted VDTA and trim DAC
sim: extract
	$(SIGNOFF) sim signoff/donquad.toml response --corner tt

test:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# drawn blocks, one Magic script each in layout/, into build/gds
# Each block has its own configuration signoff/BLOCK.toml, and make extract
# writes the merged netlist build/merged/CELL.spice of each of its cells,
# which every filter bench simulates. A script may draw more than one cell
# (sf_buffer draws one for each output), so the cells are listed apart.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := vdta trim_dac cap_pair sf_buffer range_hold
CELLS   := vdta trim_dac cap_pair sf_buffer_lp sf_buffer_bp sf_buffer_hp range_hold

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds
	rm -f $(CELLS:%=build/gds/%.gds)
	@for block in $(DRAWN); do \
	  echo "magic layout/$$block.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl < /dev/null > build/magic-$$block.log 2>&1 \
	    || { tail -20 build/magic-$$block.log >&2; exit 1; }; \
	done
	@for cell in $(CELLS); do \
	  test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds" >&2; exit 1; }; \
	  $(PYTHON) layout/resistor_layers.py build/gds/$$cell.gds || exit 1; \
	done

# extracted blocks with their parallel fingers merged
# Emptying merged makes signoff extract write Magic's netlist rather than
# the merged one that the configurations name.
extract: layout
	mkdir -p build/merged
	@for block in $(DRAWN); do \
	  $(SIGNOFF) extract -D merged= --to build/magic signoff/$$block.toml || exit 1; \
	done
	@for cell in $(CELLS); do \
	  $(PYTHON) -m donquad.merge_fingers build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# picture of the drawn VDTA for the datasheet
layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/vdta.gds doc/vdta_layout.png --width 700

# the pending list is printed whole whatever the verdict, because signoff
# shows only its keys with a colon
check: test extract
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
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
