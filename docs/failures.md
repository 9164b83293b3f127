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

Seen: the synthesised sequencer alone (CLK through 50 Ohm and
`sg13g2_buf_2`, tt, 33 cycles) counted 0, 1, 2, 1, 0, 1 ... or jumped from
2 to 7 and never raised READY at a relative tolerance of 1e-3, with the
gear or the trapezoidal method and truncation-error factors 7 or 20, and
often stopped with "timestep too small" at node clk; at 1e-4, or at 1e-3
with a truncation-error factor of 1, READY rose at 10.5578 us, on the 26th
edge after the PD release, as it should (decks written for these runs,
not kept).
Cause, as the runs point to it (not proved): the simulation, not the
circuit. At a loose tolerance one time step spans the whole clock edge, so
the flip-flops' master and slave latches are solved as open together and
the count races through in one step; forcing short steps across the edge
alone (below) made it count right.
Fix: the bench clock carries three corners inside each 1 ns edge
(`benches/clock.py`, `points`); every corner is a breakpoint, after which
ngspice takes a short step, so each edge is crossed in steps of 0.25 ns
or less. With them, the sequencer alone counted right at 1e-3 with
corners every 100, 200 or 250 ps (READY at 10.5578 us every time), and
the whole macro with an N_WAKE = 4 copy raised READY on the same edge as
at 1e-4. `mod` checks that READY rose on the edge that N_WAKE gives and
gives no figure otherwise.

## A conversion takes far longer than 10 minutes

Seen: a 10-cycle whole-macro transient at tt took 91.6 s at a relative
tolerance of 1e-4 (one thread, other runs sharing the machine); a
conversion (234 cycles) half an hour, against 10 min aimed at (design
review DR3).
Cause: time goes into evaluating the PSP devices (85% of it in the
matrix load, about 4.5 us per device per iteration), the sequencer's 394
standard-cell transistors were 59% of the devices, and the steps are set
by the truncation error at 1e-4.
Tried: a relative tolerance of 1e-3 with the clock's edge corners (above),
a truncation-error factor of 40 and steps up to 50 ns: an N_WAKE = 4 copy
of the whole macro over 19.2 cycles took 42.6 s against 144 s at the old
settings (five runs sharing the machine), with the integrator steps of the
two runs agreeing within 0.4 mV in 62.5 mV. But ngspice stopped most
conversions at 1e-3 (next entry), so the bench is back at 1e-4.
Kept: a sequencer with one flip-flop fewer (READY decoded from the
count; see the next entry) and one shared reset inverter, 334
transistors; the edge corners.
Still open: the conversion time (README, simulation time).

## READY decoded from the count could glitch

Seen: reading rtl/seq.sv again after the sign-off run of 122d68c and the
CI runs of 8e88b7a to ea1d698: READY and rst_int are the decode
count == 24 of the wake count. On the step from 15 (01111) to 16
(10000), if the top bit rises before the three low bits fall, the count
passes through 11000 for a moment and the decode can pulse high, on the
pin and on every integrator reset switch. No run showed it; none looked.
Tried: READY and rst_int from a flip-flop of their own again (384
transistors). With that netlist, CI on a clean clone had ngspice stop the
tt wake bench in all three attempts ("timestep too small" at 21.0, 9.0
and 3.1 us) and one tt conversion deck at 87.9 us, with no time left to
rerun; the change was taken back.
Fixed since: READY and rst_int come from their own flip-flop again (8
flip-flops), now that the wake bench runs robustly (2 us step limit,
corners in the clock edges: docs/failures.md, simulation cost): `wake` at
tt and ff_hot ran at its first attempt with it (wake_us 10.315 and
11.236 us, as before), and `make dr10` with N_WAKE = 4 still prints no
wake-up time (summing nodes 60.3 and 45.3 mV from vcmi at the first bit).

## `.options interp` wrote values of tens of volts

Seen: the conversion bench's output, written with `.options interp` on a
2 ns grid, held y1p at 21 V and READY at -1357 V between time points; the
same deck without the option wrote at most 1.2005 V.
Cause: ngspice's interpolation of its output onto the grid, not the
circuit.
Fix: `mod` writes the simulator's own time points and interpolates in
Python (`benches/modmeas.py`, which rejects any level that is not within
10% of a rail).

## "Timestep too small" in conversions at a relative tolerance of 1e-3

Seen: at 1e-3, whole-macro conversions stop with "timestep too small"
(step 6e-20 s) at random instants, mostly within a few nanoseconds of a
clock edge, naming node inp and now and then clk: of 14 whole tt
conversion decks at 1e-3, 12 stopped, between 3.7 and 91.2 us. A stopped
deck stops again at the same instant when rerun (22.0832 us, three
times), but almost any change moves the stop or removes it: 0.01 fF or
0.1 fF on every node (cshunt), another pivot ratio (pivrel 1e-2 ran on;
0.1 stopped earlier, at 19.4 us), the order of the source lines in the
deck, breakpoints 1 to 8 ns after each clock edge. Runs at 1e-4
stop less often (none at tt and ss_cold in about 35 min each; at ff_hot,
three of three early in the wake-up).
Cause: not found. ngspice names the first node in its matrix whose Newton
update did not converge, and inp is the first node of the deck, so the
name says little. The kit's PSP model is version 103.6; the kit's own
project moved to 103.8.2 for convergence troubles of this kind
(IHP-Open-PDK pull request 931, which names "forward body bias
limitation"), and in these runs the comparator's NAND latch node and the
first summing node swing 0.3 V below VSS, and flip-flop nodes of the
standard cells 0.27 V above VDDD, for a moment. The kit is used as it is
installed.
Handling: `mod` runs at 1e-4, where the tt decks ran through, keeps
0.01 fF on every node, and runs a deck that still stops again with other
time steps (breakpoints 1 to 8 ns after each edge, then a finer
truncation-error factor and step limit: benches/mod.py, ATTEMPTS); the
attempt that made a figure is printed. A run that stops in every attempt
gives no figure and fails its row. A truncation-error factor of 7 at 1e-3
was tried on one tt deck: it stopped at 15.6 us.

## A bit that DOUT and the DAC read differently

Seen: the first whole tt conversion of +0.25 V (mod, relative tolerance
1e-3) read 0.2585 V: +1.69% FS against the 0.5% limit. The first
integrator's steps were right to 0.2 mV in every cycle but one: at bit 118
after READY, with y2 at -6.95 mV, the comparator's output latch rose 8.3 ns
into phase 1 (DOUT read 1 at the end of phase 1) and fell again 1.4 ns
after CLK fell, as the comparator reset; the DAC, gated by the latch output
during phase 2, fed back the 0, and y1 stepped by +187 mV, the step of a
0. One bit read differently by the output and the loop moves a sinc2
average of 192 bits by up to 2% FS; the loop's own equations stepped in
Python give at most 0.02% FS for these inputs.
Cause: DOUT and the DAC both took the comparator's latch output, at
different times; the latch moved between them. Why it moved at the reset
after this slow decision was not found.
Fix: a latch in clkgen holds the decision from CLK's fall to the next
phase 1 (`bit`), and both DOUT and the DAC gating take it, so the output
and the loop always use the same bit.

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

## Floating and summing nodes below VSS (design review RV1)

Seen: `int1` with the worst steps (u - v VR = +-0.75 and +-1.0 V, added to
the bench for RV1), hand runs in build/me/rv1 of the bench's deck with the
bias block feeding it: Cs1's top plates fell to -92 mV (tt), -262 mV (ff,
-40 C, 1.32 V) and the summing nodes to -43 and -122 mV.
Two causes, found by reading the waveforms:
1. The top plates: the input transmission gates opened on p1d's 0.3 ns
   fall; their channel charge left through the input's 1 kOhm source as a
   current of about 0.2 mA, the input node dipped 0.19 V while the gate
   still conducted, and the bottom plate, then the top plate (floating
   since p1 fell), went down with it. Dummy switches of half size on the
   bottom plates moved the top plates by 12 mV only (tried, not kept):
   the charge is not the gates' split but the input's dip.
2. The summing nodes: when the reference connects in p2, a bottom plate
   steps by up to 0.5 V and the summing node follows by 0.27 to 0.36 V
   before the OTA answers (it slews at its tail current); the old vcmi
   (5 uA into a 46 kOhm rhigh) was lowest (0.187 V) exactly where the dip
   was largest (fast, cold, 1.32 V).
Tried for 2 and not kept: a series rppd resistor of 3.2 to 8.3 kOhm in
each reference path (the summing nodes rose by 40-190 mV, but the
settling error at ss_cold grew from 0.0003% to 0.035% at 4.2 kOhm, and
the dip at ff, -40 C, 1.32 V stayed -15 mV); vcmi scaled by 1.39 and 1.55
(the fast cold corner still at -73 and -46 mV).
Fix: p1d's fall and p1db's rise are slow (weak long-L drivers, about
4 ns at tt), and p2 waits for p1db (the gates' PMOS halves off too); vcmi
is 2/5 of VDDA from a divider of rhigh units (0.43 V at 1.08 V, 0.53 V at
1.32 V), so it rises with the supply where the dip is largest and stays
low where the PMOS pair's tail needs the room. A third of VDDA left 3 mV
at ss_cold, 3/8 left 50 mV (both on the schematic). Now (int1 from its
extracted layout, CI on a clean clone of 7f3f0e6): lowest node 165 mV
(tt), 92 mV (ss_cold), 235 mV (ff_hot); 119 to 223 mV at the crossings
(docs/crossings.md).
A first version of the slow edges gated p2 on p1d alone: p2 could start
while the gates' PMOS halves still conducted (the input tied to the
reference for a moment), which made the dips look smaller than they are
(67 mV at ss_cold against 3 mV with the gating fixed).

## The int1 bench's operating point fell back to a transient one

Seen: with the bias block in the bench, ngspice's gmin and source stepping
failed at ss_cold (then at tt, at ff, -40 C, 1.32 V) and it fell back to a
transient operating point (which leaves latches in whatever state).
Cause: nodes with no DC path but capacitors and off switches (sc2's y1
bottom plates, shorted together in p2; the CMFB control node) and clkgen's
hold latch, which can hold either state while the clock is low; at -40 C
the junctions leak too little to define the floating nodes against the
1 TOhm shunt. Nodesets on the plates, the latch and the CMFB node helped
at one corner and not at another (hand runs).
Fix: a 10 GOhm shunt on every node in the int1 bench (100 GOhm in the
clkgen bench): gmin stepping converges at the three corners and the five
crossings. Its drain on the summing nodes is common mode.

## The comparator's decision moving as it resets (design review RV2)

Seen in the first landing's conversion (docs/failures.md, "A bit that DOUT
and the DAC read differently"), and not reproduced since: `cmp` (new:
decisions of +-0.1 mV, +-7 mV and +-2 uV against the previous one, clocked
by the real clkgen) gave no wrong decision and q moved by at most 35 mV
through the reset at tt, ss_cold and ff_hot; the precharged side's output
dipped 7 mV, not enough to reach the SR latch. The cause of the one seen
move is not found; that run was at a relative tolerance of 1e-3.
Fix: the latch's inputs are NAND2 gates with cmpclk, so nothing the
StrongARM does while it resets can set or reset the SR latch; and
clkgen's hold latch is open in p1 only (after p2d has fallen), so a late
move could not reach the DAC while the references are connected. With the
hold latch clocked by CLK instead (the planted fault
tests/faults/clkgen_latch_on_clk.patch), the clkgen bench shows dp rising
to 1.2 V in the p2 after a flip 2 ns after CLK's fall.

## ota1's gain at two crossings (mended), and the noise at one (open)

Seen: the first crossing runs (docs/crossings.md; build/me/crossings/run2,
int1 and ota1 extracted): ota1's least gain over the y1 swing 59.2 dB at
ss, -40 C, 1.08 V with bcs passives and 59.9 dB at ss, 105 C, 1.08 V
(row 1: 60 dB); the noise estimate 26.2 uVrms at ss, 105 C, 1.08 V and
25.1 uVrms at ff, 105 C, 1.08 V (row 3: 25 uVrms).
Cause of the gain: the PMOS cascode's gate sat I x R below the top
sources' bias on a rhigh resistor (Xr1): with bcs resistors and cold the
top sources left saturation (61.1 dB even at zero output), and hot at
1.08 V the cascode left no room at the top of the swing.
Tried: Xr1 of 11, 14 and 17 um (hand runs in build/me/r1): 59.2 / 62.9 /
65.6 dB at ss, -40 C, bcs against 59.9 / 56.7 / 53.8 dB at ss, 105 C,
1.08 V: one resistor cannot serve both.
Fix: the cascode's gate from a diode-connected PMOS at the cascodes' L and
about 18 times their current density (Xmpcb, with its own 5 uA sink Xmn6),
so that the top sources' drain-source voltage tracks their saturation
voltage over process and temperature; W of 0.8, 1.0 and 1.2 um tried
(build/me/wsw): least gain over the corners and crossings 59.7, 61.8 and
60.9 dB; 1.0 um kept. Now 61.8 dB at the lowest crossing (ff, 105 C,
1.08 V) with the output common mode held at VCM by the bench, kept as rows
of the configuration with `at`.
The noise: ota1's flicker noise (18-21 uVrms of it), over its budget since
the sizing (sizing/fom.py prints 16.6 uVrms at tt against 8). With the new
cascode bias it fell to 25.14 uVrms at ss, 105 C, 1.08 V (24.5 at ff,
105 C, 1.08 V): still 0.6% over there. Open: a larger input pair or the
chopped first integrator; listed in signoff/pending (crossing-noise).

## Simulation cost of the whole-macro runs (design review RV5): three attempts

Aimed at: a conversion (`mod`, about 234 cycles) within 8 min and a wake
run within 5 min at tt on one core; before, 26-27 and 13 min.
Where the time went (a 10-cycle run at tt by hand, ngspice's rusage):
3,794 time points accepted, 1,257 rejected, 4.1 Newton iterations a
point, 89% of the time in the devices' evaluation; about 360 points a
cycle, 300 of them within 8 ns after each clock edge at steps of 10-30 ps
(clkgen's delayed phases, the comparator, the sequencer's flip-flops). The
sequencer's 334 transistors were 60% of the device evaluation.
1. The sequencer co-simulated in `mod` (kept): its synthesised netlist in
   Icarus through XSPICE d_cosim, with bridges into the transistor buffers
   around it (benches/seqcosim.py): the same time points at 1.3 ms an
   iteration against 3.3 ms. Two traps: XSPICE silently sets the
   truncation-error factor to 1 for the whole circuit when any XSPICE
   device is present (`set xtrtol` keeps the deck's), and with the delay
   in the bridge ngspice printed "time reversal ... in Icarus Shim VPI" at
   READY's edge (the delay now sits in d_cosim). Conversions: 26-27 min
   to 9.7-10.0 min.
2. A looser tolerance (not kept): relative tolerance 1e-3 with
   truncation-error factors 7 and 20, and 1e-4 with 70, stopped tt
   conversions with "timestep too small" between 6 and 28 us; one that ran
   (1e-3, factor 20, chgtol 1e-16, 6.7 min) fed the DAC another bit than
   DOUT twice and read 1.93% FS. KLU, abstol, itl4, a 50 ns step limit and
   no corners in the clock edges each moved the cost by 5% or less.
3. The integration method: the trapezoidal method took 7.4-7.5 min a
   conversion but stopped one tt conversion of six; gear ran six of six in
   9.7-9.9 min. Gear is the first attempt, the trapezoidal method the
   second (benches/mod.py).
`wake`: 1 ms of power-down was a quarter of its time points at a 100 ns
step limit; the limit is 2 us now, and the clock carries the three corners
inside each edge that `mod` has (without them, three of four wake stops
came 0.3-0.5 ns into a rising edge): 13 to 8.2-8.6 min. 52 of its 87
active cycles are the two counts in reset, on the sequencer's transistors,
which this bench keeps (rows 5-7 count them).
Best figures (`signoff sim ... --corner C`, schematic, working tree before
int1's layout key): conversions 9.8-10.0 min, wake 8.2-8.6 min, every row
met, no second attempt at tt, ss_cold or ff_hot. Not met: 8 and 5 min
(signoff/pending, conversion-time).
The stops, where read (every node saved, build/simcost): each follows a
step far longer than the transition it straddles (clkgen's regenerating
delay stage, int1's OTA recovering from slewing, the comparator
regenerating from a zero input, a clock edge), after which Newton fails at
every step down to 1e-19 s, itl4 = 100 too. Nodes beyond the rails then:
clkgen's NAND stack node c1a and delay nodes (-0.1 to -0.2 V), the
comparator's stack nodes (-0.16 to -0.21 V), the sequencer's flip-flop
nodes (-0.08 V and +1.28 V at 1.2 V), and int1's top plates in the first
microsecond after the PD release (-0.12 to -0.13 V at 1e-4; the bias and
vcmi still rising). All put PSP 103.6 devices into forward body bias, the
region its successor changed for convergence; consistent with the stops,
not proved by them. Cause not found.
Also found: wake.py read figures with a lower-case exponent only, so
bias_err1_pct and two others, which ngspice writes with a capital E, were
never printed (fixed, tests/test_wake.py).

## CI ran out of the `mod` bench's time-out on a slower host
CI on a clean clone of e4eab13 failed: at ss_cold the `mod` command had not
finished inside its `minutes = 45`, so `conversion` and `model_agreement`
gave no value. Cause: that host ran ngspice about 1.9 times slower than
the CIs before (conversions 39-41 min against 19.7-21.1, wake runs
31.7-32.8 min against 17.2-17.5, 322.8 core-minutes against 174.3); the
ss_cold +0.25 V conversion's first attempt took 34 min to its stop at
78.9 us (conversion-second-attempt), which left its second attempt 11
min. Fix: `minutes = 90` for `mod` and `wake` (signoff/mimbit.toml), a
guard against a hung run that no run decides by; the attempts stay
counted, three, and the cost stays open (conversion-time).

## Layout: failures met while drawing ota1 and int1

- ota1's first DRC: 18 pSD.b, 3 M2.d and 8 M4.c1 errors: each PMOS PCell
  draws its own pSD 0.18 um past its active (two devices 0.6 um apart left
  a 0.24 um gap), a one-via track piece, Metal4 ending on its via. Fix: one
  pSD over each PMOS row, track pieces of 0.8 um or more, Metal4 0.15 um
  past its outer vias.
- ota1's CMFB switch rows ran out of tracks (12 nets for 7 tracks): every
  capacitor net joined from one channel, and the full-height output lines
  were taken as serving those rows. Fix: short Metal4 jogs from the
  channel; a line serves only the rows it lies over.
- ota1's pair and outputs were not wired symmetrically (inp-tail 18.3 fF
  against inn-tail 11.9 fF; the outputs 0.24 um apart across the cell):
  the pair's tracks are crossed between its rows and the inputs run
  between two tail lines; now 16.0 and 16.0 fF. The boost amplifiers'
  outputs coupled 12.4 fF (lines 0.44 um apart): 1.32 um apart, 4.5 fF.
- sc1's first DRC: M1.d at single-finger gate contacts and TM2.a (TopMetal2
  pads 1.9 um wide against 2.0 um): larger Via1 pads on gate bars, 2.0 um
  TopMetal2.
- int1's first LVS: p1 shorted to p2 where two clock lines crossed under
  ota1 (the lower line turned up to the right of the other): reordered.
- layout/rules.py at first saw nothing near Metal5's wide plates: KLayout's
  separation check is shielded by default and a plate shields its
  neighbour; unshielded now, with a test of two plates 0.45 um apart.
- With ota1's new cascode bias (Xmpcb in the PMOS row): five Cnt.b errors
  at the ends of the tie strips between the wells (the strips' contacts
  were centred, so their first contact's space to the ring's depended on
  the row's width and had passed by chance); no track for pcb (the diode's
  drain now joins its gate on Metal1); pdb's Metal4 line crossed fp (the
  row was re-centred; it keeps its left part in place now).

## The model and its block runs

- **SNDR estimate spread above 0.3 dB at 2^17 points.** The standard
  deviation of the model's -6 dBFS SNDR over noise seeds (Hann window, 3
  signal bins, bins 0-2 left out) was 0.38 dB at 2^17 points with about
  14 uVrms of in-band noise (half of it flicker), 0.42 dB with 20 uVrms,
  0.34 dB for the ideal loop with 20 uVrms white; 0.33/0.30/0.21 dB at 2^18.
  Cause: adjacent Hann bins' powers correlate, so ~500 band bins act as
  ~260 independent ones, and flicker power sits in the lowest few. Fix: a
  record of 2^19 points (bin 205, 1000.98 Hz): 0.18/0.23/0.13 dB over 32
  seeds (`python3 -m model.dcsweep PARAMS --spread 32`, example parameter
  sets in tests/cases). The model bench prints its own spread over its
  three seeds (sndr_spread_db).
- **Noise lost to rounding at high SNDR.** Taking the noise as the band's
  sum less the signal's bins lost it near 100 dB (1e-10 of the sum). Fix:
  the noise is summed over the bins outside the signal's three.
- **The DC sweep ran on every core.** np.convolve (the sinc2 triangle)
  went through the BLAS library, whose threads spun on all cores: 27 s
  wall, 3 min of processor time. Fix: the triangle written out, the line
  fit in closed form: 12 s wall, 13 s processor time.
- **The textbook in-band noise at -6 dBFS** (no failure): the ideal loop
  against pi^4/(5 OSR^5) Delta^2/12 (Schreier and Temes, "Understanding
  Delta-Sigma Data Converters", ch. 2; quantiser gain 8, Delta = 1 V): -0.1
  dB at -20 dBFS, +3.4 dB at -6 dBFS, where |8 y2| reaches 2.1 V and the
  quantisation error is no longer uniform (variance 0.138 V^2 against
  0.083). The test compares -20 dBFS with the formula and -6 dBFS with the
  run's own error variance (+1.2 dB), each within 2 dB.
- **The model's gain table refused the OTA decks' signed sweep.** The loop
  takes each OTA's gain against |output|; the decks print both signs.
  Fix: model/blocks.fold averages the two sides' gains at each |y|.
- **The OTA decks' gain lines voided the run.** `echo "... $&cme[m]"`
  stopped ngspice ("&cme[m]: no such variable": `$&` takes a vector's
  name, not an indexed element), at every `at` point of the ota1 rows.
  Fix: the element copied to a scalar first (`let cm_mv = cme[m]`); the
  rows' figures were the same as before (ota1 at tt 73.525 dB).
- **int1's probes named the schematic's nets.** Run by the model's own
  command, benches/int1.sp's `v(xdut.xsc.tp)` found no vector in the drawn
  int1's flat extraction (signoff renames such probes for its own decks).
  Fix: model/blocks.prepare renames a probe into a flat cell to the
  extraction's net (xsc_tp) where that net exists.
- **capratio's phase sources could not be altered to a parameter.** `alter
  vq1b = $&vddd` failed (a .param is no vector); the value is taken from
  the source itself (`@vddd[dc]`), and every vector is made in the const
  plot before the first analysis, as the deck's comment says.

## The sequencer's bench and flow

- **Icarus 13's `$isunknown` of a concatenation of nets** returned 1 for
  known nets (checked with a four-line module): every sample counted as an
  unknown output. Fix: one `$isunknown` per output.
- **A 10 ps release read as 9 ps**: times in ns as reals under `timescale
  1ns/1ps` truncated 0.01 ns. Fix: every time a whole number of ps
  (`timescale 1ps/1ps`, the period as 195,312 + 195,313 ps).
- **N_WAKE = 1 does not compile** (cause found, not changed): `W =
  $clog2(1)` is 0, so `count` has no width. N_WAKE = 2, 4, 16, 32 and 100
  run with no failure; the design's is 24, and benches/seq.py fails for an
  N_WAKE it cannot compile.
- **PDN-0185 with a 40 um core**: the platform's TopMetal straps (75.6 um
  pitch, 13.6 um offset) did not fit. Fix: die 140 x 140 um, core 100 x
  100 um, the stock grid kept.
- **dsec proved a planted difference equivalent**: `dsec` on one miter
  file compares the network with itself. Fix: two AIGER files, `dsec
  gold.aig gate.aig`, every flip-flop from 0 (`setundef -zero -init`
  before `write_aiger -zinit`; without it each flip-flop's start was a
  free input). Two planted differences are then found.
