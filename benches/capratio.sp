Mimbit capratio bench: the capacitor ratios of both integrators, a1 = Cs1/Ci1, b2 = Cs2y/Ci2, c2 = Cs2r/Ci2 (mismatch samples)
* Figures: cs1p_ff, ci1p_ff, cs1n_ff, ci1n_ff (fF, from AC currents at
* 10 kHz), a1p_err_pct and a1n_err_pct, the ratio Cs1/Ci1 of each side
* against its design value 0.25 (6 units against 24), a1_err_pct the one
* of larger magnitude, and a1_side_pct, the positive side's ratio against
* the negative side's.
* int2 (sc2, 2, 1 and 4 units): cs2yp_ff, cs2yn_ff, cs2rp_ff, cs2rn_ff,
* ci2p_ff, ci2n_ff; b2p_err_pct, b2n_err_pct against 0.5, c2p_err_pct,
* c2n_err_pct against 0.25, and int2_err_pct, the one of the four of largest
* magnitude. One sc2 instance, its phases altered between two states:
*   phase-1 state (p1, p1d on): an AC voltage on vinp2 sends Cs2yp's current
*   into vcmi2 (Cs2r's bottom plates are shorted together and its top plates
*   sit at vcmi2: no current); one on outp2 sends Ci2p's into sump2;
*   phase-2 state with dp high (p2, p2d, dp on): an AC voltage on vrefp2
*   reaches Cs2rp's bottom plate through the dp/dpb switch and sends its
*   current into sump2 (Cs2y's bottom plates are shorted together, their top
*   plates at sump2 and sumn2: no current); one on vrefn2 sends Cs2rn's
*   current into sumn2.
* The model (model/blocks.py) runs this deck for its coefficients.
* sc1 as drawn in the schematic, with static phases: p1 and p1d on (Cs1
* between vinp/vinn and vcmi through its switches), p2, p2d, dp, dn and the
* reset off (Ci1 between sump/sumn and outp/outn). An AC voltage on vinp
* sends Cs1p's current into vcmi; one on outp sends Ci1p's into sump; each
* is read in a 0 V source in series with the DC level of that node. The
* switches' on-resistance (a few kOhm) against 1.5 pF is 1e-4 of the
* reactance at 10 kHz; junctions and plate parasitics to VSS carry no
* current into the sensed nodes.
.include spice/sc1.spice

Vdda vdda 0 {vdd}
Vddd hi 0 {vddd}
Vlo lo 0 0
Vinp vinp 0 dc 0.6 ac 0
Vinn vinn 0 dc 0.6 ac 0
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vcmi cmi_s 0 {0.4*vdd}
Vscm cmi_s vcmi 0
Vsump sum_s 0 {0.4*vdd}
Vsp sum_s sump 0
Vsn sum_s sumn 0
Voutp outp 0 dc 0.6 ac 0
Voutn outn 0 dc 0.6 ac 0
* sc1 ports: vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b
* p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb
Xs vdda 0 vinp vinn vrefp vrefn vcmi sump sumn outp outn hi lo hi lo lo hi lo hi lo hi lo hi lo hi sc1

* ---- sc2 (int2's switches and capacitors) ----
Vinp2 vinp2 0 dc 0.6 ac 0
Vinn2 vinn2 0 dc 0.6 ac 0
Vrefp2 vrefp2 0 dc 0.85 ac 0
Vrefn2 vrefn2 0 dc 0.35 ac 0
Vcmi2 cmi2_s 0 {0.4*vdd}
Vscm2 cmi2_s vcmi2 0
Vsp2 cmi2_s sump2 0
Vsn2 cmi2_s sumn2 0
Voutp2 outp2 0 dc 0.6 ac 0
Voutn2 outn2 0 dc 0.6 ac 0
* phase sources, phase-1 state (altered to the phase-2 state below)
Vq1 q1 0 {vddd}
Vq1b q1b 0 0
Vq1d q1d 0 {vddd}
Vq1db q1db 0 0
Vq2 q2 0 0
Vq2b q2b 0 {vddd}
Vq2d q2d 0 0
Vq2db q2db 0 {vddd}
Vqdp qdp 0 0
Vqdpb qdpb 0 {vddd}
Xs2 vdda 0 vinp2 vinn2 vrefp2 vrefn2 vcmi2 sump2 sumn2 outp2 outn2 q1 q1b q1d q1db q2 q2b q2d q2db qdp qdpb lo hi lo hi sc2

.control
* every scalar is made here, in the const plot, so that it outlives each
* analysis's plot
let w = 2*pi*1e4
let cs1p = 0
let cs1n = 0
let ci1p = 0
let ci1n = 0
let cs2yp = 0
let cs2yn = 0
let ci2p = 0
let ci2n = 0
let cs2rp = 0
let cs2rn = 0
let vhi = @vddd[dc]
alter vinp acmag = 1
ac lin 1 1e4 1e4
let cs1p = mag(i(vscm))/w
alter vinp acmag = 0
alter vinn acmag = 1
ac lin 1 1e4 1e4
let cs1n = mag(i(vscm))/w
alter vinn acmag = 0
alter voutp acmag = 1
ac lin 1 1e4 1e4
let ci1p = mag(i(vsp))/w
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 1e4 1e4
let ci1n = mag(i(vsn))/w
let cs1p_ff = cs1p*1e15
let cs1n_ff = cs1n*1e15
let ci1p_ff = ci1p*1e15
let ci1n_ff = ci1n*1e15
let a1p_err_pct = 100*((cs1p/ci1p)/0.25 - 1)
let a1n_err_pct = 100*((cs1n/ci1n)/0.25 - 1)
let a1_err_pct = a1p_err_pct
if abs(a1n_err_pct) > abs(a1p_err_pct)
  let a1_err_pct = a1n_err_pct
end
let a1_side_pct = 100*((cs1p/ci1p)/(cs1n/ci1n) - 1)
echo "cs1p_ff = $&cs1p_ff"
echo "ci1p_ff = $&ci1p_ff"
echo "cs1n_ff = $&cs1n_ff"
echo "ci1n_ff = $&ci1n_ff"
echo "a1p_err_pct = $&a1p_err_pct"
echo "a1n_err_pct = $&a1n_err_pct"
echo "a1_err_pct = $&a1_err_pct"
echo "a1_side_pct = $&a1_side_pct"
* ---- sc2, phase-1 state ----
alter vinp2 acmag = 1
ac lin 1 1e4 1e4
let cs2yp = mag(i(vscm2))/w
alter vinp2 acmag = 0
alter vinn2 acmag = 1
ac lin 1 1e4 1e4
let cs2yn = mag(i(vscm2))/w
alter vinn2 acmag = 0
alter voutp2 acmag = 1
ac lin 1 1e4 1e4
let ci2p = mag(i(vsp2))/w
alter voutp2 acmag = 0
alter voutn2 acmag = 1
ac lin 1 1e4 1e4
let ci2n = mag(i(vsn2))/w
alter voutn2 acmag = 0
* ---- sc2, phase-2 state with dp high ----
alter vq1 = 0
alter vq1b = $&vhi
alter vq1d = 0
alter vq1db = $&vhi
alter vq2 = $&vhi
alter vq2b = 0
alter vq2d = $&vhi
alter vq2db = 0
alter vqdp = $&vhi
alter vqdpb = 0
alter vrefp2 acmag = 1
ac lin 1 1e4 1e4
let cs2rp = mag(i(vsp2))/w
alter vrefp2 acmag = 0
alter vrefn2 acmag = 1
ac lin 1 1e4 1e4
let cs2rn = mag(i(vsn2))/w
let cs2yp_ff = cs2yp*1e15
let cs2yn_ff = cs2yn*1e15
let cs2rp_ff = cs2rp*1e15
let cs2rn_ff = cs2rn*1e15
let ci2p_ff = ci2p*1e15
let ci2n_ff = ci2n*1e15
let b2p_err_pct = 100*((cs2yp/ci2p)/0.5 - 1)
let b2n_err_pct = 100*((cs2yn/ci2n)/0.5 - 1)
let c2p_err_pct = 100*((cs2rp/ci2p)/0.25 - 1)
let c2n_err_pct = 100*((cs2rn/ci2n)/0.25 - 1)
let int2_err_pct = b2p_err_pct
if abs(b2n_err_pct) > abs(int2_err_pct)
  let int2_err_pct = b2n_err_pct
end
if abs(c2p_err_pct) > abs(int2_err_pct)
  let int2_err_pct = c2p_err_pct
end
if abs(c2n_err_pct) > abs(int2_err_pct)
  let int2_err_pct = c2n_err_pct
end
echo "cs2yp_ff = $&cs2yp_ff"
echo "cs2yn_ff = $&cs2yn_ff"
echo "cs2rp_ff = $&cs2rp_ff"
echo "cs2rn_ff = $&cs2rn_ff"
echo "ci2p_ff = $&ci2p_ff"
echo "ci2n_ff = $&ci2n_ff"
echo "b2p_err_pct = $&b2p_err_pct"
echo "b2n_err_pct = $&b2n_err_pct"
echo "c2p_err_pct = $&c2p_err_pct"
echo "c2n_err_pct = $&c2n_err_pct"
echo "int2_err_pct = $&int2_err_pct"
.endc
