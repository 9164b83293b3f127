* ota2: the second OTA, written by hand: ota1's topology (folded cascode, gain-boosted NMOS
* cascodes, switched-capacitor CMFB, power-down footer) scaled to half its currents for
* ib2 = 5 uA, with the same current densities and lengths as ota1 (so the same headroom), a
* smaller input pair (int2's capacitors are a quarter of int1's) and halved CMFB capacitors.
* Fully differential folded-cascode OTA with switched-capacitor CMFB and gain-boosted NMOS
* cascodes. PMOS input pair at minimum L, n-well tied to its source, input CM vcmi ~0.25 V.
* Bias: 5 uA (ib2) into ib (NMOS diode here); the OTA makes its own PMOS and cascode biases.
* Power-down: pdb low turns off the one footer (Mpd) that every VDDA-to-VSS path passes
* through, and pulls the PMOS bias and both outputs to vdda, so that
* nothing floats to a state that conducts. The CMFB control node has no pull-up: its
* leakage at 105 C would load the node (the top sources are off anyway, their path being footed).
* Ports follow docs/interfaces.md: inn is driven by sump and its output is outp (inverting).
.subckt ota2 vdda vss inp inn outp outn vcm ib p1 p2 pdb
* ---- power-down footer: one device in every VDDA-to-VSS path ----
Xmpd vsw pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.13 um: the kit's highest-Vth length (sizing/tables/vth_vs_l.csv; least leakage in power-down); half of ota1's footer for half its current
* ---- bias ----
Xmnd ib ib vsw vss sg13_lv_nmos w=3.58u l=1u ng=1 $ diode for the 5 uA from the bias block (ib2): 10/24 of a sink, same L and density
Xmn5 pcb ib vsw vss sg13_lv_nmos w=1.79u l=1u ng=1 $ 2.5 uA for the PMOS bias diode (half of ib)
Xmpdi pb pb vdda vdda sg13_lv_pmos w=4.78u l=1u ng=1 $ PMOS bias diode at 2.5 uA, at the top sources' density (5/9 of their W): reference for the tail, the boost loads and the CMFB
Xr1 pb pcb vss rhigh w=0.5u l=22u $ about 60 kOhm: 2.5 uA puts the PMOS cascode gate about 0.15 V under pb, which sets the top sources' drain-source voltage
* ---- tail and input pair ----
Xmpt tail pb vdda vdda sg13_lv_pmos w=30.6u l=1u ng=4 $ tail, 6.4 x the bias diode: about 15 uA
Xmp1 fn inp tail tail sg13_lv_pmos w=80u l=0.13u ng=8 $ input pair: minimum L; 10 um2 per device keeps Cp near 70 fF against Cs2y + Cs2r = 0.75 pF (beta); weak inversion, gm1 about 190 uS
Xmp2 fp inn tail tail sg13_lv_pmos w=80u l=0.13u ng=8 $ input pair, matched to Xmp1
* ---- folding-node sinks ----
Xmn1 fn ib vsw vss sg13_lv_nmos w=8.6u l=1u ng=1 $ sink at ota1's density and L: 2.4 x ib = 12 uA (pair 7.5 uA + cascode branch 4.5 uA)
Xmn2 fp ib vsw vss sg13_lv_nmos w=8.6u l=1u ng=1 $ sink, matched to Xmn1
* ---- NMOS cascodes, gain-boosted (the minimum-L pair's gds at the folding node leaves a plain cascode short of 66 dB) ----
Xmnc1 outn gbn fn vss sg13_lv_nmos w=5u l=0.5u ng=1 $ cascode, L = 0.5 um for its intrinsic gain
Xmnc2 outp gbp fp vss sg13_lv_nmos w=5u l=0.5u ng=1 $ cascode, matched to Xmnc1
Xmb1 gbn fn vsw vss sg13_lv_nmos w=2u l=1u ng=1 $ boost amplifier: common source at 1 uA (ota1's density); its Vgs sets the folding node near 0.26 V
Xmb2 gbp fp vsw vss sg13_lv_nmos w=2u l=1u ng=1 $ boost amplifier, matched to Xmb1
Xmbl1 gbn pb vdda vdda sg13_lv_pmos w=1.91u l=1u ng=1 $ boost load: 1 uA from pb (0.4 x the bias diode)
Xmbl2 gbp pb vdda vdda sg13_lv_pmos w=1.91u l=1u ng=1 $ boost load, matched to Xmbl1
* ---- PMOS top sources (CMFB-controlled) and cascodes ----
Xmp3 sn cmc vdda vdda sg13_lv_pmos w=8.6u l=1u ng=1 $ top source at ota1's density and L: 4.5 uA at the CMFB control voltage (near pb)
Xmp4 sp cmc vdda vdda sg13_lv_pmos w=8.6u l=1u ng=1 $ top source, matched to Xmp3
Xmpc1 outn pcb sn vdda sg13_lv_pmos w=16u l=0.5u ng=2 $ PMOS cascode: wide for a low saturation voltage at the top of the swing
Xmpc2 outp pcb sp vdda sg13_lv_pmos w=16u l=0.5u ng=2 $ PMOS cascode, matched to Xmpc1
* ---- switched-capacitor CMFB: Cc senses, Cr refreshed to (vcm - pb) in p2 and put across Cc in p1 ----
Xcc1 cmc outp cap_cmim w=7u l=7u $ sense capacitor, about 75 fF: small against the 0.7 pF load, large against the control node's gate capacitance
Xcc2 cmc outn cap_cmim w=7u l=7u $ sense capacitor, matched to Xcc1
Xcr1 ap bp cap_cmim w=5u l=5u $ refresh capacitor, about 38 fF (half of Cc: the CM error settles in a few cycles)
Xcr2 an bn cap_cmim w=5u l=5u $ refresh capacitor, matched to Xcr1
Xi1p p1b p1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ p1 complement for the PMOS halves of the CMFB gates
Xi1n p1b p1 vsw vss sg13_lv_nmos w=0.3u l=0.13u $ p1 complement, NMOS half (footed: off in power-down)
Xi2p p2b p2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ p2 complement, PMOS half
Xi2n p2b p2 vsw vss sg13_lv_nmos w=0.3u l=0.13u $ p2 complement, NMOS half
Xs1n ap p2 vcm vss sg13_lv_nmos w=0.3u l=0.13u $ transmission gates: the nodes sit at 0.6 to 0.8 V, where one NMOS alone is weak; minimum size for the least charge injection
Xs1p ap p2b vcm vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs2n bp p2 pb vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs2p bp p2b pb vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs3n ap p1 outp vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs3p ap p1b outp vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs4n bp p1 cmc vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs4p bp p1b cmc vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs5n an p2 vcm vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs5p an p2b vcm vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs6n bn p2 pb vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs6p bn p2b pb vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs7n an p1 outn vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs7p an p1b outn vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs8n bn p1 cmc vss sg13_lv_nmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
Xs8p bn p1b cmc vdda sg13_lv_pmos w=0.3u l=0.13u $ CMFB switch half, minimum size (least charge injection)
* ---- power-down pull-ups (off when pdb is high) ----
Xu1 pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ pb to vdda: tail, boost loads and bias diode off
Xu3 outp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ output to a defined rail (no path to vss through the off footer)
Xu4 outn pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ output to a defined rail
.ends ota2
