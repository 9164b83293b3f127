* ota2: the second integrator's OTA. The same topology as ota1 (folded cascode,
* PMOS input pair at minimum L with its n-well on its source, gain-boosted NMOS
* cascodes, switched-capacitor CMFB, one power-down footer), scaled down: it takes
* ib2 = 5 uA (half of ota1's ib) and every current-carrying device has half of
* ota1's width, so current densities and bias voltages are ota1's at half the
* current (about 28 uA in all at tt against a 50 uA budget). Its load is Ci2 = 1 pF
* with Cs2y + Cs2r = 0.75 pF per side. Written by hand from spice/ota1.spice.
* Ports follow docs/interfaces.md.
.subckt ota2 vdda vss inp inn outp outn vcm ib p1 p2 pdb
* ---- power-down footer: one device in every VDDA-to-VSS path ----
Xmpd vsw pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.13 um: highest Vth, least leakage; half of ota1's width at half its current
* ---- bias ----
Xmnd ib ib vsw vss sg13_lv_nmos w=2.5u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmn5 pcb ib vsw vss sg13_lv_nmos w=1.25u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmpdi pb pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xr1 pb pcb vss rhigh w=0.5u l=22u $ about 60 kOhm, twice ota1's length: 2.5 uA gives the same 0.15 V under pb for the PMOS cascode gate
* ---- tail and input pair ----
Xmpt tail pb vdda vdda sg13_lv_pmos w=32u l=1u ng=4 $ half of ota1's width at half its current: the same current density and bias voltages
Xmp1 fn inp tail tail sg13_lv_pmos w=40u l=0.13u ng=4 $ input pair, minimum L; 40 um, not ota1's 280: int2's noise is shaped by int1, and a small Cp keeps beta near Ci2/(Ci2+Cs2y+Cs2r)
Xmp2 fp inn tail tail sg13_lv_pmos w=40u l=0.13u ng=4 $ input pair, minimum L; 40 um, not ota1's 280: int2's noise is shaped by int1, and a small Cp keeps beta near Ci2/(Ci2+Cs2y+Cs2r)
* ---- folding-node sinks ----
Xmn1 fn ib vsw vss sg13_lv_nmos w=6u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmn2 fp ib vsw vss sg13_lv_nmos w=6u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
* ---- NMOS cascodes, gain-boosted (the minimum-L pair's gds at the folding node leaves a plain cascode short of 66 dB) ----
Xmnc1 outn gbn fn vss sg13_lv_nmos w=5u l=0.5u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmnc2 outp gbp fp vss sg13_lv_nmos w=5u l=0.5u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmb1 gbn fn vsw vss sg13_lv_nmos w=2u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmb2 gbp fp vsw vss sg13_lv_nmos w=2u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmbl1 gbn pb vdda vdda sg13_lv_pmos w=2u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmbl2 gbp pb vdda vdda sg13_lv_pmos w=2u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
* ---- PMOS top sources (CMFB-controlled) and cascodes ----
Xmp3 sn cmc vdda vdda sg13_lv_pmos w=8u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmp4 sp cmc vdda vdda sg13_lv_pmos w=8u l=1u ng=1 $ half of ota1's width at half its current: the same current density and bias voltages
Xmpc1 outn pcb sn vdda sg13_lv_pmos w=16u l=0.5u ng=2 $ half of ota1's width at half its current: the same current density and bias voltages
Xmpc2 outp pcb sp vdda sg13_lv_pmos w=16u l=0.5u ng=2 $ half of ota1's width at half its current: the same current density and bias voltages
* ---- switched-capacitor CMFB: Cc senses, Cr refreshed to (vcm - pb) in p2 and put across Cc in p1 ----
Xcc1 cmc outp cap_cmim w=7u l=7u $ sense capacitor, about 75 fF: small against int2's 0.75 pF input network and 1 pF Ci2
Xcc2 cmc outn cap_cmim w=7u l=7u $ sense capacitor, about 75 fF: small against int2's 0.75 pF input network and 1 pF Ci2
Xcr1 ap bp cap_cmim w=5u l=5u $ refresh capacitor, about 40 fF (half of Cc)
Xcr2 an bn cap_cmim w=5u l=5u $ refresh capacitor, about 40 fF (half of Cc)
Xi1p p1b p1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ p1 complement for the PMOS halves of the CMFB gates
Xi1n p1b p1 vsw vss sg13_lv_nmos w=0.3u l=0.13u $ p1 complement, NMOS half (footed: off in power-down)
Xi2p p2b p2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ p2 complement, PMOS half
Xi2n p2b p2 vsw vss sg13_lv_nmos w=0.3u l=0.13u $ p2 complement, NMOS half
Xs1n ap p2 vcm vss sg13_lv_nmos w=0.3u l=0.13u $ transmission gates: the nodes sit at 0.6 to 0.8 V, where one NMOS alone is weak; minimum size for the least charge injection
Xs1p ap p2b vcm vdda sg13_lv_pmos w=0.3u l=0.13u
Xs2n bp p2 pb vss sg13_lv_nmos w=0.3u l=0.13u
Xs2p bp p2b pb vdda sg13_lv_pmos w=0.3u l=0.13u
Xs3n ap p1 outp vss sg13_lv_nmos w=0.3u l=0.13u
Xs3p ap p1b outp vdda sg13_lv_pmos w=0.3u l=0.13u
Xs4n bp p1 cmc vss sg13_lv_nmos w=0.3u l=0.13u
Xs4p bp p1b cmc vdda sg13_lv_pmos w=0.3u l=0.13u
Xs5n an p2 vcm vss sg13_lv_nmos w=0.3u l=0.13u
Xs5p an p2b vcm vdda sg13_lv_pmos w=0.3u l=0.13u
Xs6n bn p2 pb vss sg13_lv_nmos w=0.3u l=0.13u
Xs6p bn p2b pb vdda sg13_lv_pmos w=0.3u l=0.13u
Xs7n an p1 outn vss sg13_lv_nmos w=0.3u l=0.13u
Xs7p an p1b outn vdda sg13_lv_pmos w=0.3u l=0.13u
Xs8n bn p1 cmc vss sg13_lv_nmos w=0.3u l=0.13u
Xs8p bn p1b cmc vdda sg13_lv_pmos w=0.3u l=0.13u
* ---- power-down pull-ups (off when pdb is high) ----
Xu1 pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ pb to vdda: tail, boost loads and bias diode off
Xu3 outp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ output to a defined rail (no path to vss through the off footer)
Xu4 outn pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ output to a defined rail
.ends ota2
