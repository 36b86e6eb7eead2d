# Pulmira build: netlists, model, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test convert signoff crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a $HOME/.xschem, and runs started together need the memory undo
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; cat $@.log; exit 1; }

# Python packages, installed once into build/venv
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

# the whole modulator at the typical corner, by hand, both inputs side by side
convert: netlists $(PYTHON)
	$(PYTHON) benches/convert.py 0.3 -0.3

test: netlists $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/pulmira.toml

# shortest benches at the crossing corners, by hand, CONVERT=0 leaves out the convert runs
crossings: netlists $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/crossings.py $(if $(filter 0,$(CONVERT)),--no-convert)

clean:
	rm -rf build
