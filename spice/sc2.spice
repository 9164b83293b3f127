* sc2: switches, sampling and integrating capacitors of the second integrator.
* Same ports and phases as sc1 (docs/interfaces.md). Per side:
*   y1 capacitor Cs2y (2 units, 0.5 pF): samples vinp - vcmi in p1 (vinp/vinn
*   are int1's outputs, 0.6 +- 0.17 V: transmission gates on p1d); in p2 its
*   two bottom plates are shorted together (p2d) and its top plate goes to
*   the summing node: y2 += (Cs2y/Ci2) y1, b2 = 0.5.
*   DAC capacitor Cs2r (1 unit, 0.25 pF): bottom plates shorted together in
*   p1 (p1d); in p2 to VREFP/VREFN by dp/dn (positive side: dp -> VREFP,
*   dn -> VREFN; negative side the other way round): y2 -= (Cs2r/Ci2) v VR,
*   c2 = 0.25.
*   Ci2 (4 units, 1 pF) of the positive side between sump (MIM top plate) and
*   outp; sump drives the OTA's inn.
*   Cs2y and Cs2r of one side share their top node (vcmi in p1, sump in p2),
*   so one pair of OTA-side switches serves both.
*   rst: NMOS switches tie sump/sumn to vcmi and a transmission gate shorts
*   outp to outn; Ci2 is never shorted.
* Capacitors: cap_cmim units of 12.86 um x 12.86 um, 250 fF each (kit:
* 1.5 fF/um^2 and 40 aF/um of perimeter); top plate to the virtual-ground
* side.
* Switch types and lengths follow sc1 (kit Vth-versus-L and Ron sweep at ss,
* 1.08 V, -40 C; see sc1.spice): NMOS at vcmi/VREFN L = 0.18 um, PMOS at VREFP
* L = 0.13 um, transmission gates at ~0.6 V with NMOS L = 0.5 um and PMOS
* L = 0.25 um. Widths scaled to the smaller capacitors, R*C <= 3.6 ns at
* ss_cold. Not run here: layout parasitics.

.subckt sc2 vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb

* ---- top-plate (OTA-side) switches, NMOS at ~0.25 V ------------------------
* W = 2 um: Ron ~1 kOhm at ss_cold on 0.75 pF (Cs2y + Cs2r): 0.75 ns
XMs1p tp p1 vcmi vss sg13_lv_nmos w=2u l=0.18u as=0
XMs2p tp p2 sump vss sg13_lv_nmos w=2u l=0.18u as=0
XMs1n tn p1 vcmi vss sg13_lv_nmos w=2u l=0.18u as=0
XMs2n tn p2 sumn vss sg13_lv_nmos w=2u l=0.18u as=0

* ---- y1 sampling transmission gates (0.43..0.77 V), p1d ------------------
* N 4/0.5 and P 4/0.25: ~5.3 kOhm at 0.6 V at ss_cold on 0.5 pF: 2.7 ns
XMyinpn byp p1d vinp vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0
XMyinpp byp p1db vinp vdda sg13_lv_pmos w=4u l=0.25u ng=2 as=0
XMyinnn byn p1d vinn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0
XMyinnp byn p1db vinn vdda sg13_lv_pmos w=4u l=0.25u ng=2 as=0
* ---- y1 bottom plates shorted in p2 (at ~0.6 V), p2d ----------------------
* same gate: 5.3 kOhm across two 0.5 pF plates in series: 1.3 ns
XMyshn byp p2d byn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0
XMyshp byp p2db byn vdda sg13_lv_pmos w=4u l=0.25u ng=2 as=0

* ---- DAC: bottom plates shorted in p1 (at ~0.6 V), p1d --------------------
* N 2/0.5 and P 2/0.25: ~11 kOhm across two 0.25 pF plates in series: 1.3 ns
XMrshn brp p1d brn vss sg13_lv_nmos w=2u l=0.5u as=0
XMrshp brp p1db brn vdda sg13_lv_pmos w=2u l=0.25u as=0
* ---- DAC reference switches, p2d gated by q (dp) / qb (dn) ----------------
* VREFP: PMOS 2/0.13, ~2.4 kOhm at ss_cold on 0.25 pF: 0.6 ns
* VREFN: NMOS 2/0.18, ~1.8 kOhm at ss_cold on 0.25 pF: 0.45 ns
XMrpp brp dpb vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0
XMrnp brp dn vrefn vss sg13_lv_nmos w=2u l=0.18u as=0
XMrpn brn dnb vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0
XMrnn brn dp vrefn vss sg13_lv_nmos w=2u l=0.18u as=0

* ---- reset -----------------------------------------------------------------
XMrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.18u as=0
XMrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.18u as=0
XMrtn outp rst outn vss sg13_lv_nmos w=2u l=0.5u as=0
XMrtp outp rstb outn vdda sg13_lv_pmos w=2u l=0.25u as=0

* Cs2y, positive side: 2 units, top plate to the shared top node tp
XCs2yp_1 tp byp cap_cmim w=12.86u l=12.86u
XCs2yp_2 tp byp cap_cmim w=12.86u l=12.86u
* Cs2y, negative side
XCs2yn_1 tn byn cap_cmim w=12.86u l=12.86u
XCs2yn_2 tn byn cap_cmim w=12.86u l=12.86u
* Cs2r (DAC), positive side: 1 unit, top plate to tp
XCs2rp_1 tp brp cap_cmim w=12.86u l=12.86u
* Cs2r (DAC), negative side
XCs2rn_1 tn brn cap_cmim w=12.86u l=12.86u
* Ci2, positive side: 4 units between sump (top plate) and outp
XCi2p_1 sump outp cap_cmim w=12.86u l=12.86u
XCi2p_2 sump outp cap_cmim w=12.86u l=12.86u
XCi2p_3 sump outp cap_cmim w=12.86u l=12.86u
XCi2p_4 sump outp cap_cmim w=12.86u l=12.86u
* Ci2, negative side
XCi2n_1 sumn outn cap_cmim w=12.86u l=12.86u
XCi2n_2 sumn outn cap_cmim w=12.86u l=12.86u
XCi2n_3 sumn outn cap_cmim w=12.86u l=12.86u
XCi2n_4 sumn outn cap_cmim w=12.86u l=12.86u
.ends sc2
