# Pulmira build: netlists, model, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test convert signoff crossings clean layout png model amplitude

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a $HOME/.xschem, and runs started together need the memory undo
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }

# first integrator's core, drawn by Magic from the kit's generators
# Magic writes every generated cell beside the top cell, so it runs in a fresh folder.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/integ1_core.gds build/netlist/integ1_core.spice

build/layout/integ1_core.gds: layout/integ1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integ1.tcl >integ1.log 2>&1
	@grep -q '^integ1_core:' build/layout/integ1.log && test -s $@ || { tail -20 build/layout/integ1.log; rm -f $@; exit 1; }

# the schematic that LVS compares against: the core with the leaves it instantiates
build/netlist/integ1_core.spice: spice/integ1_core.spice build/netlist/amp.spice build/netlist/cmfb.spice build/netlist/tgate.spice build/netlist/tgate_wide.spice
	cat $^ >$@

# doc/integ1_layout.png is generated from the drawn layout by this rule
png: build/layout/integ1_core.gds
	klayout -zz -r layout/png.py -rd gds=build/layout/integ1_core.gds -rd png=doc/integ1_layout.png \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# real-number model, compiled by Icarus
model: build/model/pulmira.vvp

build/model/pulmira.vvp: model/pulmira.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Python packages, installed once into build/venv
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

# the whole modulator at the typical corner, by hand, both inputs side by side
convert: netlists $(PYTHON)
	$(PYTHON) benches/convert.py 0.3 -0.3

test: netlists model $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/pulmira.toml

# shortest benches at the crossing corners, by hand, CONVERT=0 leaves out the convert runs
crossings: netlists $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/crossings.py $(if $(filter 0,$(CONVERT)),--no-convert)

# SNDR against amplitude on the model at each corner, recorded in doc/records/sndr_amplitude.csv
amplitude: netlists layout model $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/amplitude.py

clean:
	rm -rf build
