Mimbit clkgen bench: non-overlap, delays, VDDD current and the power-down state
* Figures (ns at the 50% points of VDDD):
*   nonoverlap_ns  the lesser of p1 fall -> p2 rise and p2 fall -> p1 rise
*   dead_ns        p1 fall -> dp rise (non-overlap plus delay: the time from
*                  the OTA-side switch opening to the reference connecting)
*   p2_dp_ns       p2 rise -> dp rise (inside the settling window of int1)
*   td_ns          the lesser of p1 fall -> p1d fall and p2 fall -> p2d fall
*                  (bottom-plate order: the delayed phase falls later)
*   nod_ns         the lesser of p1d fall -> p2 rise and p2d fall -> p1 rise
*   cmp_rise_ns    p1 rise -> cmpclk rise; cmp_fall_ns p1 fall -> cmpclk fall
*   iddd_ua        mean VDDD current over two cycles (clkgen alone)
*   pd_max_mv      the highest of p1, p2, p1d, p2d, dp, dn, cmpclk once en is
*                  low (power-down)
*   hold_dp_mv     the highest dp, and hold_dn_drop_mv the deepest fall of dn
*                  below VDDD, in the p2 during which q flips 2 ns after CLK
*                  falls (a decision moving as the comparator resets, design
*                  review RV2): the held bit must keep dp low and dn high
*                  until p2d falls; hold_next_dp_mv is dp in the next p2,
*                  where the flip counts (it must be high)
* Loads: the real int1 (ota1 with its CMFB switches, sc1) and int2's sc2, and
* the kit's cparasitic for what is not here: ~300 um of top-level wiring per
* phase line (~0.1 fF/um, 30 fF), ota2's CMFB switches (15 fF per phase, an
* allowance like ota1's) and the comparator's clock input (20 fF).
* q = 1 until 600 ns and 0 after, so both dp and dn switch; q flips back to 1
* 2 ns after CLK's fall at 996.6 ns. CLK through 50 Ohm with 1 ns edges. en
* (pdb) is high from the start (CLK low: p2 is on, so the capacitor nodes
* have a DC path at the operating point) and falls at 1.4 us. ib and vcmi
* come from the bias block, as in the macro.

* A shunt on every node: the bottom plates that sc2 shorts together float as
* a pair in each phase (capacitors and off switches only), and the operating
* point fails at ss_cold without a DC path. With the bias block in the bench,
* 1 TOhm (the sign-off options' value) was too little at ss_cold (gmin and
* source stepping failed, then the transient operating point); 100 GOhm, as
* in the int1 bench, moves the summing nodes by well under a microvolt.
.option rshunt=1e11

.include spice/int1.spice
.include spice/clkgen.spice
.include spice/sc2.spice
.include spice/bias.spice

.param vddd=1.2
.param tper=390.625n thalf=195.3125n tdel=20n

Vdda vdda 0 {vdd}
Vddd vddd_s 0 {vddd}
* clkgen's supply through a 0 V source, so its own current is measured
Vmeas vddd_s vddd 0

Vin in_s 0 0.6
Rinp in_s vinp 1k
Rinn in_s vinn 1k
Vrefp refp_s 0 0.85
Rrefp refp_s vrefp 100
Vrefn refn_s 0 0.35
Rrefn refn_s vrefn 100
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Xbias vdda 0 pdb ib ib2 vcmi bias
Xl2 ib2 ib2 0 0 sg13_lv_nmos w=3.58u l=1u

Vclk clk_s 0 pulse(0 {vddd} {tdel} 1n 1n {thalf-1n} {tper})
Rclk clk_s clk 50
Ven en_s 0 pwl(0 {vddd} 1400n {vddd} 1401n 0)
Ren en_s pdb 50
Vq q_s 0 pwl(0 {vddd} 600n {vddd} 601n 0 998.6n 0 999.6n {vddd})
Rq q_s q 50
Vqb qb_s 0 pwl(0 0 600n 0 601n {vddd} 998.6n {vddd} 999.6n 0)
Rqb qb_s qb 50
Vrst rst_s 0 0
Rrst rst_s rst 50
Vrstb rstb_s 0 {vddd}
Rrstb rstb_s rstb 50

Xclk vddd 0 clk pdb q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit clkgen
Xi1 vdda 0 vinp vinn vrefp vrefn vcmi vcm ib o1p o1n p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb int1
Xs2 vdda 0 o1p o1n vrefp vrefn vcmi vcmi vcmi vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb 0 vddd sc2

* top-level wiring, ~300 um of Metal2 per phase line at ~0.1 fF/um
Xw1 p1 0 cparasitic c=30f
Xw2 p2 0 cparasitic c=30f
Xw3 p1d 0 cparasitic c=30f
Xw4 p1db 0 cparasitic c=30f
Xw5 p2d 0 cparasitic c=30f
Xw6 p2db 0 cparasitic c=30f
Xw7 dp 0 cparasitic c=30f
Xw8 dpb 0 cparasitic c=30f
Xw9 dn 0 cparasitic c=30f
Xw10 dnb 0 cparasitic c=30f
Xw11 cmpclk 0 cparasitic c=30f
Xw12 o1p 0 cparasitic c=20f
Xw13 o1n 0 cparasitic c=20f
* ota2's SC CMFB switch gates (not in this bench): 15 fF per phase
Xa1 p1 0 cparasitic c=15f
Xa2 p2 0 cparasitic c=15f
* the comparator's clock input: 20 fF
Xa3 cmpclk 0 cparasitic c=20f

.tran 0.05n 1600n 0 0.2n
.save v(p1) v(p2) v(p1d) v(p2d) v(dp) v(dn) v(cmpclk) i(vmeas)

* Edges by window: CLK rises at 20n + k*tper and falls half a period later.
* q = 1 until 600 ns (dp switches in the first p2), 0 after (dn in the second).
.meas tran no12 trig v(p1) val={vddd/2} fall=1 td=500n targ v(p2) val={vddd/2} rise=1 td=500n
.meas tran no21 trig v(p2) val={vddd/2} fall=1 td=700n targ v(p1) val={vddd/2} rise=1 td=700n
.meas tran nonoverlap_ns param='1e9*min(no12,no21)'
.meas tran p2dp trig v(p2) val={vddd/2} rise=1 td=100n targ v(dp) val={vddd/2} rise=1 td=100n
.meas tran p2dn trig v(p2) val={vddd/2} rise=1 td=500n targ v(dn) val={vddd/2} rise=1 td=500n
.meas tran p2_dp_ns param='1e9*max(p2dp,p2dn)'
.meas tran deadp trig v(p1) val={vddd/2} fall=1 td=100n targ v(dp) val={vddd/2} rise=1 td=100n
.meas tran deadn trig v(p1) val={vddd/2} fall=1 td=500n targ v(dn) val={vddd/2} rise=1 td=500n
.meas tran dead_ns param='1e9*max(deadp,deadn)'
.meas tran td1 trig v(p1) val={vddd/2} fall=1 td=500n targ v(p1d) val={vddd/2} fall=1 td=500n
.meas tran td2 trig v(p2) val={vddd/2} fall=1 td=700n targ v(p2d) val={vddd/2} fall=1 td=700n
.meas tran td_ns param='1e9*min(td1,td2)'
.meas tran nod12 trig v(p1d) val={vddd/2} fall=1 td=500n targ v(p2) val={vddd/2} rise=1 td=500n
.meas tran nod21 trig v(p2d) val={vddd/2} fall=1 td=700n targ v(p1) val={vddd/2} rise=1 td=700n
.meas tran nod_ns param='1e9*min(nod12,nod21)'
.meas tran cmpr trig v(p1) val={vddd/2} rise=1 td=300n targ v(cmpclk) val={vddd/2} rise=1 td=300n
.meas tran cmp_rise_ns param='1e9*cmpr'
.meas tran cmpf trig v(p1) val={vddd/2} fall=1 td=500n targ v(cmpclk) val={vddd/2} fall=1 td=500n
.meas tran cmp_fall_ns param='1e9*cmpf'
.meas tran iavg avg i(vmeas) from={tdel+tper} to={tdel+3*tper}
.meas tran iddd_ua param='1e6*iavg'
.meas tran pdp1 max v(p1) from=1410n to=1600n
.meas tran pdp2 max v(p2) from=1410n to=1600n
.meas tran pdp1d max v(p1d) from=1410n to=1600n
.meas tran pdp2d max v(p2d) from=1410n to=1600n
.meas tran pddp max v(dp) from=1410n to=1600n
.meas tran pddn max v(dn) from=1410n to=1600n
.meas tran pdcmp max v(cmpclk) from=1410n to=1600n
* RV2: q flips 2 ns after CLK falls at 996.6 ns; the p2 that follows (to
* CLK's rise at 1191.4 ns and p2d's fall after it) must keep the held bit 0
.meas tran hdp max v(dp) from=996.6n to=1195n
.meas tran hdn min v(dn) from=1005n to=1191n
.meas tran hold_dp_mv param='1e3*hdp'
.meas tran hold_dn_drop_mv param='1e3*(vddd-hdn)'
.meas tran hndp max v(dp) from=1390n to=1395n
.meas tran hold_next_dp_mv param='1e3*hndp'
.meas tran pd_max_mv param='1e3*max(max(max(pdp1,pdp2),max(pdp1d,pdp2d)),max(max(pddp,pddn),pdcmp))'
