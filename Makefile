# Pulmira build: netlists, model, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test convert signoff crossings clean layout png model amplitude tone tone-spice tone-model dcsweep datasheet inputcm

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
build/netlist/integ1_core.spice: spice/integ1_core.spice build/netlist/amp.spice build/netlist/cmfb.spice build/netlist/tgate.spice build/netlist/tgate_wide.spice build/netlist/tgate_small.spice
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
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

# the whole modulator at the typical corner, by hand, both inputs side by side, on the first
# integrator's core extracted from its layout as sign-off simulates it
convert: netlists build/extracted/integ1_core.spice $(PYTHON)
	$(PYTHON) benches/convert.py 0.3 -0.3

build/extracted/integ1_core.spice: build/layout/integ1_core.gds build/netlist/integ1_core.spice
	signoff extract signoff/integ1.toml integ1_core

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

# long records and the datasheet, by hand and not in CI
# dcsweep and the power record simulate the cells and the typical header of a sign-off convert run
# at tt, so the first integrator is its extraction. The header's own din is dropped so that each
# deck's din holds. tone and inputcm set up the same view by hand at their corner.
RECORDS := build/records
TYPICAL := $(RECORDS)/convert_tt/spec/convert/tt_din_0.3
RECORD_ENV := SIGNOFF_NETLIST=$(abspath $(TYPICAL))/cells.spice SIGNOFF_HEADER=$(abspath $(RECORDS))/typical.spice
SIGNOFF_TOOL := PATH=$(abspath $(VENV))/bin:$$PATH signoff
MODEL_RUN := $(RECORDS)/model_tt
SIGNOFF_RUN ?= build/signoff/pulmira

$(RECORDS)/typical.spice: $(NETLISTS) build/layout/integ1_core.gds | $(PYTHON)
	rm -rf $(RECORDS)/convert_tt && mkdir -p $(RECORDS)
	-$(SIGNOFF_TOOL) sim signoff/pulmira.toml convert --corner tt --samples 0 --out $(RECORDS)/convert_tt -j 2 \
		>$(RECORDS)/convert_tt.log 2>&1
	@grep -q '^convert tt din=0.3: decoded_fs' $(RECORDS)/convert_tt.log && test -s $(TYPICAL)/cells.spice \
		|| { tail -20 $(RECORDS)/convert_tt.log; exit 1; }
	grep -v '^\.param din=' $(TYPICAL)/header.spice >$@

# the model bench at a corner leaves the parameters and the gain fit that the records use
$(RECORDS)/model_%/done: signoff/pulmira.toml $(NETLISTS) $(wildcard model/*.sv pulmira/model.py) | $(PYTHON)
	$(MAKE) model
	rm -rf $(RECORDS)/model_$* && mkdir -p $(RECORDS)
	-$(SIGNOFF_TOOL) sim signoff/pulmira.toml model --corner $* --samples 0 --out $(RECORDS)/model_$* -j 2 \
		>$(RECORDS)/model_$*.log 2>&1
	@cat $(RECORDS)/model_$*.log
	@grep -q 'sndr_db' $(RECORDS)/model_$*.log && find $(RECORDS)/model_$* -name params.txt | grep -q . \
		&& find $(RECORDS)/model_$* -name fit.csv | grep -q . \
		|| { echo "the model bench printed no sndr_db or left no params.txt or fit.csv under $(RECORDS)/model_$*"; exit 1; }
	touch $@

# 8192 clocks of a -6 dBFS tone on transistors take about 3.3 hours of one core at each corner with the
# tone's fine timestep guard. The model half runs even when the transistor half fails, so that
# the record holds the failure, and then make fails.
CORNER ?= tt
TONE_RUN := $(RECORDS)/tone_$(CORNER)

tone:
	-$(MAKE) tone-spice CORNER=$(CORNER)
	$(MAKE) tone-model CORNER=$(CORNER)

tone-spice: netlists build/extracted/integ1_core.spice | $(PYTHON)
	rm -f $(TONE_RUN)/spice.txt $(TONE_RUN)/bits.txt
	$(PYTHON) benches/tone.py spice --corner $(CORNER)

# the model half alone, on what tone-spice left
tone-model: $(RECORDS)/model_$(CORNER)/done
	$(PYTHON) benches/tone.py model --corner $(CORNER) --model-run $(RECORDS)/model_$(CORNER)

# convert at din = +0.3 with the inputs centred at 0.55 V and 0.65 V, at typical and slow
INPUTCM_RUN ?= $(RECORDS)/inputcm

inputcm: netlists build/extracted/integ1_core.spice $(PYTHON)
	$(PYTHON) benches/inputcm.py --folder $(INPUTCM_RUN)

dcsweep: $(RECORDS)/typical.spice
	$(RECORD_ENV) $(PYTHON) benches/dcsweep.py

# the power record is kept once made, since it takes a transient of its own
doc/records/power.csv: | $(PYTHON)
	$(MAKE) $(RECORDS)/typical.spice
	$(RECORD_ENV) $(PYTHON) doc/datasheet.py record-power

datasheet: $(MODEL_RUN)/done doc/records/power.csv | $(PYTHON)
	$(PYTHON) doc/datasheet.py --signoff-run $(SIGNOFF_RUN) --model-run $(MODEL_RUN) $(if $(SIGNOFF_LABEL),--label "$(SIGNOFF_LABEL)")

clean:
	rm -rf build
