SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise p1db dc stability function model
CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot

.PHONY: check test layout signoff typical datasheet attenuator-corners compare-switch compare-attenuator hbt-nodes rc-check overdrive-grid

# Tests, then the whole sign-off of every configuration, then the open items
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== runs and core-minutes of each bench"; $(PYTHON) benches/cost.py build/signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# GDS of the drawn cells, from the layout script, and their extractions with the switch fingers merged
layout:
	$(PYTHON_EXE) layout/vga_core.py
	$(SIGNOFF) extract signoff/vga_attenuator.toml vga_attenuator
	$(SIGNOFF) extract signoff/vga_input_stage.toml vga_input_stage
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/vga_attenuator.spice build/merged/vga_attenuator.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/vga_input_stage.spice build/merged/vga_input_stage.spice

# One worker a core, because CI runs on 8 cores and is held to its wall time. Eight workers slow each ngspice run
# to about 1.4 times its CPU time alone (the function bench at fast_hot, 205 s against 149 s), which the
# core-minutes of the check include.
JOBS ?= $(shell nproc)

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

# The whole IP at the typical corner, without mismatch samples, every bench at once, then signoff's table
typical: layout
	@rm -rf build/typical
	$(SIGNOFF) sim signoff/vga.toml $(BENCHES) --corner typical --samples 0 -j 6 --out build/typical
	@cat build/typical/spec/table.md

# The datasheet and its plots, from the runs that the last make check left in build/signoff and the last
# make rc-check in build/rc
# make passes the names through the environment, so that the shell takes their backquotes as text.
datasheet: export DATASHEET_RUN = $(RUN)
datasheet: export DATASHEET_RC_RUN = $(RC_RUN)
datasheet:
	$(PYTHON) doc/datasheet.py --run "$$DATASHEET_RUN" --rc-run "$$DATASHEET_RC_RUN"

# The attenuator alone at the five corners
attenuator-corners:
	$(SIGNOFF) sim signoff/vga.toml attenuator --corner $(CORNERS) --samples 0 -j 5

# One bypass switch between 50-ohm ends: schematic, Magic's netlist and the merged netlist at five corners
compare-switch:
	layout/compare_switch.sh

hbt-nodes:
	$(PYTHON) benches/hbts.py

# The attenuator between its real ends, schematic against extracted, five corners
compare-attenuator: layout
	$(SIGNOFF) sim signoff/vga_attenuator.toml attenuator_loaded --corner $(CORNERS) --schematic -j 5 --out build/compare/schematic
	$(SIGNOFF) sim signoff/vga_attenuator.toml attenuator_loaded --corner $(CORNERS) -j 5 --out build/compare/extracted

# Both drawn cells with their wire resistance: noise at slow_hot, and ac with its mismatch samples at fast_cold
# and slow_hot. signoff's table of each run is printed and kept in build/rc.
rc-check: layout
	@rm -rf build/rc; status=0; \
	$(SIGNOFF) sim signoff/rc/vga_rc.toml noise --corner slow_hot --samples 0 --out build/rc/noise || status=1; \
	$(SIGNOFF) sim signoff/rc/vga_rc.toml ac --corner fast_cold,slow_hot -j 8 --out build/rc/ac || status=1; \
	cat build/rc/noise/spec/table.md build/rc/ac/spec/table.md; exit $$status

# A -10 dBm burst at every code and band frequency, five corners, with the gain's recovery after it. signoff's
# figures of each run are kept in build/overdrive_grid.
overdrive-grid: layout
	@rm -rf build/overdrive_grid
	$(SIGNOFF) sim signoff/vga.toml overdrive_grid --corner $(CORNERS) --samples 0 -j 5 --out build/overdrive_grid
