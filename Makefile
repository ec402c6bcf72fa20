# zapkhn build, simulation and sign-off
CONFIG := signoff/zapkhn.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= typ
SEED ?= 0
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
GDS := $(foreach cell,ddcc bias lshift core zapkhn,build/layout/$(cell).gds)
LAYOUT := $(GDS) build/layout/zapkhn.lef
KLAYOUT_PYTHON = "$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"

.PHONY: all test pytest rules signoff sim wake mc handcalc plots layout drc lvs pex model-check sweep-thd duty-cycle flow seqbench
.DELETE_ON_ERROR:

all: $(VENV)/bin/python build/rtl/zapkhn_seq.vvp build/model/zapkhn.osdi

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest

build/rtl/zapkhn_seq.vvp: rtl/zapkhn_seq.sv tb/zapkhn_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s zapkhn_seq_cosim -o $@ tb/zapkhn_seq_cosim.sv rtl/zapkhn_seq.sv

build/model/zapkhn.osdi: model/zapkhn.va
	mkdir -p build/model
	openvaf $< -o $@

test: all pytest rules signoff

pytest: all
	python3 -m pytest -q tests

# every configuration except the limits files that they include; zapkhn_core judges the drawn core
signoff: all $(LAYOUT)
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config; \
	done

sim: all $(LAYOUT)
	signoff sim $(CONFIG) ac noise thd --corner $(CORNER) $(AT)

wake: all $(LAYOUT)
	signoff sim $(CONFIG) wake --corner $(CORNER) $(AT)

mc: all $(LAYOUT)
	signoff sim $(CONFIG) mc --seed $(SEED)

handcalc: all $(LAYOUT)
	signoff sim $(CONFIG) ddcc_v ddcc_i ac --corner $(CORNER) $(AT)
	python3 -m zapkhn.handcalc build/signoff/zapkhn.sim.ddcc_v+ddcc_i+ac/spec

# datasheet plots from the last whole sign-off run
plots: all
	$(VENV)/bin/pip install --quiet matplotlib
	python3 -m zapkhn.plots build/signoff/zapkhn/spec doc

# drawn cells and the macro's LEF into build/layout/, pictures of ddcc, core and zapkhn into doc/
# layout/core.py reads its devices from the spice/ netlists, so any of them redraws every cell
layout: $(LAYOUT)

$(LAYOUT) &: layout/core.py $(wildcard spice/*.sp)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd doc=doc

lvs pex: $(LAYOUT)
	signoff run signoff/zapkhn_core.toml --only $@
	signoff run signoff/zapkhn_macro.toml --only $@

# LU.b and the wide-line spacing by the own script, which the sign-off cannot run
rules: $(LAYOUT)
	set -e; for gds in $(GDS); do $(KLAYOUT_PYTHON) layout/rules.py $$gds; done

drc: rules
	signoff run signoff/zapkhn_core.toml --only drc
	signoff run signoff/zapkhn_macro.toml --only drc

# model fitted to the extracted ddcc at one corner, its LP cutoff against the core and its wake
model-check: all $(LAYOUT)
	signoff sim $(CONFIG) model model_wake --corner $(CORNER)

# the sequencer's self-checking bench against the model and its reset test, into build/seqbench
seqbench:
	python3 tb/seqbench.py --corner $(CORNER)

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	python3 flow/run.py

# long THD sweep on the model at typ and its worst corner, with transistor points beside it
sweep-thd: all $(LAYOUT)
	$(VENV)/bin/pip install --quiet matplotlib
	python3 -m zapkhn.sweep thd

# 1,000 EN cycles at 10 % duty on the model at typ, without the sequencer
duty-cycle: all $(LAYOUT)
	python3 -m zapkhn.sweep duty
