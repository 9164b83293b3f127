# Timing constraints of the wake-up sequencer (rtl/seq.sv) for the
# OpenROAD flow (flow/config.mk).
current_design seq

# CLK: 2.56 MHz. In mimbit it reaches the sequencer through one sg13g2_buf_2.
create_clock -name clk -period 390.625 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# 5% on every delay, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD is asynchronous to CLK: it clears every flip-flop directly, and no
# timing is asked of it. Its release may fall next to a clock edge: only the
# synchroniser's first flip-flop (D = 1) can then resolve late, which is its
# job; every other flip-flop has D = 0 until sync[1] rises two edges later
# (rtl/seq.sv), so it stays cleared whichever way the edge falls.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports pd]
set_false_path -from [get_ports pd]

# rst_int and READY change after a rising CLK edge (the start of phase 1)
# and are used at the falling edge that ends it: READY is read there with
# DOUT, and the integrators must be out of reset before phase 2. Half of
# that half period is left to mimbit's output buffers, the wiring and the
# reader; the sequencer has the other half.
set_output_delay -clock clk -clock_fall [expr 390.625 / 4] [get_ports {rst_int ready}]
# Each output drives one buffer of mimbit and its wire.
set_load 0.01 [get_ports {rst_int ready}]
