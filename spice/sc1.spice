* sc1: switches, sampling and integrating capacitors of the first integrator.
* Fully differential, delaying, non-inverting (docs/interfaces.md):
*   p1:  Cs1 bottom plate to vinp (vinn), top plate to vcmi      (sample)
*   p2:  Cs1 bottom plate to VREFP or VREFN by dp/dn, top plate to sump
*        (sumn)                                                   (integrate)
*   Ci1 of the positive side between sump (MIM top plate) and outp; sump
*   drives the OTA's inn, so y1[n+1] = y1[n] + (Cs1/Ci1)(u[n] - v[n] VR).
*   Positive side: dp connects VREFP, dn connects VREFN; negative side the
*   other way round.
*   rst: NMOS switches tie sump/sumn to vcmi and a transmission gate shorts
*   outp to outn; Ci1 itself is never shorted, so it keeps its common-mode
*   charge (vcm - vcmi) and loses its differential one.
* Capacitors: whole cap_cmim units of 12.86 um x 12.86 um, 250 fF each at
* 1.5 fF/um^2 plus 40 aF/um of perimeter (kit values); Cs1 = 6 units
* (1.5 pF), Ci1 = 24 units (6 pF) per side, a1 = 0.25. MIM top plate (PLUS)
* to the virtual-ground side, bottom plate to the driven side.
* Switches by node voltage, sized at ss, 1.08 V, -40 C from a Vth-versus-L
* and on-resistance sweep of the kit's sg13_lv devices (W = 1 um):
*   NMOS Vth (100 nA*W/L, Vds 50 mV) at ss_cold: 0.550 V at L = 0.13 um,
*   0.488 V at 0.18, 0.368 V at 0.5; PMOS -0.568, -0.522, -0.461 V.
*   Ron*W at ss_cold (kOhm*um): NMOS at 0.25 V: 2.39 (L 0.13), 1.99 (0.18);
*   NMOS at 0.35 V: 5.15 (0.13), 3.63 (0.18); PMOS at 0.85 V: 4.70 (0.13),
*   5.63 (0.18); at 0.6 V the NMOS needs L = 0.5 (45 vs 3487 at 0.13) and the
*   PMOS L = 0.25 (40 vs 68 at 0.13).
*   So: NMOS switches at vcmi and VREFN at L = 0.18 um (past the steep part of
*   the reverse short-channel curve, 30% lower Ron*W at 0.35 V than 0.13 um
*   for 38% more gate area); PMOS at VREFP at L = 0.13 um (its Vth falls
*   little with L, so minimum L gives the least Ron*W); transmission gates
*   with NMOS L = 0.5 um and PMOS L = 0.25 um (the least Ron*W at mid-rail).
* Target: each switch R*C <= tau/5 = 3.6 ns at ss_cold (tau <= 18 ns).
* Run: benches/int1.sp (0.5 V differential step, 175 ns into p2) with the
* first-cut ota1: settle_pct 0.00012% at tt, 0.00004% at ss, 1.08 V, -40 C,
* 0.0013% at ff, 1.32 V, 105 C. Not run: layout parasitics (schematic only).

.subckt sc1 vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb

* ---- top-plate (OTA-side) switches, NMOS at ~0.25 V, early phases ---------
* W = 4 um: Ron ~0.5 kOhm at ss_cold, R*Cs1 = 0.75 ns; adds ~1.5 fF of
* junction to the summing node (negligible against Cs1)
XMs1p tp p1 vcmi vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0
XMs2p tp p2 sump vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0
XMs1n tn p1 vcmi vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0
XMs2n tn p2 sumn vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0

* ---- input transmission gates, 0.35..0.85 V, delayed phase p1d -----------
* N 10/0.5 and P 10/0.25: worst Ron at 0.6 V ~2.1 kOhm at ss_cold,
* R*Cs1 = 3.2 ns; at 0.35 V (NMOS) ~0.37 kOhm, at 0.85 V (PMOS) ~0.68 kOhm
XMinpn bp p1d vinp vss sg13_lv_nmos w=10u l=0.5u ng=4 as=0
XMinpp bp p1db vinp vdda sg13_lv_pmos w=10u l=0.25u ng=4 as=0
XMinnn bn p1d vinn vss sg13_lv_nmos w=10u l=0.5u ng=4 as=0
XMinnp bn p1db vinn vdda sg13_lv_pmos w=10u l=0.25u ng=4 as=0

* ---- reference switches, delayed phase p2d gated by q (dp) / qb (dn) -----
* VREFP 0.85 V: PMOS 6/0.13, Ron ~0.8 kOhm at ss_cold, R*Cs1 = 1.2 ns
* VREFN 0.35 V: NMOS 4/0.18, Ron ~0.9 kOhm at ss_cold, R*Cs1 = 1.4 ns
XMrpp bp dpb vrefp vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=0
XMrnp bp dn vrefn vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0
XMrpn bn dnb vrefp vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=0
XMrnn bn dp vrefn vss sg13_lv_nmos w=4u l=0.18u ng=2 as=0

* ---- reset -----------------------------------------------------------------
* summing nodes to vcmi: NMOS 1/0.18, Ron ~2 kOhm at ss_cold; held for many
* cycles, so small (least junction on the summing node)
XMrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.18u as=0
XMrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.18u as=0
* outp to outn at ~0.6 V: transmission gate N 2/0.5, P 2/0.25, ~11 kOhm at
* ss_cold, far below the OTA's output resistance
XMrtn outp rst outn vss sg13_lv_nmos w=2u l=0.5u as=0
XMrtp outp rstb outn vdda sg13_lv_pmos w=2u l=0.25u as=0

* Cs1, positive side: 6 units, top plate (PLUS) to the switched top node tp
XCs1p_1 tp bp cap_cmim w=12.86u l=12.86u
XCs1p_2 tp bp cap_cmim w=12.86u l=12.86u
XCs1p_3 tp bp cap_cmim w=12.86u l=12.86u
XCs1p_4 tp bp cap_cmim w=12.86u l=12.86u
XCs1p_5 tp bp cap_cmim w=12.86u l=12.86u
XCs1p_6 tp bp cap_cmim w=12.86u l=12.86u
* Cs1, negative side
XCs1n_1 tn bn cap_cmim w=12.86u l=12.86u
XCs1n_2 tn bn cap_cmim w=12.86u l=12.86u
XCs1n_3 tn bn cap_cmim w=12.86u l=12.86u
XCs1n_4 tn bn cap_cmim w=12.86u l=12.86u
XCs1n_5 tn bn cap_cmim w=12.86u l=12.86u
XCs1n_6 tn bn cap_cmim w=12.86u l=12.86u
* Ci1, positive side: 24 units between sump (top plate) and outp
XCi1p_1 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_2 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_3 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_4 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_5 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_6 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_7 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_8 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_9 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_10 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_11 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_12 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_13 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_14 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_15 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_16 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_17 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_18 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_19 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_20 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_21 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_22 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_23 sump outp cap_cmim w=12.86u l=12.86u
XCi1p_24 sump outp cap_cmim w=12.86u l=12.86u
* Ci1, negative side: between sumn (top plate) and outn
XCi1n_1 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_2 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_3 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_4 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_5 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_6 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_7 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_8 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_9 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_10 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_11 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_12 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_13 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_14 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_15 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_16 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_17 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_18 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_19 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_20 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_21 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_22 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_23 sumn outn cap_cmim w=12.86u l=12.86u
XCi1n_24 sumn outn cap_cmim w=12.86u l=12.86u
.ends sc1
