# Mimbit: build, simulate and sign off.
#
#   make netlists   the generated netlists (sequencer from RTL; ota1 from the sizing tables)
#   make sizing     the area-constrained FoM sizing of ota1 -> spice/ota1.spice
#   make convert    the whole macro converting +-0.25 V at the typical corner
#   make test       the project's own tests, then signoff run on each configuration
#
# Simulation output goes under build/ only.

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TT   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists seq sizing sizing-tables convert pytest signoff test clean dr10

all: netlists

netlists: seq sizing

# ---- sequencer: RTL -> sg13g2_stdcell -> SPICE ----
seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv rtl/seq.ys tools/json2spice.py
	mkdir -p build/seq
	sed "s#{LIB}#$(LIB_TT)#" rtl/seq.ys > build/seq/seq.ys
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s build/seq/seq.ys
	$(PYTHON) tools/json2spice.py build/seq/seq.json $(STDCELL)/spice/sg13g2_stdcell.spice seq $@

# ---- ota1 sizing ----
sizing-tables:
	$(PYTHON) -m sizing.tables

sizing:  # writes spice/ota1.spice from the committed tables
	$(PYTHON) -m sizing.fom

# ---- the main job: conversion at the typical corner ----
convert: netlists
	signoff sim signoff/mimbit.toml mod --corner tt --out build/convert

# ---- tests ----
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@echo "== signoff/pending (what is not met or not built yet) =="
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build

# ---- design review DR10 (a recorded run, not part of make test) ----
dr10: seq
	bash tests/dr10.sh
