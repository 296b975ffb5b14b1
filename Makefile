# Doubler build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := clock_gen comparator control pump_core divider reservoir
SOURCES := $(wildcard $(CELLS:%=cells/src/%.cir))
BUILT := $(SOURCES:cells/src/%.cir=%)

.PHONY: all setup schematics netlists layout rules picture test regulation clean

# keep the generated schematics and symbols
.SECONDARY:

all: netlists

# draw the schematics from the device lists
schematics: $(BUILT:%=cells/%.sch)

cells/%.sch cells/%.sym: cells/src/%.cir tools/draw_schematic.py
	python3 tools/draw_schematic.py $< cells

# netlist every leaf cell with the kit's xschemrc
netlists: $(BUILT:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -x -q -o build/netlist $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# draw the pump core with the kit's device generators
layout: build/layout/pump_core.mag

build/layout/pump_core.mag: layout/pump_core.tcl
	rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl build/layout \
	    </dev/null >build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep '^pump_core:' build/layout.log
	@test -s build/layout/pump_core.gds || (echo "no GDS written, see build/layout.log"; exit 1)

# own rule scripts on the drawn core
rules: layout
	python3 tools/rule_latchup.py build/layout/pump_core.gds
	python3 tools/rule_wide_spacing.py build/layout/pump_core.gds

# picture of the drawn core for the documents
picture: doc/pump_core_layout.png

doc/pump_core_layout.png: build/layout/pump_core.mag tools/plot_layout.py
	python3 tools/plot_layout.py build/layout/pump_core.gds $@

# install the Python packages the measurements import
setup:
	@python3 -c 'import numpy, scipy, pytest, klayout.db' 2>/dev/null || python3 -m pip install -q numpy scipy pytest klayout

test: setup netlists
	python3 -m pytest -q tests

# main job: regulation at the typical corner
regulation: setup netlists
	signoff sim signoff/doubler.toml regulation --corner tt --samples 0 -j 3

clean:
	rm -rf build
