Mimbit int1 settling bench: first-integrator settling error of a 0.5 V differential step
* Figure: settle_pct, the error of the differential output (outp - outn)
* 175 ns after the first p2 edge (p2 crossing 50% of VDDD) of the measured
* cycle, as % of that cycle's output step, against the output's own final
* value (static gain error belongs to the OTA gain row).
*
* The step: int1 comes out of reset (y1 = 0) at the start of the measured
* p1, samples INP = INN = 0.6 V (u = 0) and integrates with q = 0 (v = -1,
* VREFN on the positive side, VREFP on the negative side), so Cs1 moves the
* charge of a 0.5 V differential step: u - v VR = +0.5 V, and the output
* steps by a1 x 0.5 V = +0.125 V differential.
*
* Final value: CLK stops low after the measured p1 (PULSE with a count of
* 13), so the measured p2 lasts until the end of the run, 2.3 us after its
* edge. The final value is taken 2.3 us after the edge; final_moving_uv is
* the change of the output over the 0.5 us before that. settle_pct is printed
* only if that change is below 0.01% of the step (a fifth of the 0.05% row),
* that is, only if the output has stopped moving; otherwise no value.
*
* Sources: input through 1 kOhm per side; VREFP, VREFN and VCM through
* 100 Ohm; CLK through 50 Ohm with 1 ns edges; a 10 uA bench current into
* ib; vcmi from a 0.25 V source through 1 kOhm (stands in for the bias
* block). rst, q and pdb are bench logic levels on VDDD through 50 Ohm
* (stand-ins for seq and cmp). Phases come from the real clkgen. int1 is
* loaded with int2's sampling network (an sc2 instance held in reset, so its
* summing nodes sit at vcmi and its outputs at vcm) and a wire estimate.

* A 1 TOhm shunt on every node: the bottom plates that sc2 shorts together
* float as a pair in each phase (capacitors and off switches only), and the
* operating point fails at ss_cold without a DC path. 1 TOhm moves the summing
* nodes by well under a microvolt.
.option rshunt=1e12

.include spice/int1.spice
.include spice/clkgen.spice
.include spice/sc2.spice

.param vddd=1.2
.param tper=390.625n thalf=195.3125n tdel=20n

* ---- supplies (from the corner) -------------------------------------------
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ---- analog sources through their source impedance -------------------------
Vinp inp_s 0 0.6
Rinp inp_s vinp 1k
Vinn inn_s 0 0.6
Rinn inn_s vinn 1k
Vrefp refp_s 0 0.85
Rrefp refp_s vrefp 100
Vrefn refn_s 0 0.35
Rrefn refn_s vrefn 100
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Vvcmi vcmi_s 0 0.25
Rvcmi vcmi_s vcmi 1k
Iib vdda ib 10u

* ---- clock: 12 cycles in reset, the measured p1, then a stretched p2 ------
* PULSE with a count of 13: CLK stays low after the 13th high half, so the
* 13th p2 lasts to the end of the run. 50% duty at the 50% points.
Vclk clk_s 0 pulse(0 {vddd} {tdel} 1n 1n {thalf-1n} {tper} 13)
Rclk clk_s clk 50

* ---- bench logic: power-up, reset released at the start of the 13th p1 -----
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 50
Vrst rst_s 0 pwl(0 {vddd} {tdel+12*tper+10n} {vddd} {tdel+12*tper+11n} 0)
Rrst rst_s rst 50
Vrstb rstb_s 0 pwl(0 0 {tdel+12*tper+10n} 0 {tdel+12*tper+11n} {vddd})
Rrstb rstb_s rstb 50
Vq q_s 0 0
Rq q_s q 50
Vqb qb_s 0 {vddd}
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

.tran 0.5n 7.3u 0 1n

.control
save v(vddd) v(p2) v(outp) v(outn)
run
let p2frac = v(p2)/v(vddd)
let vd = v(outp) - v(outn)
* the first p2 edge after the measured p1 (CLK falls at 4.9028 us)
meas tran tp2 when p2frac=0.5 rise=1 td=4.85u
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
