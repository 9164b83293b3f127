* Mimbit bias start-up bench
*
* Three transients of the bias block, each loaded like the real circuit:
*   mode 1: VDDA ramps 0 -> vdd in 1 us (pdb follows VDDA: active from the start)
*   mode 2: VDDA ramps 0 -> vdd in 1 ms
*   mode 3: VDDA at vdd; pdb high, low (power-down) at 1 us, high again at 4 us
* Start-up time: from VDDA reaching 1.078 V (modes 1, 2; 2 mV under 1.08 V so
* that the crossing exists at vdd = 1.08 V, which times from slightly earlier)
* or from pdb crossing half its swing on release (mode 3), to the last instant
* that ib1 lies outside +-1% of its final value (mean of the last 1 us). A
* current that is already within 1% at that instant gives 0.
* No value is printed for a mode whose final ib1 is below 3 uA, still drifts
* (last 1 us against the 1 us before, > 0.1%), or differs by more than 0.5%
* from the other modes' final ib1 (the same supply must give the same
* operating point); startup_us is printed only if all three modes are valid.
*
* Loads: ib1 and ib2 into NMOS diodes like the OTAs' ib ports;
* vcmi into 4.5 pF of MIM (Cs1 and Cs2 of both halves) whose far plate a
* 2.56 MHz square wave of 0.1 V moves: the common-mode charge each cycle for
* a 0.1 V difference between the input and reference common modes (the
* differential charge of the two halves cancels at vcmi).
* Supply through 1 Ohm, pdb through 1 kOhm with 2 ns edges.
* bias_pd_ua: VDDA current averaged over the clock period that ends 2 us into
* power-down (mode 3).

.param mode=1
.param tr={mode==2 ? 1m : (mode==3 ? 0.5u : 1u)}
.param v0={mode==3 ? vdd : 0}
.param tpdn={mode==3 ? 1u : 2m}
.param tpup={mode==3 ? 4u : 3m}

Vsup vsup 0 PWL(0 {v0} {tr} {vdd})
Rsup vsup vdda 1
Vpd pds 0 PWL(0 {v0} {tr} {vdd} {tpdn} {vdd} {tpdn+2n} 0 {tpup} 0 {tpup+2n} {vdd})
Rpd pds pdb 1k

Xb vdda 0 pdb ib1 ib2 vcmi bias

* OTA ib-port loads: ota1's diode (5/1 um, as spice/ota1.spice) and, for ota2 (its
* netlist not written yet), a diode at the same current density (2.5/1 um)
VM1 ib1 ib1m 0
XL1 ib1m ib1m 0 0 sg13_lv_nmos w=5u l=1u
VM2 ib2 ib2m 0
XL2 ib2m ib2m 0 0 sg13_lv_nmos w=2.5u l=1u

* vcmi load: 4.5 pF MIM kicked by 0.1 V at 2.56 MHz through 100 Ohm
XCs vcmi ck cap_cmim w=54.77u l=54.77u
Vck ckk 0 PULSE(0 0.1 0 1n 1n 194.3n 390.6n)
Rck ckk ck 100

.control
set ok1=0
set ok2=0
set ok3=0
foreach m 1 2 3
  alterparam mode=$m
  reset
  if $m = 2
    tran 100n 1.03m 0 1u
    set tstep=100n
  else
    tran 10n 30u 0 20n
    set tstep=10n
  end
  linearize i(vm1) i(vm2) v(vdda) v(pdb) v(vcmi) i(vsup)
  let n = length(time)
  let k1 = n - 1 - floor(1u/$tstep)
  let k2 = n - 1 - floor(2u/$tstep)
  let i1 = i(vm1)
  let ifin = mean(i1[k1,n-1])
  let iprev = mean(i1[k2,k1])
  let drift = abs(ifin/iprev - 1)
  if $m = 3
    let t0 = vecmin(time + 1 - (v(pdb) gt 0.5*vecmax(v(pdb)))*(time gt 3u))
  else
    let t0 = vecmin(time + 1 - (v(vdda) gt 1.078))
  end
  let bad = abs(i1 - ifin) gt 0.01*abs(ifin)
  let tlast = vecmax(time*bad)
  let ts = (tlast - t0)*1e6
  let ts = (ts + abs(ts))/2
  let valid = (ifin gt 3e-6)*(drift lt 1e-3)*(t0 lt 0.5)
  set ts$m="$&ts"
  set if$m="$&ifin"
  set ok$m="$&valid"
  if $m = 3
    let ib2 = mean(i(vm2)[k1,n-1])*1e6
    let ib1u = ifin*1e6
    let vc = mean(v(vcmi)[k1,n-1])
    let vcpp = (vecmax(v(vcmi)[k1,n-1]) - vecmin(v(vcmi)[k1,n-1]))*1e3
    let itot = -mean(i(vsup)[k1,n-1])*1e6
    let kp = floor(3u/$tstep)
    let kq = kp - floor(390.6n/$tstep)
    let ipd = -mean(i(vsup)[kq,kp-1])*1e6
    set ib1s="$&ib1u"
    set ib2s="$&ib2"
    set vcs="$&vc"
    set vcpps="$&vcpp"
    set itots="$&itot"
    set ipds="$&ipd"
  end
end
let f1 = $if1
let f2 = $if2
let f3 = $if3
let fmax = vecmax(f1)
let fmin = vecmin(f1)
if f2 > fmax
  let fmax = f2
end
if f3 > fmax
  let fmax = f3
end
if f2 < fmin
  let fmin = f2
end
if f3 < fmin
  let fmin = f3
end
let agree = (fmax/fmin - 1) lt 5e-3
let v1 = $ok1*agree
let v2 = $ok2*agree
let v3 = $ok3*agree
let t1 = $ts1
let t2 = $ts2
let t3 = $ts3
let worst = t1
if t2 > worst
  let worst = t2
end
if t3 > worst
  let worst = t3
end
if v1 > 0.5
  echo "startup_fast_us = $&t1"
end
if v2 > 0.5
  echo "startup_slow_us = $&t2"
end
if v3 > 0.5
  echo "startup_pd_us = $&t3"
end
if v1*v2*v3 > 0.5
  echo "startup_us = $&worst"
end
echo "ib1_ua = $ib1s"
echo "ib2_ua = $ib2s"
echo "vcmi_v = $vcs"
echo "vcmi_ripple_mv = $vcpps"
echo "bias_active_ua = $itots"
echo "bias_pd_ua = $ipds"
.endc
.end
