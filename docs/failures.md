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

## clkgen's non-overlap was shortest cold, not hot

Seen: the first clkgen gave 2.19 ns of non-overlap at ff, 1.32 V, -40 C
(hand run of `benches/clkgen.sp`), under the 2 ns floor.
Cause: the delay comes from long-L inverters, whose mobility rises in the
cold, so the fast corner is fastest cold.
Fix: the delay node's load widened from 2 to 2.5 um: 2.56 ns there, 3.64 ns
at tt, 4.26 ns at ss_cold.

## Operating point lost on floating capacitor nodes

Seen: the int1 bench's operating point failed at ss_cold ("timestep too
small").
Cause: sc2 shorts its bottom plates together in each phase, so they float
as a pair, and in power-down every capacitor node floats.
Fix: a 1 TOhm shunt on every node (`rshunt=1e12` in the sign-off options),
which moves the summing nodes by well under a microvolt.

## A plain beta multiplier moved 10% over the supply range

Seen: ib1 rose 10% from 1.08 to 1.32 V (bias bench by hand), enough to
fail the 1 ms ramp at ff_hot.
Fix: an NMOS cascode on the multiplier's M2 and a self-biased PMOS cascode
mirror; now at most 0.7% (`benches/bias.sp`, tt, ss_cold, ff_hot).

## Second stable state of the bias

Seen: with the PMOS cascode gate biased from a separate branch fed by the
core current, the 1 ms ramp settled at about 0.15 uA per branch and the
bench printed no start-up time.
Fix: the cascode bias comes from Ry in the diode branch itself.

## Bias leakage in power-down

Seen: with only the gates pulled to the rails, the long-L M2/M2c leaked
120 nA at ff_hot.
Fix: short-L NMOS switches at the foot of both core branches: 44 nA in the
transient 2 us into power-down.

## Comparator hysteresis from its latch load

Seen: the previous decision won against +-10 mV at tt (hand deck).
Cause: the NAND latch loaded the StrongARM outputs by an amount that
depended on the latch state.
Fix: two equal inverters per side between the StrongARM and the latch;
+-0.1 mV resolves at tt.

## Gate-current noise read as 1/f^2

Seen: a plain continuous-time .noise integrated the input pair's gate
current noise on Ci1 as a 1/f^2 term.
Fix: a second network in `benches/noise.sp` with Cs1's switched-capacitor
resistor R = 1/(fs Cs1), which refers a current as i/(fs Cs1), as the
sampled integrator does.

## CMFB hold found by a stepped search was loose by hundreds of millivolts

Seen: in the ota1 bench, a `.control` search of a fixed hold source gave
0.3-0.5 V output common-mode errors at a hold value that was right.
Cause: 1 GOhm on the control node and ngspice's current tolerance leave the
node loose by about a millivolt, and the open common-mode gain (about 2000)
multiplies it.
Fix: a bench servo that sets the hold at DC only (a 1e6 s low-pass), with
the output common-mode error printed and no figure beyond 5 mV (DR6).

## Wide single-finger devices

Seen: a 280 um pair device drawn as one finger conducted only nanoamps in
ngspice.
Fix: fingers of 10 um or less (ng) on every wide device.

## PSP's cgg probe under-reads a wide device

Seen: the operating-point probe [cgg] gave 35 fF for a 280 um pair device
against 258 fF from the gate's AC current.
Fix: the sizing tables take Cgg from an AC run.

## Power-down pull-up on the CMFB control node

Seen: its leakage at ff_hot, about 1.5 nA, was more than a 1 GOhm bench
hold could hold.
Fix: removed; the top sources' path is footed anyway.

## The sequencer miscounts at a loose simulation tolerance

Seen: the synthesised sequencer alone (build/me/seqmod*.sp by hand, tt,
gear, KLU, CLK through 50 Ohm and `sg13g2_buf_2`) raised READY 24.9, 27.9
or 13.9 cycles after the PD release instead of 25.9, or stopped with
"timestep too small", at a relative tolerance of 1e-3 or 2e-4, whatever
the step limit (2 ns to 20 ns), integration order, clock edge or current
and voltage tolerances; at 1e-4 it counted right every time. A whole-macro
conversion at 1e-3 stopped with "timestep too small" at a CLK edge during
the count in each of nine runs.
Cause: the simulation, not the circuit: the flip-flops' internal nodes are
not resolved at that tolerance.
Fix: the conversion and wake benches run at a relative tolerance of 1e-4.
The cost is time: a 10.75-cycle whole-macro transient took 74 s at 1e-4
against 37 s at 1e-3 (DR3, README).

## KLU stopped a conversion run

Seen: with `.option klu` and 0.5 pF on each input pin, the -0.25 V
conversion stopped at 2.75 us with "timestep too small" at node inp, as the
input transmission gates closed; the same deck ran on with the default
sparse solver, or with KLU and no pin capacitance.
Fix: the conversion and wake benches use the default sparse solver (about
20% slower in a 10-cycle run).

## "Timestep too small" at clock edges: the PULSE source

Seen: in the first full sign-off runs, whole-macro transients stopped with
"timestep too small" (step 2.5e-20 s) a fraction of a nanosecond into a
CLK edge, naming a node of a bench source (inp, vrefp, clk, pd): the
conversion at tt at 5.87 us, at ff_hot at 1.18 us, at ss_cold at 12.1 us;
the wake run at ss_cold and at ff_hot at the same 15.24 us, and at ss_cold
at 8.21 us with the trapezoidal method and with a quarter of the step
limit alike. Changing the method, the solver, the tolerances or the pin
loads moved or hid single stops but did not end them.
Cause: the same instant at two corners and under three methods points at
the clock, not the circuit: ngspice's PULSE source finds its next corner by
dividing the time by the period, and 390.625 ns is no binary number, so the
next corner sometimes lands a hair after the present time.
Fix: the benches' clock is a PWL source that lists every edge
(benches/clock.py). The tt conversion deck that stopped at 5.87 us and the
ss_cold wake deck that stopped at 8.21 us ran past those instants with it
(build/me/p/P7.sp, W1.sp by hand). benches/ladder.py stays as a net: a run
that still stops is run again with another method or step limit.
