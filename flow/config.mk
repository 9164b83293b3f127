# Mimbit's wake-up sequencer (rtl/seq.sv) through the stock
# OpenROAD-flow-scripts flow on ihp-sg13g2:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
# benches/flow.py runs it, with the final checks, in a run folder under build/.

export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# The RTL itself, read by the flow's Yosys through its built-in read_slang.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Timing at the kit's slow (1.08 V, 125 C: past the macro's 105 C) and fast
# (1.32 V, -40 C) corners; the typical one for synthesis. benches/flow.py
# judges each corner alone in OpenSTA.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# 37 cells (680 um2) once routed, but the platform's power grid needs a
# core of about 100 um (TopMetal1 and TopMetal2 straps on a 75.6 um pitch: a
# 40 um core stopped it with PDN-0185), and its ring takes 16.5 um outside
# the core.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Fill cells only: decap cells are known to break rule M1.b of the kit's
# DRC deck (not tried in this block).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Hold repaired with 0.1 ns in hand at both corners.
export HOLD_SLACK_MARGIN = 0.1

# The kit's Liberty caps fanout at 8, clock tree leaves too.
export CTS_CLUSTER_SIZE = 8

export OR_SEED   = 1
export NUM_CORES = 2
