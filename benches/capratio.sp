Mimbit capratio bench: Cs1/Ci1 of the first integrator's capacitor arrays (mismatch samples)
* Figures: cs1p_ff, ci1p_ff, cs1n_ff, ci1n_ff (fF, from AC currents at
* 10 kHz), a1p_err_pct and a1n_err_pct, the ratio Cs1/Ci1 of each side
* against its design value 0.25 (6 units against 24), a1_err_pct the one
* of larger magnitude, and a1_side_pct, the positive side's ratio against
* the negative side's.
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

.control
* every scalar is made here, in the const plot, so that it outlives each
* analysis's plot
let w = 2*pi*1e4
let cs1p = 0
let cs1n = 0
let ci1p = 0
let ci1n = 0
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
.endc
