Mimbit int1 bench: settling of a 0.5 V differential step, and the lowest floating and summing nodes over the worst steps
* Figures:
*   settle_pct   the error of the differential output (outp - outn) 175 ns
*                after the first p2 edge (p2 crossing 50% of VDDD) of the
*                measured cycle, as % of that cycle's output step, against
*                the output's own final value (static gain error belongs to
*                the OTA gain row)
*   tp_min_mv, tn_min_mv, sump_min_mv, sumn_min_mv, node_min_mv
*                the lowest voltage of Cs1's top plates (tp, tn: they float
*                between p1 and p2) and of the summing nodes over the four
*                worst steps below, and the lowest of the four (design review
*                RV1: no floating or summing node below VSS); bp_min_mv and
*                bn_min_mv, the bottom plates, beside them
*
* Sequence (CLK period 390.625 ns; cycle k starts with CLK's rise at
* tdel + k tper, phase 1 while CLK is high):
*   cycles 0-11   reset (the clock generator, the bias and the CMFB settle
*                 from the operating point, as in the macro's wake-up)
*   cycles 12-15  reset released at the start of p1 of cycle 12; one step a
*                 cycle, u - v VR = +0.75, -0.75, +1.0, -1.0 V (u = +-0.25 V,
*                 the converted inputs, and +-0.5 V, full scale, each against
*                 the feedback of the other sign): y1 goes 0, +0.1875, 0,
*                 +0.25, 0 V. Inputs change in the middle of the previous p2,
*                 q 30 ns into the cycle's p1.
*   cycles 16-18  reset again (y1 back to 0)
*   cycle 19      reset released at the start of p1; int1 samples
*                 INP = INN = 0.6 V (u = 0) and integrates with q = 0 (v = -1,
*                 VREFN on the positive side, VREFP on the negative side), so
*                 Cs1 moves the charge of a 0.5 V differential step and the
*                 output steps by a1 x 0.5 V = +0.125 V differential.
* Final value: CLK stops low after cycle 13's p1 (PULSE with a count of 20),
* so the measured p2 lasts until the end of the run, 2.3 us after its edge.
* The final value is taken 2.3 us after the edge; final_moving_uv is the
* change of the output over the 0.5 us before that. settle_pct is printed
* only if that change is below 0.01% of the step (a fifth of the 0.05% row),
* that is, only if the output has stopped moving; otherwise no value.
*
* Sources: input through 1 kOhm per side; VREFP, VREFN and VCM through
* 100 Ohm; CLK through 50 Ohm with 1 ns edges. ib and vcmi come from the
* bias block (spice/bias.spice), as in the macro (design review RV3); its
* ib2 output feeds an NMOS diode like ota2's. rst, q and pdb are bench logic
* levels on VDDD through 50 Ohm (stand-ins for seq and cmp). Phases come from
* the real clkgen. int1 is loaded with int2's sampling network (an sc2
* instance held in reset, so its summing nodes sit at vcmi and its outputs
* at vcm) and a wire estimate.
*
* Operating point: the circuit has nodes with no DC path but capacitors
* and off switches (sc2 shorts its y1 bottom plates together in p2, so they
* float as a pair; the CMFB control node), and clkgen's hold latch, closed
* while the clock is low, can hold either state. With a 1 TOhm shunt on
* every node (the sign-off options' value) ngspice's gmin and source
* stepping failed at ss_cold, where the junctions leak least (-40 C), and
* it fell back to a transient operating point; nodesets on the floating
* plates and the latch helped at one corner and not at another, and a
* 100 GOhm shunt failed at ff, -40 C, 1.32 V. A 10 GOhm shunt on every node
* lets gmin stepping converge at tt, ss_cold, ff_hot and the five crossings
* of docs/crossings.md (hand runs of this deck). It drains a summing node
* at vcmi by 0.5 V / 10 GOhm = 50 pA, the same on both sides: a common-mode
* drift of the outputs of 8 uV/us, which the CMFB holds; differentially it
* cancels to the two sides' difference.
.option rshunt=1e10

.include spice/int1.spice
.include spice/clkgen.spice
.include spice/sc2.spice
.include spice/bias.spice

.param vddd=1.2
.param tper=390.625n thalf=195.3125n tdel=20n

* ---- supplies (from the corner) -------------------------------------------
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ---- analog sources through their source impedance -------------------------
* inputs: 0.6 V each until the steps; per step cycle (u = +0.25, -0.25,
* +0.5, -0.5 V), set in the middle of the p2 before it; 0.6 V again from
* the middle of cycle 15's p2
Vinp inp_s 0 pwl(0 0.6
+ {tdel+11*tper+thalf+100n} 0.6 {tdel+11*tper+thalf+101n} 0.725
+ {tdel+12*tper+thalf+100n} 0.725 {tdel+12*tper+thalf+101n} 0.475
+ {tdel+13*tper+thalf+100n} 0.475 {tdel+13*tper+thalf+101n} 0.85
+ {tdel+14*tper+thalf+100n} 0.85 {tdel+14*tper+thalf+101n} 0.35
+ {tdel+15*tper+thalf+100n} 0.35 {tdel+15*tper+thalf+101n} 0.6)
Rinp inp_s vinp 1k
Vinn inn_s 0 pwl(0 0.6
+ {tdel+11*tper+thalf+100n} 0.6 {tdel+11*tper+thalf+101n} 0.475
+ {tdel+12*tper+thalf+100n} 0.475 {tdel+12*tper+thalf+101n} 0.725
+ {tdel+13*tper+thalf+100n} 0.725 {tdel+13*tper+thalf+101n} 0.35
+ {tdel+14*tper+thalf+100n} 0.35 {tdel+14*tper+thalf+101n} 0.85
+ {tdel+15*tper+thalf+100n} 0.85 {tdel+15*tper+thalf+101n} 0.6)
Rinn inn_s vinn 1k
Vrefp refp_s 0 0.85
Rrefp refp_s vrefp 100
Vrefn refn_s 0 0.35
Rrefn refn_s vrefn 100
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100

* ---- bias block: ib1 into int1's OTA, vcmi; ib2 into a diode like ota2's --
Xbias vdda 0 pdb ib ib2 vcmi bias
Xl2 ib2 ib2 0 0 sg13_lv_nmos w=3.58u l=1u

* ---- clock: the cycles above, then a stretched p2 --------------------------
* PULSE with a count of 20: CLK stays low after the 20th high half, so the
* 20th p2 lasts to the end of the run. 50% duty at the 50% points.
Vclk clk_s 0 pulse(0 {vddd} {tdel} 1n 1n {thalf-1n} {tper} 20)
Rclk clk_s clk 50

* ---- bench logic --------------------------------------------------------------
* reset: released 10 ns into p1 of cycle 12, on again 10 ns into cycle 16,
* released 10 ns into cycle 19
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 50
Vrst rst_s 0 pwl(0 {vddd} {tdel+12*tper+10n} {vddd} {tdel+12*tper+11n} 0
+ {tdel+16*tper+10n} 0 {tdel+16*tper+11n} {vddd}
+ {tdel+19*tper+10n} {vddd} {tdel+19*tper+11n} 0)
Rrst rst_s rst 50
Vrstb rstb_s 0 pwl(0 0 {tdel+12*tper+10n} 0 {tdel+12*tper+11n} {vddd}
+ {tdel+16*tper+10n} {vddd} {tdel+16*tper+11n} 0
+ {tdel+19*tper+10n} 0 {tdel+19*tper+11n} {vddd})
Rrstb rstb_s rstb 50
* decision: 0 in cycle 12, 1 in 13, 0 in 14, 1 in 15, 0 from cycle 16 on
Vq q_s 0 pwl(0 0
+ {tdel+13*tper+30n} 0 {tdel+13*tper+31n} {vddd}
+ {tdel+14*tper+30n} {vddd} {tdel+14*tper+31n} 0
+ {tdel+15*tper+30n} 0 {tdel+15*tper+31n} {vddd}
+ {tdel+16*tper+30n} {vddd} {tdel+16*tper+31n} 0)
Rq q_s q 50
Bqb qb_s 0 V = {vddd} - v(q_s)
Rqb qb_s qb 50

* ---- the clock generator ----------------------------------------------------
Xclk vddd 0 clk pdb q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit clkgen

* ---- the device under test ---------------------------------------------------
Xdut vdda 0 vinp vinn vrefp vrefn vcmi vcm ib outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb int1

* ---- next stage: int2's sampling network, held in reset ------------------
Xnext vdda 0 outp outn vrefp vrefn vcmi sum2p sum2n vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vddd 0 sc2

* ---- wire loads of the top level (kit cparasitic; estimate at ~0.1 fF/um) --
* int1 outputs to int2's sampling gates: ~200 um
Xwo1 outp 0 cparasitic c=20f
Xwo2 outn 0 cparasitic c=20f
* each phase line from clkgen across the macro: ~300 um
Xwp1 p1 0 cparasitic c=30f
Xwp2 p2 0 cparasitic c=30f
Xwp3 p1d 0 cparasitic c=30f
Xwp4 p1db 0 cparasitic c=30f
Xwp5 p2d 0 cparasitic c=30f
Xwp6 p2db 0 cparasitic c=30f
Xwp7 dp 0 cparasitic c=30f
Xwp8 dpb 0 cparasitic c=30f
Xwp9 dn 0 cparasitic c=30f
Xwp10 dnb 0 cparasitic c=30f
Xwp11 cmpclk 0 cparasitic c=30f

.tran 0.5n 10.05u 0 1n

.control
save v(vddd) v(p2) v(outp) v(outn) v(xdut.xsc.tp) v(xdut.xsc.tn) v(xdut.xsc.bp) v(xdut.xsc.bn) v(xdut.sump) v(xdut.sumn)
run
* ---- the worst steps: the lowest nodes from the first release to the second reset
let tper = 390.625e-9
let t_from = 20e-9 + 12*tper
let t_to = 20e-9 + 16*tper + 10e-9
meas tran tp_min min v(xdut.xsc.tp) from=$&t_from to=$&t_to
meas tran tn_min min v(xdut.xsc.tn) from=$&t_from to=$&t_to
meas tran bp_min min v(xdut.xsc.bp) from=$&t_from to=$&t_to
meas tran bn_min min v(xdut.xsc.bn) from=$&t_from to=$&t_to
meas tran sump_min min v(xdut.sump) from=$&t_from to=$&t_to
meas tran sumn_min min v(xdut.sumn) from=$&t_from to=$&t_to
meas tran y1_at_end find v(outp) at=$&t_to
let tp_min_mv = 1e3*tp_min
let tn_min_mv = 1e3*tn_min
let bp_min_mv = 1e3*bp_min
let bn_min_mv = 1e3*bn_min
let sump_min_mv = 1e3*sump_min
let sumn_min_mv = 1e3*sumn_min
let node_min_mv = tp_min_mv
if tn_min_mv < node_min_mv
  let node_min_mv = tn_min_mv
end
if sump_min_mv < node_min_mv
  let node_min_mv = sump_min_mv
end
if sumn_min_mv < node_min_mv
  let node_min_mv = sumn_min_mv
end
echo "tp_min_mv = $&tp_min_mv"
echo "tn_min_mv = $&tn_min_mv"
echo "sump_min_mv = $&sump_min_mv"
echo "sumn_min_mv = $&sumn_min_mv"
echo "bp_min_mv = $&bp_min_mv"
echo "bn_min_mv = $&bn_min_mv"
echo "node_min_mv = $&node_min_mv"
* ---- settling of the measured cycle
let p2frac = v(p2)/v(vddd)
let vd = v(outp) - v(outn)
* the first p2 edge after the measured p1 (CLK falls at 7.6372 us)
meas tran tp2 when p2frac=0.5 rise=1 td=7.6u
let t175 = tp2 + 175n
let tfin = tp2 + 2.3u
let tmov = tfin - 0.5u
meas tran v0 find vd at=$&tp2
meas tran vfin find vd at=$&tfin
* the error as its own vector, so that its small values print in full
let ev = vd - vfin
meas tran e175 find ev at=$&t175
meas tran emov find ev at=$&tmov
let step = vfin - v0
let step_mv = 1e3*step
let err175_uv = 1e6*e175
let final_moving_uv = 1e6*abs(emov)
let moving_limit_uv = 1e6*1e-4*abs(step)
let settle = 100*abs(e175)/abs(step)
echo "step_mv = $&step_mv"
echo "err175_uv = $&err175_uv"
echo "final_moving_uv = $&final_moving_uv"
echo "moving_limit_uv = $&moving_limit_uv"
if final_moving_uv < moving_limit_uv
  echo "settle_pct = $&settle"
else
  echo "settle_pct: no value, the output was still moving at the end of p2"
end
.endc
