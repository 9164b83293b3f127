* bias: beta multiplier (constant gm) with self-biased cascodes, start-up and
* power-down, on VDDA.
*
* Ports: vdda vss pdb ib1 ib2 vcmi
*   ib1  sources 10 uA (tt) from VDDA into ota1's ib port (an NMOS diode there)
*   ib2  sources 5 uA (tt) into ota2's ib port
*   vcmi OTA input common mode, 2/5 of VDDA (0.43-0.53 V) from a divider of
*        kit rhigh units with a 5 pF MIM decoupling capacitor
*   pdb  high = active; low = every VDDA-to-VSS path off, ib1/ib2/vcmi low
*
* Core: NMOS pair M1 (diode) / M2 (4x, source resistor R), PMOS mirror M3/M4.
* The branch current is set by Vgs1 - Vgs2 = I*R (about 2.5 uA per branch at
* tt): gm of a device matched to M1 is fixed by R, so the current itself moves
* with temperature and corner (6.4 uA at ss_cold to 16.2 uA at ff_hot on ib1).
* Supply rejection: M2 has an NMOS cascode (M2c, gate nc = nb + I*Rx) and the
* PMOS side is a self-biased cascode mirror (M3c, M4c, outputs; gate
* pc = pb - I*Ry). The PMOS cascode bias comes from the core current itself, so
* at low current the PMOS mirror ratio stays near 1 in every state; an earlier
* version with pc from a separate current-fed branch had a second stable state
* at ~0.15 uA per branch that a 1 ms VDDA ramp reached. Measured ib1 change for
* VDDA 1.08 -> 1.32 V: +0.6% (tt), +0.7% (ss_cold), +0.6% (ff_hot) (DC sweeps).
*
* Start-up (works with one threshold, not Vthn + |Vthp|): node y is pulled low
* by a weak long-L NMOS stack (XUw1-3, 0.35-0.41 uA at the three corners when
* running, .op) and pulled high by XUs, a
* copy of M3 that carries core current. With the core off, y is low and the
* PMOS injector XUi (gate y, Vsg = VDDA) pushes current into nc, which turns on
* M1, M2c and M2; once branch B conducts, XUs lifts y to VDDA and the injector
* is off (Vsg ~10 mV). Run on 1 us and 1 ms VDDA ramps and on PD release at
* tt, ss_cold, ff_hot and at crossings ff/105C/1.08V, ss/105C/1.08V,
* ff/-40C/1.32V, tt/-40C/1.08V: all within 1% in <= 2.7 us (benches/bias.sp;
* the crossings were run by hand with the same deck).
*
* Power-down: pd = NOT pdb (XIp/XIn). pb and pc are pulled to VDDA (every PMOS
* mirror, cascode, the sense and the injector off with gate at the rail), nb to
* VSS; S1 and S2 (short-L NMOS, gate pdb) open the two core branches to VSS
* (without S2 the long-L M2/M2c leaked 120 nA at ff_hot), XUsw opens the weak
* pull-down. PD current at ff_hot from an .op with pdb low: 21 nA; from the
* bench transient, one clock period ending 2 us into PD: 44 nA (budget 0.2 uA).
*
* Headroom at ff, 105 C, 1.08 V, bcs: M3c and M3/M4/outputs sit at about their
* saturation voltage there (Vsd 0.17-0.18 V, vdsat 0.17 V); ib1 still moves
* only 0.6% over the supply range at that corner. ib1/ib2 compliance: the OTA
* diode must stay below about VDDA - 0.35 V (0.73 V at 1.08 V).
*
* Sizes: long L (2 um) on all mirror and pair devices for output resistance
* and matching; PMOS W/L = 8 and NMOS cascode W/L = 16 to stay near weak
* inversion so the stacks fit 1.08 V. Simulated with junction areas computed
* by the kit subcircuits (as = 0); no layout parasitics.

.subckt bias vdda vss pdb ib1 ib2 vcmi

* power-down inverter: pd = NOT pdb; minimum short devices, no static current
XIp pd pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0
XIn pd pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0

* ---- branch A: M4 -> M4c -> Rx -> M1 (diode) -> S1 ----
* M4: PMOS mirror unit, W/L = 8 at 2.5 uA: near weak inversion, vdsat ~0.13 V
XM4 a4 pb vdda vdda sg13_lv_pmos w=16u l=2u as=0
* M4c: cascode of M4, same unit, gate pc
XM4c nc pc a4 vdda sg13_lv_pmos w=16u l=2u as=0
* Rx: ~80 kOhm rhigh, I*Rx ~0.2 V lifts nc above nb to bias M2c so that M2
* keeps Vds ~0.2 V; rhigh's negative TC offsets the PTAT-like current
XRx nc nb vss rhigh w=0.5u l=27u
* M1: NMOS diode, W/L = 2 at 2.5 uA, long L for matching with M2
XM1 nb nb s1 vss sg13_lv_nmos w=4u l=2u as=0
* S1: power-down switch, short L (highest Vth, least off current); matches S2
XS1 s1 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0

* ---- branch B: M3 -> M3c -> Ry -> M2c -> M2 -> R -> S2 ----
* M3/M3c: self-biased cascode mirror input (gate of M3 at pb, of M3c at pc)
XM3 a3 pb vdda vdda sg13_lv_pmos w=16u l=2u as=0
XM3c pb pc a3 vdda sg13_lv_pmos w=16u l=2u as=0
* Ry: ~80 kOhm rhigh; I*Ry ~0.2 V sets the Vsd of M3, M4 and the outputs
XRy pb pc vss rhigh w=0.5u l=27u
* M2c: NMOS cascode of M2, W/L = 16, keeps M2's Vds fixed against VDDA
XM2c pc nc d2 vss sg13_lv_nmos w=8u l=2u m=4 as=0
* M2: K = 4 copies of M1
XM2 d2 nb s2 vss sg13_lv_nmos w=4u l=2u m=4 as=0
* R: rppd (+170 ppm/K), ~23.6 kOhm, sets I*R ~65 mV and ib1 = 10 uA at tt
XR s2 r2 vss rppd w=0.5u l=45u
* S2: power-down switch in the M2/M2c path (long-L NMOS leak most when hot)
XS2 r2 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0

* ---- power-down pulls (off in active mode) ----
* PMOS pull-ups, L = 0.5 um: lower off current than 0.13 um PMOS in this kit
XPpb pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0
XPpc pc pdb vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0
XPnb nb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0

* ---- start-up ----
* XUs: sense, a copy of M3 (core current) that pulls y to VDDA once running
XUs y pb vdda vdda sg13_lv_pmos w=16u l=2u as=0
* XUw1-3: weak pull-down of y, three 0.15/20 um NMOS in series, gates at VDDA
XUw1 y vdda yw1 vss sg13_lv_nmos w=0.15u l=20u as=0
XUw2 yw1 vdda yw2 vss sg13_lv_nmos w=0.15u l=20u as=0
XUw3 yw2 vdda yw vss sg13_lv_nmos w=0.15u l=20u as=0
* XUsw: power-down switch of the weak pull-down, short L
XUsw yw pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0
* XUpu: holds y at VDDA in power-down so the injector stays off
XUpu y pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0
* XUi: injector into nc; a few uA when y is low, limited by Rx and M1
XUi nc y vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0

* ---- outputs: mirror unit plus cascode, same Vsd as M4 ----
* ib1 = 4 units (10 uA at tt)
XO1 o1 pb vdda vdda sg13_lv_pmos w=16u l=2u m=4 as=0
XO1c ib1 pc o1 vdda sg13_lv_pmos w=16u l=2u m=4 as=0
* ib2 = 2 units (5 uA at tt)
XO2 o2 pb vdda vdda sg13_lv_pmos w=16u l=2u m=2 as=0
XO2c ib2 pc o2 vdda sg13_lv_pmos w=16u l=2u m=2 as=0
* vcmi: 2/5 of VDDA, from a divider of five equal rhigh units (two below,
* three above) behind a PMOS header that PD opens (vcmi falls to VSS in
* power-down). Why a ratio of the supply and not a bias current times a
* resistor (the first version: 5 uA into a 46 kOhm rhigh, 0.187 V at ff,
* -40 C, 1.32 V to 0.319 V at ss, 105 C, 1.08 V): when the reference
* connects in p2, a bottom plate steps by up to 0.5 V and the summing node
* follows by about 0.35 V before the OTA answers (int1 bench, steps of
* u - v VR = 1.0 V); with the first vcmi the summing nodes fell to -0.12 V
* at ff, -40 C, 1.32 V (design review RV1). vcmi must rise with the supply
* for that, while at 1.08 V the PMOS pair's tail caps it (the pair's source
* sits about 0.5 V above vcmi at ss, -40 C). 2/5 of VDDA gives 0.43 V at
* 1.08 V, 0.48 V at 1.2 V and 0.53 V at 1.32 V, whatever the process and
* temperature (the units track). A third of VDDA left the lowest summing
* node 3 mV above VSS at ss_cold; 3/8 left 50 mV (hand runs of the int1
* bench, build/me/rv1).
* Units: rhigh 0.5 x 10 um, 20 squares, about 28 kOhm each (1360 Ohm/sq):
* about 140 kOhm in all, 8.6 uA at 1.2 V.
XRv1 vb1 vss vss rhigh w=0.5u l=10u
XRv2 vcmi vb1 vss rhigh w=0.5u l=10u
XRv3 vt1 vcmi vss rhigh w=0.5u l=10u
XRv4 vt2 vt1 vss rhigh w=0.5u l=10u
XRv5 vh vt2 vss rhigh w=0.5u l=10u
* header: PMOS 2/0.13 (short L: the kit's highest Vth, least leakage in
* power-down), gate pd; on-resistance about 1 kOhm at ss, -40 C, 1.08 V,
* under 1% of the divider's top
XPv vh pd vdda vdda sg13_lv_pmos w=2u l=0.13u as=0
* Cv: 5.0 pF MIM, holds vcmi against the sampling switches' charge kicks
* (time constant with the divider's 34 kOhm ~0.17 us).
XCv vcmi vss cap_cmim w=57.7u l=57.7u

.ends bias
