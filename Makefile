# Mimbit: build, simulate and sign off.
#
#   make netlists   the generated netlists (sequencer from RTL; ota1 from the sizing tables)
#   make layout     the drawn blocks' GDS (ota1, int1) under build/layout
#   make sizing     the area-constrained FoM sizing of ota1 -> spice/ota1.spice
#   make convert    the whole macro converting +-0.25 V at the typical corner
#   make test       the project's own tests, the layout rules script, then signoff run on each configuration
#   make crossings  every block's shortest bench at the five crossings (outside CI; docs/crossings.md)
#   make range      the model's DC transfer and input range at the three corners and over
#                   six mismatch samples, with the datasheet's model plots (outside CI; docs/range.md)
#   make seqbench   the sequencer's self-checking bench and reset test (Icarus)
#   make flow       the sequencer through the kit's stock OpenROAD flow (build/seqflow)
#
# Simulation output goes under build/ only.

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TT   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout rules crossings range seq seqbench flow sizing sizing-tables convert pytest signoff test clean dr10

all: netlists layout

netlists: seq sizing

# ---- sequencer: RTL -> sg13g2_stdcell -> SPICE ----
seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv rtl/seq.ys tools/json2spice.py
	mkdir -p build/seq
	sed "s#{LIB}#$(LIB_TT)#" rtl/seq.ys > build/seq/seq.ys
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s build/seq/seq.ys
	$(PYTHON) tools/json2spice.py build/seq/seq.json $(STDCELL)/spice/sg13g2_stdcell.spice seq $@

# ---- the drawn blocks: gdstk scripts with the kit's PCells (layout/README.md) ----
layout: build/layout/ota1.gds build/layout/int1.gds

build/layout/ota1.gds: layout/ota1.py layout/kit.py spice/ota1.spice
	mkdir -p build/layout
	$(PYTHON) layout/ota1.py $@

build/layout/int1.gds: layout/int1.py layout/sc1.py layout/kit.py spice/sc1.spice spice/int1.spice build/layout/ota1.gds
	$(PYTHON) layout/int1.py $@

# the specification's two layout rules (LU.b; space beside wide lines),
# measured on the drawn GDS by the project's own script (the kit's DRC deck,
# run by signoff, stays the judge); ota1 has no TopMetal2
rules: layout
	$(PYTHON) layout/rules.py build/layout/int1.gds
	$(PYTHON) layout/rules.py build/layout/ota1.gds --metals metal1,metal2,metal3,metal4,metal5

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

signoff: netlists layout
	@echo "== signoff/pending (what is not met or not built yet) =="
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest rules signoff

clean:
	rm -rf build

# ---- the crossings (design review DR9; a recorded run, not part of make test) ----
CORES ?= 2
crossings: netlists layout
	signoff sim signoff/crossings/crossings.toml int1 ota1 ota2 noise bias clkgen cmp \
	  --corner ss_hot_lo,ff_cold_hi,ff_hot_lo,ss_cold_bcs,ff_hot_wcs -j $(CORES) --out build/crossings

# ---- design review DR10 (a recorded run, not part of make test) ----
dr10: seq
	bash tests/dr10.sh

# ---- the sequencer's bench and flow, by hand (signoff runs both as benches) ----
seqbench: seq
	$(PYTHON) benches/seq.py build/seqbench

flow: seq
	$(PYTHON) benches/flow.py

# ---- the model's DC transfer and range (design review RV4; a recorded run,
# not part of make test): the three corners, then six mismatch samples at tt,
# then docs/range.md and the datasheet's model plots from those runs ----
range: netlists layout
	signoff sim signoff/range/range.toml range --corner tt,ss_cold,ff_hot -j $(CORES) --samples 0 --out build/range/corners
	signoff sim signoff/range/range.toml range --corner tt --samples 6 -j $(CORES) --out build/range/mismatch
	$(PYTHON) tools/range_table.py build/range docs/range.md
	$(PYTHON) tools/plot_model.py build/range/corners/spec/range/tt/params.json "model, block runs at tt (make range, build/range/corners)" docs/model
