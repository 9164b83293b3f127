* clkgen: non-overlapping two-phase clock with delayed (bottom-plate) phases,
* DAC gating and the comparator clock, on VDDD. Static CMOS, flat netlist of
* sg13_lv devices (as = 0: the kit computes junction areas).
*
* Function (see docs/interfaces.md):
*   CLK high -> p1, CLK low -> p2.
*   p1  = ck  AND NOT p2d AND en      (p1 starts only after p2d has fallen)
*   p2  = ckb AND p1db AND en         (p2 starts only after p1d has fallen
*                                      and p1db has risen)
*   p1d = p1 OR p1_delayed            (rises with p1, falls a delay td after p1)
*   p2d = p2 OR p2_delayed
*   bit = q while p1 is high, held otherwise (a latch open in p1 only)
*   dp  = p2d AND bit,  dn = p2d AND NOT bit
*   cmpclk = p1 AND p1_delayed        (rises td after p1, falls with p1)
* bit is also DOUT: the DAC and the output use one stored decision. The
* latch closes as p1 falls, two gate delays before cmpclk falls and the
* comparator resets, so a late or uncertain decision, or the comparator's
* output latch moving during its reset, reaches the DAC and DOUT alike
* (docs/failures.md: a bit that DOUT and the DAC read differently).
* The feedback into each NOR3 is taken from the loaded p2d and p1db outputs,
* so the non-overlap holds at the switch gates whatever the load. The delayed phases
* rise right after the early ones (only their fall must come late), so the
* reference switches close a few gate delays after p2 rises.
* en low (power-down) forces p1 = p2 = p1d = p2d = dp = dn = cmpclk = 0.
*
* The delay td comes from one slow inverter per phase: both devices 0.3/1 um
* (long L, at the low-Vth end of the kit's reverse short-channel curve)
* charging a 2.5/2 um NMOS gate load, then a regenerating inverter. Their
* current falls with supply and process but rises with the mobility when
* cold, so td spreads less over corners than a chain of short inverters; its
* shortest is at fast, high supply and cold, its longest at slow, low supply
* and hot. td sets the non-overlap (>= 2 ns) and, with the gates, the dead
* time before the references connect (<= 8 ns).
* Measured with benches/clkgen.sp by hand (loads: int1 with ota1, sc2, the
* wire and CMFB allowances below), ns at 50% of VDDD:
*   corner                 non-overlap  p1 fall->dp rise  p2 rise->dp rise
*   tt                        3.64          4.20              0.40
*   ss, 1.08 V, -40 C         4.26          5.19              0.65
*   ff, 1.32 V, 105 C         3.69          4.09              0.28
*   ff, 1.32 V, -40 C         2.56          2.93              0.26
*   ss, 1.08 V, 105 C         5.60          6.53              0.67
*   VDDD current 2.6 uA at tt, 3.7 uA at ff, 1.32 V, 105 C.
* Loads assumed for the drivers (estimates from the sc1/sc2 switch sizes in
* this repository, the kit's gate capacitance at 1.2 V, about 2.6 fF/um for
* NMOS at L = 0.18 um, 4.9 fF/um at L = 0.5 um, 1.6 fF/um for PMOS at
* L = 0.13 um, 2.1 fF/um at L = 0.25 um, an allowance of 15 fF per phase
* for each OTA's switched-capacitor CMFB, and about 30 fF of wiring per line
* for some 300 um of Metal2 across the macro):
*   p1, p2   ~100 fF   p1d ~180 fF   p1db ~100 fF   p2d, p2db ~60 fF
*   dp, dn, dpb, dnb ~50 fF          cmpclk ~50 fF   p1b, p2b ~40 fF
* Sizes below: W/L in um; NMOS bulk to vss, PMOS bulk to vddd.

.subckt clkgen vddd vss clk en q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit

* ---- input buffers: CLK (1 ns edges from the pin) and en -----------------
* small inverters: each drives one NOR3 input (a few fF)
XMck1n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMck1p ckb clk vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
XMck2n ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMck2p ck ckb vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
XMen1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMen1p enb en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0

* ---- phase 1 ---------------------------------------------------------------
* x1 = NOR3(ckb, p2d, enb): three series PMOS at 2 um each so its rise is
* not far slower than its fall; it drives one inverter
XMx1n1 x1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx1n2 x1 p2d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx1n3 x1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx1p1 x1a ckb vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMx1p2 x1b p2d x1a vddd sg13_lv_pmos w=2u l=0.13u as=0
XMx1p3 x1 enb x1b vddd sg13_lv_pmos w=2u l=0.13u as=0
* p1b: drives the p1 driver (~10 fF) and its ~40 fF port load
XMp1bn p1b x1 vss vss sg13_lv_nmos w=1u l=0.13u as=0
XMp1bp p1b x1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
* p1 driver: ~100 fF, edge ~0.3 ns at ss_cold
XMp1n p1 p1b vss vss sg13_lv_nmos w=2u l=0.13u as=0
XMp1p p1 p1b vddd vddd sg13_lv_pmos w=4u l=0.13u as=0
* delay: slow inverter (its long-L PMOS pull-up sets td on p1's fall, its
* long-L NMOS pull-down the cmpclk delay after p1's rise) into a MOS-gate load
XMd1an d1a p1 vss vss sg13_lv_nmos w=0.3u l=1u as=0
XMd1ap d1a p1 vddd vddd sg13_lv_pmos w=0.3u l=1u as=0
XMd1c vss d1a vss vss sg13_lv_nmos w=2.5u l=2u as=0
* regenerating inverter: p1 delayed, fast edges for the NOR2 and NAND2 after it
XMd1bn p1dl d1a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMd1bp p1dl d1a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
* y1 = NOR2(p1, p1dl) = NOT p1d
XMy1n1 y1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMy1n2 y1 p1dl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMy1p1 y1a p1 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMy1p2 y1 p1dl y1a vddd sg13_lv_pmos w=2u l=0.13u as=0
* p1d driver: ~180 fF (the input transmission gates' NMOS). Its fall, which
* opens those gates, is slow on purpose: a weak long-L NMOS (0.5/0.5 um)
* gives a fall of about 4 ns at tt. With the first driver's 0.3 ns fall,
* the gates' channel charge (about 50 fF of gate on each NMOS) left through
* the input's 1 kOhm source as a current of ~0.2 mA, the input node dipped
* 0.19 V while the gate still conducted, and the bottom plate, then the
* top plate (floating since p1 fell), went down with it: the top plates
* fell 0.09 V below VSS at tt, 0.26 V at ff, -40 C, 1.32 V (int1 bench,
* worst steps; design review RV1). A slow fall lets that charge go out
* slowly; the sampled charge is unaffected (the top plate opened first).
XMp1dn p1d y1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0
XMp1dp p1d y1 vddd vddd sg13_lv_pmos w=6u l=0.13u as=0
* p1db driver: ~100 fF (the input transmission gates' PMOS); its rise,
* which opens them, slow for the same reason (PMOS 1/0.5 um)
XMp1dbn p1db p1d vss vss sg13_lv_nmos w=2u l=0.13u as=0
XMp1dbp p1db p1d vddd vddd sg13_lv_pmos w=1u l=0.5u as=0
* p1dw = NOT p1db, taken from the loaded p1db line: p2 (x2 below) starts
* only once the PMOS halves of the input gates are off too, not only the
* NMOS halves (p1db rises after p1d has fallen, and slowly); minimum devices
XMp1wn p1dw p1db vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMp1wp p1dw p1db vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
* cmpclk = AND(p1, p1dl): NAND2 then a driver for ~50 fF
XMc1n1 c1 p1 c1a vss sg13_lv_nmos w=1u l=0.13u as=0
XMc1n2 c1a p1dl vss vss sg13_lv_nmos w=1u l=0.13u as=0
XMc1p1 c1 p1 vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
XMc1p2 c1 p1dl vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
XMcmn cmpclk c1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0
XMcmp cmpclk c1 vddd vddd sg13_lv_pmos w=3u l=0.13u as=0

* ---- phase 2 (mirror of phase 1) -------------------------------------------
XMx2n1 x2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx2n2 x2 p1dw vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx2n3 x2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMx2p1 x2a ck vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMx2p2 x2b p1dw x2a vddd sg13_lv_pmos w=2u l=0.13u as=0
XMx2p3 x2 enb x2b vddd sg13_lv_pmos w=2u l=0.13u as=0
XMp2bn p2b x2 vss vss sg13_lv_nmos w=1u l=0.13u as=0
XMp2bp p2b x2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMp2n p2 p2b vss vss sg13_lv_nmos w=2u l=0.13u as=0
XMp2p p2 p2b vddd vddd sg13_lv_pmos w=4u l=0.13u as=0
XMd2an d2a p2 vss vss sg13_lv_nmos w=0.3u l=1u as=0
XMd2ap d2a p2 vddd vddd sg13_lv_pmos w=0.3u l=1u as=0
XMd2c vss d2a vss vss sg13_lv_nmos w=2.5u l=2u as=0
XMd2bn p2dl d2a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMd2bp p2dl d2a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0
XMy2n1 y2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMy2n2 y2 p2dl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMy2p1 y2a p2 vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMy2p2 y2 p2dl y2a vddd sg13_lv_pmos w=2u l=0.13u as=0
* p2d driver: ~60 fF (sc2's y1 shorting gates, the two NAND2 below, wiring)
XMp2dn p2d y2 vss vss sg13_lv_nmos w=2u l=0.13u as=0
XMp2dp p2d y2 vddd vddd sg13_lv_pmos w=4u l=0.13u as=0
* p2db driver: ~60 fF
XMp2dbn p2db p2d vss vss sg13_lv_nmos w=1.5u l=0.13u as=0
XMp2dbp p2db p2d vddd vddd sg13_lv_pmos w=3u l=0.13u as=0

* ---- the decision's hold latch: open while p1 is high, closed otherwise ----
* Open only in p1, which starts after p2d has fallen, so bit cannot change
* while dp/dn still connect the references (with ck the latch opened at
* CLK's rise while p2d was still high: design review RV2). It closes as p1
* falls, before cmpclk falls and the comparator resets.
* transmission gate q -> m while p1 is high, minimum devices (m drives one
* inverter gate)
XMhin m p1 q vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMhip m p1b q vddd sg13_lv_pmos w=1u l=0.13u as=0
* bitb = NOT m: drives dnb's NAND2 (~12 fF) and the output inverter
XMh1n bitb m vss vss sg13_lv_nmos w=1u l=0.13u as=0
XMh1p bitb m vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
* bit = NOT bitb: drives dpb's NAND2 (~12 fF), the DOUT buffer and ~12 fF of
* wire to it, and the feedback gate
XMh2n bit bitb vss vss sg13_lv_nmos w=1u l=0.13u as=0
XMh2p bit bitb vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
* feedback transmission gate bit -> m while p1 is low (holds the decision)
XMhfn m p1b bit vss sg13_lv_nmos w=0.5u l=0.13u as=0
XMhfp m p1 bit vddd sg13_lv_pmos w=1u l=0.13u as=0

* ---- DAC gating: dpb = NAND2(p2d, bit), dp = NOT dpb; dnb, dn from bitb ----
* the NAND2 drives the PMOS (VREFP) switch gates directly, ~50 fF: series
* NMOS at 3 um; then an inverter drives the NMOS (VREFN) switch gates, ~50 fF
XMgpn1 dpb p2d gpa vss sg13_lv_nmos w=3u l=0.13u as=0
XMgpn2 gpa bit vss vss sg13_lv_nmos w=3u l=0.13u as=0
XMgpp1 dpb p2d vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMgpp2 dpb bit vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMdpn dp dpb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0
XMdpp dp dpb vddd vddd sg13_lv_pmos w=3u l=0.13u as=0
XMgnn1 dnb p2d gna vss sg13_lv_nmos w=3u l=0.13u as=0
XMgnn2 gna bitb vss vss sg13_lv_nmos w=3u l=0.13u as=0
XMgnp1 dnb p2d vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMgnp2 dnb bitb vddd vddd sg13_lv_pmos w=2u l=0.13u as=0
XMdnn dn dnb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0
XMdnp dn dnb vddd vddd sg13_lv_pmos w=3u l=0.13u as=0

.ends clkgen
