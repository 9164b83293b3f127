# Design failures

Each failure met while designing Mimbit, with its cause and fix. Figures
name the run that showed them.

## seq counted wrong with CLK straight into its flip-flops

Seen: the synthesised sequencer, simulated alone at tt in ngspice with CLK's
1 ns edges driving all eight `sg13g2_dfrbpq_1` directly, raised READY after
17 or 74 cycles instead of 26 (2 synchroniser cycles and N_WAKE = 24),
depending on the time step; the synthesised netlist was proved equal to
the RTL by Yosys's equiv_induct, and every cell gave its Liberty truth
table at DC, so the logic was right and the timing wrong.
Cause: a 1 ns clock edge into the flip-flops' own clock inverters opens the
master of one flip-flop while the slave of another already passes its new
state: a hold race through the short count paths.
Fix: the sequencer's clock is buffered (`sg13g2_buf_2` in `mimbit`), as a
clock tree would; READY then rose on the 26th edge after the PD release,
with the clock running and after a stop and restart.
