Mimbit cmp bench: decisions of +-0.1 mV, the held output through the reset, resolve time and kickback
* The comparator, clocked by the real clkgen's cmpclk, decides a differential
* input that alternates in sign every cycle: +0.1, -0.1, +0.1, ... mV, then
* +-7 mV, +-0.1 mV again and +-2 uV, so that every decision is against the previous
* one, the slow decisions of +-0.1 mV follow fast ones, and the last four,
* of +-2 uV, come near metastability.
* Figures:
*   cmp_errors       decisions whose q is not the sign of the input, read at
*                    the end of p1 (0 expected)
*   resolve_ns       the longest time from cmpclk's rise (50% of VDDA) to q
*                    or qb crossing 50% of VDDA, over the decisions
*   hold_glitch_mv   the largest move of q and of qb away from the level they
*                    held at the end of p1, from then to the next cmpclk rise:
*                    the comparator's reset must leave its SR latch as it was
*                    (design review RV2)
*   bit_errors       cycles whose held bit (clkgen's latch, which the DAC and
*                    DOUT use) differs from the decision (0 expected)
*   kick_mv          the largest move of the differential input away from the
*                    applied one while the comparator decides and resets,
*                    through the input's source impedance (kickback into int2)
*   idd_ua           mean VDDA current of the comparator
*
* Sources: the input stands for int2's outputs: common mode 0.6 V (VCM),
* each side through 2 kOhm and 0.5 pF to VSS (an estimate of ota2's output
* impedance at the comparator's edge rate, with its CMFB sense capacitors,
* Ci2's series load and the wiring). CLK through 50 Ohm with 1 ns edges; the
* real clkgen makes cmpclk (and holds the decision in bit); its phase
* outputs carry the kit's cparasitic estimates of their top-level loads.
* Input steps come in the middle of p2, through a 1 ns ramp.

.include spice/cmp.spice
.include spice/clkgen.spice

.param vddd=1.2
.param tper=390.625n thalf=195.3125n tdel=20n

Vdda vdda_s 0 {vdd}
* the comparator's supply through a 0 V source, so its current is measured
Vmeas vdda_s vdda 0
Vddd vddd 0 {vddd}

* input: +-0.1 mV for 6 cycles, +-7 mV for 4, +-0.1 mV for 3, +-2 uV for 4
* (differential, positive on even cycles); each value from the middle of the
* p2 before it
Bdiff dsrc 0 V = v(amp) * v(sgn)
Vamp amp 0 pwl(0 0.1m {tdel+5*tper+thalf+100n} 0.1m {tdel+5*tper+thalf+101n} 7m
+ {tdel+9*tper+thalf+100n} 7m {tdel+9*tper+thalf+101n} 0.1m
+ {tdel+12*tper+thalf+100n} 0.1m {tdel+12*tper+thalf+101n} 2u)
Vsgn sgn 0 pulse(1 -1 {tdel+tper-thalf/2} 1n 1n {tper-1n} {2*tper})
Bp inp_s 0 V = 0.6 + v(dsrc)/2
Bn inn_s 0 V = 0.6 - v(dsrc)/2
Rinp inp_s inp 2k
Cinp inp 0 0.5p
Rinn inn_s inn 2k
Cinn inn 0 0.5p

Vclk clk_s 0 pulse(0 {vddd} {tdel} 1n 1n {thalf-1n} {tper})
Rclk clk_s clk 50
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 50

Xclk vddd 0 clk pdb q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit clkgen
Xdut vdda 0 inp inn cmpclk q qb pdb cmp

* loads: the phase lines of the macro (kit cparasitic; ~0.1 fF/um of
* Metal2 over ~300 um, plus the switch gates they drive, as in the clkgen
* bench), q and qb to clkgen's latch (~80 um), the comparator's clock line
Xw1 p1 0 cparasitic c=150f
Xw2 p2 0 cparasitic c=150f
Xw3 p1d 0 cparasitic c=200f
Xw4 p1db 0 cparasitic c=120f
Xw5 p2d 0 cparasitic c=80f
Xw6 p2db 0 cparasitic c=80f
Xw7 dp 0 cparasitic c=80f
Xw8 dpb 0 cparasitic c=80f
Xw9 dn 0 cparasitic c=80f
Xw10 dnb 0 cparasitic c=80f
Xw11 cmpclk 0 cparasitic c=30f
Xw12 q 0 cparasitic c=12f
Xw13 qb 0 cparasitic c=12f
Xw14 bit 0 cparasitic c=20f

.tran 0.05n {tdel+17*tper} 0 0.2n

.control
save v(cmpclk) v(q) v(qb) v(bit) v(inp) v(inn) v(dsrc) v(p1) v(vdda) i(vmeas)
run
let tper = 390.625e-9
let tdel = 20e-9
meas tran vdd_a find v(vdda) at=1e-9
let vh = vdd_a / 2
let errors = 0
let bit_errors = 0
let resolve = 0
let glitch = 0
let kick = 0
let k = 1
while k < 16
  let t0 = tdel + k * tper
  let t_end1 = t0 + tper / 2 - 2e-9
  let t_next = t0 + tper
  let t_mid = t0 + tper / 2 + 100e-9
  * the input's sign in cycle k, from the source
  meas tran d_k find v(dsrc) at=$&t_end1
  meas tran q_k find v(q) at=$&t_end1
  meas tran qb_k find v(qb) at=$&t_end1
  let want = 0
  if d_k > 0
    let want = 1
  end
  let got = 0
  if q_k > vh
    let got = 1
  end
  if want ne got
    let errors = errors + 1
  end
  * resolve: cmpclk rise to q or qb crossing, whichever moves (the new state)
  meas tran tc when v(cmpclk)=$&vh rise=1 from=$&t0
  if got > 0
    meas tran tq when v(q)=$&vh rise=1 from=$&tc to=$&t_end1
  else
    meas tran tq when v(qb)=$&vh rise=1 from=$&tc to=$&t_end1
  end
  let r = tq - tc
  if r > resolve
    let resolve = r
  end
  * the held levels through the reset, to the next cmpclk rise
  meas tran tcn when v(cmpclk)=$&vh rise=1 from=$&t_mid
  meas tran qmax max v(q) from=$&t_end1 to=$&tcn
  meas tran qmin min v(q) from=$&t_end1 to=$&tcn
  meas tran qbmax max v(qb) from=$&t_end1 to=$&tcn
  meas tran qbmin min v(qb) from=$&t_end1 to=$&tcn
  let g1 = abs(qmax - q_k)
  let g2 = abs(qmin - q_k)
  let g3 = abs(qbmax - qb_k)
  let g4 = abs(qbmin - qb_k)
  if g1 > glitch
    let glitch = g1
  end
  if g2 > glitch
    let glitch = g2
  end
  if g3 > glitch
    let glitch = g3
  end
  if g4 > glitch
    let glitch = g4
  end
  * the held bit in the p2 after the decision
  meas tran bit_k find v(bit) at=$&t_mid
  let bgot = 0
  if bit_k > vh
    let bgot = 1
  end
  if bgot ne got
    let bit_errors = bit_errors + 1
  end
  * kickback: the differential input against the applied, from the clock edge to the end of p1
  let kd = v(inp) - v(inn) - v(dsrc)
  meas tran kmax max kd from=$&t0 to=$&t_end1
  meas tran kmin min kd from=$&t0 to=$&t_end1
  if abs(kmax) > kick
    let kick = abs(kmax)
  end
  if abs(kmin) > kick
    let kick = abs(kmin)
  end
  let k = k + 1
end
meas tran iavg avg i(vmeas) from=$&tdel to=$&t_next
let cmp_errors = errors
let resolve_ns = resolve * 1e9
let hold_glitch_mv = glitch * 1e3
let kick_mv = kick * 1e3
let idd_ua = 1e6 * iavg
echo "cmp_errors = $&cmp_errors"
echo "bit_errors = $&bit_errors"
echo "resolve_ns = $&resolve_ns"
echo "hold_glitch_mv = $&hold_glitch_mv"
echo "kick_mv = $&kick_mv"
echo "idd_ua = $&idd_ua"
.endc
