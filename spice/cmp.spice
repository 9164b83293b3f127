* cmp: StrongARM latch comparator with a NAND SR latch, on VDDA.
*
* Ports: vdda vss inp inn clk q qb pdb
*   clk high = evaluate, clk low = reset (precharge oa, ob, x1, x2 to VDDA).
*   q = 1 when inp > inn at the decision; the SR latch holds q/qb through the
*   reset phase (both latch inputs inactive while oa = ob = VDDA).
*   pdb low: the tail is open (XMpd) so no static path exists even if clk is
*   high, oa/ob are pulled to VDDA, and the latch is forced to q = 0, qb = 1.
*
* No static current: the only VDDA-to-VSS paths are the StrongARM stack
* (opened by clk low in reset and by pdb low) and CMOS gates.
*
* Bench: benches/cmp.sp (decisions of +-0.1 mV, +-7 mV and +-2 uV, clocked by
* the real clkgen, the output held through the reset, resolve time,
* kickback), in the sign-off configuration. Earlier hand checks (build/, not
* a row bench): 1 kOhm input source resistance, clk
* through 50 Ohm with 1 ns edges at 2.56 MHz (180 ns high), 5 fF on q and qb;
* inp - inn alternating -1 mV / +1 mV so each decision is against the
* previous one. Resolve time, clk rise at 45% of VDDA to q at 45%:
*   tt      CM 0.35/0.60/0.85 V: 1.52 / 0.65 / 0.62 ns (worse edge)
*   ss_cold CM 0.35/0.60/0.85 V: 7.83 / 1.22 / 1.19 ns   (target <= 20 ns)
*   ff_hot  CM 0.35/0.60/0.85 V: 0.93 / 0.54 / 0.47 ns
* +-0.1 mV also resolved correctly at tt, CM 0.6 V (no mismatch applied).
* Mean VDDA current: 0.17 (ss_cold) to 0.48 uA (ff_hot) at 2.56 MHz
* (target <= 15 uA). Power-down (pdb low, clk still running), mean over one
* clock period 2 us into PD: 0.8 nA (tt), 45 nA (ff_hot) (target <= 0.1 uA).
* Not run: mismatch (offset), kickback into int2, layout parasitics.
*
* An earlier version fed oa/ob straight into the NAND latch: the NAND
* input capacitance depends on the latch state, which gave a hysteresis of
* more than 10 mV (the previous decision won against +-10 mV at tt). The
* buffers below give oa and ob equal, state-independent loads.

.subckt cmp vdda vss inp inn clk q qb pdb

* ---- StrongARM ----
* tail switch, short L for speed; 4 um so the pair sees most of VDDA
XMt tl clk tp vss sg13_lv_nmos w=4u l=0.13u as=0
* power-down switch in series with the tail, short L (least off current)
XMpd tp pdb vss vss sg13_lv_nmos w=4u l=0.13u as=0
* input pair: L = 0.5 um lowers Vth (0.36 V at ss_cold against 0.54 V at
* 0.13 um) so a 0.35 V common mode still resolves at ss_cold; 4 um wide
XM1 x1 inp tl vss sg13_lv_nmos w=4u l=0.5u as=0
XM2 x2 inn tl vss sg13_lv_nmos w=4u l=0.5u as=0
* cross-coupled NMOS and PMOS: regeneration, short L
XM3 oa ob x1 vss sg13_lv_nmos w=2u l=0.13u as=0
XM4 ob oa x2 vss sg13_lv_nmos w=2u l=0.13u as=0
XM5 oa ob vdda vdda sg13_lv_pmos w=2u l=0.13u as=0
XM6 ob oa vdda vdda sg13_lv_pmos w=2u l=0.13u as=0
* reset: precharge outputs and the pair's drains to VDDA while clk is low
XR1 oa clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XR2 ob clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XR3 x1 clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XR4 x2 clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
* power-down: hold oa/ob at VDDA (minimum devices, off in active mode)
XP1 oa pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0
XP2 ob pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0

* ---- buffers: a minimum inverter per side (equal loads on oa and ob), then
* a NAND2 with clk: sa = NOT(ia AND clk), sb likewise. While clk is high
* they pass the decision to the SR latch; from clk's fall they hold sa and
* sb high, so nothing the StrongARM does while it resets (oa and ob rising
* from the precharge, x1/x2 sharing charge with them through XM3/XM4) can
* set or reset the latch (design review RV2). Series NMOS at 1 um each (the
* single inverter's 0.5 um, doubled for the stack).
XIa1 ia oa vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0
XIa2 ia oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0
XIa3 sa ia vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XIa5 sa clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XIa4 sa ia sag vss sg13_lv_nmos w=1u l=0.13u as=0
XIa6 sag clk vss vss sg13_lv_nmos w=1u l=0.13u as=0
XIb1 ib ob vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0
XIb2 ib ob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0
XIb3 sb ib vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XIb5 sb clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XIb4 sb ib sbg vss sg13_lv_nmos w=1u l=0.13u as=0
XIb6 sbg clk vss vss sg13_lv_nmos w=1u l=0.13u as=0

* ---- NAND SR latch (active-low set sa, reset sb) ----
* q = NAND(sa, qb)
XA1 q sa vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XA2 q qb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XA3 q sa na vss sg13_lv_nmos w=1u l=0.13u as=0
XA4 na qb vss vss sg13_lv_nmos w=1u l=0.13u as=0
* qb = NAND(sb, q, pdb): pdb low forces qb = 1 and so q = 0
XB1 qb sb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XB2 qb q vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XB3 qb pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0
XB4 qb sb nb1 vss sg13_lv_nmos w=1.5u l=0.13u as=0
XB5 nb1 q nb2 vss sg13_lv_nmos w=1.5u l=0.13u as=0
XB6 nb2 pdb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0

.ends cmp
