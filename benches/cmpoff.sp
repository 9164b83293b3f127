Mimbit cmpoff bench: input offset of the comparator (mismatch samples)
* Figure: offset_mv, the differential input (inp - inn) at which the
* comparator's decision turns from 0 to 1, found by a successive-
* approximation search of 11 trials between -30 and +30 mV (a step of
* 30 uV at the end). Each trial is a transient of two decisions: one of
* -10 mV (q = 0), then one of the trial value, read at the end of its
* evaluation. A run keeps its mismatch sample across the trials. No value
* when the search ends within one step of either end (a comparator stuck at
* one output walks it there, and ten such samples would have no spread).
* Input common mode 0.6 V (VCM, int2's output level), each side through
* 2 kOhm and 0.5 pF (as benches/cmp.sp). The comparator's clock is a bench
* source through 50 Ohm with 0.3 ns edges (clkgen's cmpclk driver gives
* 0.2-0.4 ns; benches/cmp.sp runs it with the real clkgen); it is high for
* 180 ns of each 390.625 ns period, as cmpclk is.
.include spice/cmp.spice

.param vddd=1.2
.param vtest=0
.param tper=390.625n thalf=195.3125n tdel=20n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vd dsrc 0 pwl(0 -10m {tdel+thalf+100n} -10m {tdel+thalf+101n} {vtest})
Bp inp_s 0 V = 0.6 + v(dsrc)/2
Bn inn_s 0 V = 0.6 - v(dsrc)/2
Rinp inp_s inp 2k
Cinp inp 0 0.5p
Rinn inn_s inn 2k
Cinn inn 0 0.5p
Vclk clk_s 0 pulse(0 {vddd} {tdel} 0.3n 0.3n 180n {tper})
Rclk clk_s cmpclk 50
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 50
Xdut vdda 0 inp inn cmpclk q qb pdb cmp
Xw1 cmpclk 0 cparasitic c=30f
Xw2 q 0 cparasitic c=12f
Xw3 qb 0 cparasitic c=12f

.control
let lo = -30e-3
let hi = 30e-3
let mid = 0
let trials = 0
let qv = 0
let t_read = 20e-9 + 390.625e-9 + 178e-9
while trials < 11
  let mid = (lo + hi)/2
  alterparam vtest = $&mid
  reset
  tran 0.1n 0.6u 0 0.5n
  meas tran qv find v(q) at=$&t_read
  meas tran vv find v(vdda) at=$&t_read
  if qv > vv/2
    let hi = mid
  else
    let lo = mid
  end
  let trials = trials + 1
  destroy
end
let offset_mv = 1e3*(lo + hi)/2
if abs(offset_mv) < 29.9
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv: no value, the search ended at its bound ($&offset_mv mV)"
end
.endc
