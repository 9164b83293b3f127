* ota1 bench: DC gain over the y1 swing, differential loop phase margin at the p2 feedback factor and load, CMFB loop phase margin
*
* Prints (name = number): vocm_err_mv, gain_db, gain0_db, ugf_mhz, pm_deg, cm_ugf_mhz, cm_pm_deg, idd_ua.
* No figure is printed unless the output common mode at the operating point is within 5 mV of VCM.
*
* The OTA's switched-capacitor CMFB has no DC path. For .op and .ac, xt and xg hold
* their CMFB control node (xNAME.cmc) through a 1 GOhm bench resistor from a source whose DC
* value a bench servo finds (output CM at VCM; the deck prints the error), constant at every
* .ac frequency. A plain source stepped by a .control search was tried first: with 1 GOhm on
* the node, ngspice's current tolerance leaves the node's voltage loose by about a millivolt
* and the open CM gain (about 2000) turns that into hundreds of millivolts at the outputs.
* Phases are static in integration (p2 high, p1 low).
*
* Instances, all driven from the same bench sources:
*   xg  DC gain: ideal differential DC feedback (bench) that holds the inputs at vcmi and
*       sets the differential output to v(vdn). gain0_db = |v(out)/v(in)| at 100 Hz at zero
*       output; gain_db = the least dVout/dVin over 0.0425 V steps of a DC sweep of the
*       differential output from -0.34 to +0.34 V (the y1 range, architecture: +-0.34 V for
*       a -6 dBFS tone), with tolerances tightened to 1e-6 relative and 10 nV for that sweep.
*       The sweeps go on to +-0.51 V (12 steps each way) for the model (model/blocks.py),
*       which reads every step as an echoed line 'gain_curve <output V> <dVout/dVin> <CM
*       error mV>' (design review RV4: the gain over the y1 swing of the whole input
*       range); gain_db and its CM check keep to the first 8 steps each way.
*   xt  differential loop gain with Tian's double injection (voltage, then current) at the OTA
*       inputs, in the integration-phase network: Ci1 = 6 pF from each output to its summing
*       node, Cs1 = 1.5 pF from the summing node to the reference through 100 Ohm, wire and
*       switch loads. The summing nodes get their DC through 100 MOhm from an ideal
*       differential servo (no effect above a few kHz).
*       The CM loop is broken at the CMFB control node (xt.cmc) by two current injections
*       on the same instance: into the node (A = v(ocm)/v(cmc), the forward ratio) and into
*       both outputs in common mode (B = v(cmc)/v(ocm), the return ratio, with the node's own
*       loads); T_cm = -A*B. The node has no other DC path than the hold resistor, so each
*       ratio is the node-to-node transfer with the loop's real loading.
*   (Separate instances with a driven control node and driven outputs were tried first:
*   the .op of the four-instance deck failed to converge at ff_hot.)
.include spice/bias.spice
.param vholdp=0.65
* Bias: each OTA instance has a bias block of its own (spice/bias.spice),
* which gives its ib and the input common mode vcmi (2/5 of VDDA), as in the
* macro; a fixed bench current and vcmi read the rows at the wrong bias at
* the extreme corners (design review RV3).

* ---- supplies and bench sources (real source impedances) ----
Vdd vdda 0 {vdd}
Vss vss 0 0
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 100
Vp2 p2_s 0 {vddd}
Rp2 p2_s p2 100
Vp1 p1_s 0 0
Rp1 p1_s p1 100
Vref ref_s 0 0.6
Rrefp ref_s trefp 100
Rrefn ref_s trefn 100
Rrefpa ref_s arefp 100
Rrefna ref_s arefn 100
Rrefpb ref_s brefp 100
Rrefnb ref_s brefn 100
* CMFB hold: DC servo (bench). Each hold source is its base value plus 1e3 times the output
* common-mode error, taken through a low-pass of 1e6 s;
* the base follows the last held value, so the error left is a microvolt or so: at DC (.op) the servo finds the held
* value that puts the output CM at VCM; at every frequency of the .ac runs (>= 1 Hz) the hold
* is a constant source, so the CM loop through the OTA's own CMFB is the only one there.
Vhold hta 0 {vholdp}
Bocmt ocmt 0 V = (v(toutp) + v(toutn))/2
Rlpt ocmt ocmtf 1
Clpt ocmtf 0 1e6
Bhold hold 0 V = v(hta) + 1e3*(v(ocmtf) - 0.6)
Vholdg hga 0 {vholdp}
Bocmg ocmg 0 V = (v(goutp) + v(goutn))/2
Rlpg ocmg ocmgf 1
Clpg ocmgf 0 1e6
Bholdg holdg 0 V = v(hga) + 1e3*(v(ocmgf) - 0.6)

* ---- xg: DC gain ----
* bias block of this instance (ib1 into the OTA, ib2 into an NMOS diode like ota2's, vcmi)
Xgbias vdda vss pdb ibg gib2 vcmig bias
Xlg gib2 gib2 0 0 sg13_lv_nmos w=3.58u l=1u
xg vdda vss ginp ginn goutp goutn vcm ibg p1 p2 pdb ota1
Rhg xg.cmc holdg 1G
Vvd vdn 0 0
Bgn gxn 0 V = v(vcmig) + 0.5*(v(goutp) - v(goutn) - v(vdn))
Vsgn gxn ginn dc 0 ac 0.5
Bgp gxp 0 V = v(vcmig) - 0.5*(v(goutp) - v(goutn) - v(vdn))
Vsgp gxp ginp dc 0 ac -0.5
Cwgp goutp 0 100f
Cwgn goutn 0 100f

* ---- xt: differential loop gain (Tian) in the p2 network ----
* xt has a supply of its own so that its current can be printed
Vddt vdda_t 0 {vdd}
* bias block of this instance, on the main supply (ib1 into the OTA, ib2 into an NMOS diode like ota2's, vcmi)
Xtbias vdda vss pdb ibt tib2 vcmit bias
Xlt tib2 tib2 0 0 sg13_lv_nmos w=3.58u l=1u
xt vdda_t vss tinp tinn toutp toutn vcm ibt p1 p2 pdb ota1
Rht xt.cmc hold 1G
* Ci1 (24 units) and Cs1 (6 units) of 250 fF cap_cmim, top plate to the summing node
xcitp tsump toutp cap_cmim w=12.86u l=12.86u m=24
xcitn tsumn toutn cap_cmim w=12.86u l=12.86u m=24
xcstp tsump trefp cap_cmim w=12.86u l=12.86u m=6
xcstn tsumn trefn cap_cmim w=12.86u l=12.86u m=6
* wire and switch loads (estimate: sc1 switch junctions and about 100 um of metal per net)
Cstp tsump 0 20f
Cstn tsumn 0 20f
Cwtp toutp 0 100f
Cwtn toutn 0 100f
* DC of the summing nodes: 100 MOhm from an ideal differential servo that holds the inputs
* at vcmi and the differential output near zero (pole near 200 Hz, far below the crossover)
Btdp tdp 0 V = v(vcmit) + 0.5*(v(toutp) - v(toutn))
Rtdp tdp tsump 100MEG
Btdn tdn 0 V = v(vcmit) - 0.5*(v(toutp) - v(toutn))
Rtdn tdn tsumn 100MEG
* Tian probes: sump drives inn, sumn drives inp (docs/interfaces.md); differential injection
Vinjp tsump txp dc 0 ac 0
Iinjp 0 txp dc 0 ac 0
Vfwdp txp tinn 0
Vinjn tsumn txn dc 0 ac 0
Iinjn 0 txn dc 0 ac 0
Vfwdn txn tinp 0
* CM loop: AC current into the CMFB control node, and AC current into both outputs in common mode
Icmi 0 xt.cmc dc 0 ac 0
Iocp 0 toutp dc 0 ac 0
Iocn 0 toutn dc 0 ac 0

.control
set num_threads=1
* every scalar is made here, in the const plot, so that it outlives each analysis's plot
let vcmv = 0.6
let ht = 0
let hg = 0
let ha = 0
let ht1 = 0
let err = 1
let err1 = 1
let slope = -1
let k = 0
let vcmc = 0
let vocm_err_mv = 1000
let acm_err_mv = 1000
let gcm_err_mv = 1000
let idd_ua = 0
let ugf = -1
let pm = -1
let cugf = -1
let cpm = -1
let ugf_mhz = 0
let cm_ugf_mhz = 0
let pm_deg = 0
let cm_pm_deg = 0
let tdm_lf_db = 0
let j = 1
let n = 0
let a = 0
let gmin = 1e12
let m = 0
let ok = 1
let vd = 0
let sn = 0
let sp = 0
let lo = 0
let hi = 0
let mid = 0
let errg = 1
let errg_mv = 1000
let vdo = 0
let g = 0
let gdb = 0
let g0 = 0
let gain0_db = 0
let gain_db = 0
let tvk = 0
let tcmk = 0
let tdmk = 0
let acmk = 0
let g0 = 0
* ---- operating point (DC servo on the hold sources) ----
op
let ht = v(hold)
let hg = v(holdg)
alter vhold dc = $&ht
alter vholdg dc = $&hg
op
let ht = v(hold)
let hg = v(holdg)
let vcmc = v(xt.cmc)
let vocm_err_mv = 1000*((v(toutp) + v(toutn))/2 - vcmv)
let gcm_err_mv = 1000*((v(goutp) + v(goutn))/2 - vcmv)
let idd_ua = -1e6*i(vddt)
echo "hold $&ht V, control node $&vcmc V; CM error xt $&vocm_err_mv mV, xg $&gcm_err_mv mV"
if abs(vocm_err_mv) > 5
  echo "output common mode not at VCM within 5 mV: no figures"
  quit
end
print vocm_err_mv
print idd_ua

* ---- AC run 1: Tian voltage injection (differential) ----
alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
ac dec 20 100 3g
let tv = -(v(tsump) - v(tsumn))/(v(txp) - v(txn))
let tvk = tv
let g0v = mag((v(goutp) - v(goutn))/(v(ginp) - v(ginn)))
let g0 = g0v[0]
* ---- AC run 2: Tian current injection (differential) ----
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 20 100 3g
let ti = -(i(vinjp) - i(vinjn))/(i(vfwdp) - i(vfwdn))
let tdm = (tvk*ti - 1)/(tvk + ti + 2)
let tdmk = tdm
* ---- AC run 3: current into the control node: forward ratio A = v(ocm)/v(cmc) ----
alter iinjp acmag = 0
alter iinjn acmag = 0
alter icmi acmag = 1
ac dec 20 100 3g
let acm = ((v(toutp) + v(toutn))/2)/v(xt.cmc)
let acmk = acm
* ---- AC run 4: CM current into the outputs: return ratio B = v(cmc)/v(ocm) ----
alter icmi acmag = 0
alter iocp acmag = 0.5
alter iocn acmag = 0.5
ac dec 20 100 3g
let bcm = v(xt.cmc)/((v(toutp) + v(toutn))/2)
let tcmk = -acmk*bcm
let tdm = tdmk
let ph = 180*cph(tdm)/pi
let mg = mag(tdm)
let n = length(mg)
let j = 1
let ugf = -1
let pm = -1
while j < n
  if mg[j-1] >= 1
    if mg[j] < 1
      let a = (ln(mg[j-1]))/(ln(mg[j-1]) - ln(mg[j]))
      let ugf = real(frequency[j-1])*exp(a*ln(real(frequency[j])/real(frequency[j-1])))
      let pm = 180 + ph[j-1] + a*(ph[j] - ph[j-1])
      break
    end
  end
  let j = j + 1
end
let phc = 180*cph(tcmk)/pi
let mgc = mag(tcmk)
let j = 1
let cugf = -1
let cpm = -1
while j < n
  if mgc[j-1] >= 1
    if mgc[j] < 1
      let a = (ln(mgc[j-1]))/(ln(mgc[j-1]) - ln(mgc[j]))
      let cugf = real(frequency[j-1])*exp(a*ln(real(frequency[j])/real(frequency[j-1])))
      let cpm = 180 + phc[j-1] + a*(phc[j] - phc[j-1])
      break
    end
  end
  let j = j + 1
end
let ugf_mhz = ugf/1e6
let cm_ugf_mhz = cugf/1e6
let tdm_lf_db = db(tdm[0])
echo "loop gain at 100 Hz: $&tdm_lf_db dB"
if ugf > 0
  let pm_deg = pm
  print ugf_mhz
  print pm_deg
end
if cugf > 0
  let cm_pm_deg = cpm
  print cm_ugf_mhz
  print cm_pm_deg
end

* ---- DC gain over the output swing (xg), DC sweeps from zero outwards ----
option reltol=1e-6 vntol=1e-8
let gmin = 1e12
let errg_mv = 0
foreach lim 0.51 -0.51
  let stp = $lim/12
  dc vvd 0 $lim $&stp
  let od = v(goutp) - v(goutn)
  let id = v(ginp) - v(ginn)
  let cme = 1000*abs((v(goutp) + v(goutn))/2 - vcmv)
  let m = 1
  while m < length(od)
    let g = abs((od[m] - od[m-1])/(id[m] - id[m-1]))
    let ym = (od[m] + od[m-1])/2
    let cm_mv = cme[m]
    echo "gain_curve $&ym $&g $&cm_mv"
*   the row's least gain and CM error over the first 8 steps (+-0.34 V)
    if m <= 8
      if g < gmin
        let gmin = g
      end
      if cme[m] > errg_mv
        let errg_mv = cme[m]
      end
    end
    let m = m + 1
  end
  let vdo = od[8]
  let gdb = db(gmin)
  echo "swing to $&vdo V: least gain so far $&gdb dB, worst CM error $&errg_mv mV"
end
let gain0_db = db(g0)
print gain0_db
if errg_mv < 5
  let gain_db = db(gmin)
  print gain_db
else
  echo "output common mode of the gain instance not at VCM within 5 mV: no gain figure"
end
.endc
.end
