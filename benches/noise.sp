* Mimbit input-referred noise bench: .noise on ota1 in two continuous-time pictures of the first integrator
*
* An estimate: ngspice has no periodic noise analysis and its devices are silent in
* transient. This deck runs .op, .ac and two .noise analyses of ota1 (integration phase:
* p2 high, p1 low) and writes what it finds into the run folder; benches/noise_post.py
* turns that into the input-referred terms and in_uvrms:
*   noise_op.txt    Cs1 at this corner (F), the noise gain of network A at 1 kHz, the
*                   output common-mode error of both instances (mV), ib1 of both (uA)
*   noise_wide.txt  network A, .noise summary 100 Hz - 10 GHz (V rms per noise source,
*                   totals): the sampled OTA thermal term
*   noise_band.txt  network B, .noise summary 100 Hz - 10 kHz (inoise per noise source,
*                   referred to the modulator input): the OTA flicker term and the input
*                   pair's gate-current noise
*
* Network A (xa): the integration-phase capacitors. Per side Ci1 = 24 and Cs1 = 6
* cap_cmim units of 250 fF (as sc1), top plate to the summing node, Cs1's bottom plate
* to the 0.6 V reference through 100 Ohm made noiseless; wire loads as int1 (cparasitic
* 4 fF on each summing node) and 20 fF on each output (int1's 10 fF plus sc1's switch
* junctions). The .noise source vna is in series with the OTA input that sump drives,
* so onoise/inoise is the network's noise gain (about (Ci1 + Cs1 + Cp)/Ci1): the OTA's
* output noise over all frequencies, divided by that gain, is its input-referred noise
* as sampled at the end of p2.
*
* Network B (xb): the same, plus Cs1's switched-capacitor equivalent R = 1/(fs Cs1)
* (noiseless; its noise is the sampled kT/C term) from each summing node to the input,
* where the .noise source vnb sits. It is a continuous-time integrator with the
* modulator's in-band gain from the input, so inoise refers each noise source to the
* input the way the sampled integrator does at low frequency: the OTA's slow voltage
* noise with a factor of 1 (DR8), and a current into the summing node i as i/(fs Cs1)
* (in network A such a current would be integrated on Ci1 and read as a 1/f^2 noise).
*
* DC paths that the switched circuit has and .noise lacks (bench elements):
*   - network A's summing nodes: 1 GOhm (noiseless) from a servo that holds them at vcmi
*     and the differential output near zero; 1 GOhm is 4.7x the summing node's impedance
*     at 100 Hz (~7.5 pF), so the noise gain at 100 Hz is about 2% off its value in band;
*   - network B's summing nodes: through R, from a servo on the differential output
*     taken through a 1e6 s low-pass (a constant source at every .noise frequency);
*   - DR6: each SC CMFB control node (x?.cmc) is held through 1 GOhm from a source that
*     a DC servo sets (hold = base + 1e4 * (output CM - VCM), through a 1e6 s low-pass):
*     the servo is the search; at every .noise frequency (>= 100 Hz) the hold is a
*     constant source. The deck prints the output CM errors; the post script gives no
*     value beyond 5 mV.
* Each instance has its own bias block (ib1 into the OTA, vcmi for the summing nodes;
* ib2 into a stand-in NMOS diode for ota2's ib port).
* KLU is not used (it breaks .noise): the default sparse solver.

.param vholdp=0.65
* Cs1 at this corner (6 units of 250 fF scaled by the CAP corner) and R = 1/(fs Cs1)
.param cs1c={1.5p*cap_carea/1.5e-15}
.param rsc={1/(2.56e6*cs1c)}

* ---- supplies and bench sources (real source impedances) ----
Vdd vdda 0 {vdd}
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 100
Vp2 p2_s 0 {vddd}
Rp2 p2_s p2 100
Vp1 p1_s 0 0
Rp1 p1_s p1 100
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Vref ref_s 0 0.6
Rrefpa ref_s arefp 100 noisy=0
Rrefna ref_s arefn 100 noisy=0
Rrefpb ref_s brefp 100 noisy=0
Rrefnb ref_s brefn 100 noisy=0

* ================= network A: integration-phase capacitors =================
Xbiasa vdda 0 pdb aib1 aib2 avcmi bias
XLa2 aib2 aib2 0 0 sg13_lv_nmos w=2.5u l=1u
Viba aib1 aib1o 0
Xa vdda 0 ainp ainn aoutp aoutn vcm aib1o p1 p2 pdb ota1
Vna asump ainn dc 0 ac 1
Vnna asumn ainp 0
XCipa asump aoutp cap_cmim w=12.86u l=12.86u m=24
XCina asumn aoutn cap_cmim w=12.86u l=12.86u m=24
XCspa asump arefp cap_cmim w=12.86u l=12.86u m=6
XCsna asumn arefn cap_cmim w=12.86u l=12.86u m=6
Xwspa asump 0 cparasitic c=4f
Xwsna asumn 0 cparasitic c=4f
Xwopa aoutp 0 cparasitic c=20f
Xwona aoutn 0 cparasitic c=20f
* summing-node DC (bench)
Bspa asdp 0 V = v(avcmi) + 0.5*(v(aoutp) - v(aoutn))
Rspa asdp asump 1G noisy=0
Bsna asdn 0 V = v(avcmi) - 0.5*(v(aoutp) - v(aoutn))
Rsna asdn asumn 1G noisy=0
* CMFB hold (bench)
Vholda ahbase 0 {vholdp}
Bocma aocm 0 V = (v(aoutp) + v(aoutn))/2
Rlpa aocm aocmf 1
Clpa aocmf 0 1e6
Bholda ahold 0 V = v(ahbase) + 1e4*(v(aocmf) - 0.6)
Rholda xa.cmc ahold 1G

* ================= network B: plus the switched-capacitor resistor =================
Xbiasb vdda 0 pdb bib1 bib2 bvcmi bias
XLb2 bib2 bib2 0 0 sg13_lv_nmos w=2.5u l=1u
Vibb bib1 bib1o 0
Xb vdda 0 binp binn boutp boutn vcm bib1o p1 p2 pdb ota1
Vnb bsump binn 0
Vnnb bsumn binp 0
XCipb bsump boutp cap_cmim w=12.86u l=12.86u m=24
XCinb bsumn boutn cap_cmim w=12.86u l=12.86u m=24
XCspb bsump brefp cap_cmim w=12.86u l=12.86u m=6
XCsnb bsumn brefn cap_cmim w=12.86u l=12.86u m=6
Xwspb bsump 0 cparasitic c=4f
Xwsnb bsumn 0 cparasitic c=4f
Xwopb boutp 0 cparasitic c=20f
Xwonb boutn 0 cparasitic c=20f
* R = 1/(fs Cs1) from each summing node to the input; the .noise source on the
* positive side; the input's DC from a servo on the low-passed differential output
Rscp bsump bup {rsc} noisy=0
Rscn bsumn bun {rsc} noisy=0
Bdfb bdf 0 V = v(boutp) - v(boutn)
Rlpdb bdf bdff 1
Clpdb bdff 0 1e6
Bsvp bsvp 0 V = v(bvcmi) + 0.5*v(bdff)
Bsvn bsvn 0 V = v(bvcmi) - 0.5*v(bdff)
Vu bup bsvp dc 0 ac 1
Vun bun bsvn 0
* CMFB hold (bench)
Vholdb bhbase 0 {vholdp}
Bocmb bocm 0 V = (v(boutp) + v(boutn))/2
Rlpb bocm bocmf 1
Clpb bocmf 0 1e6
Bholdb bhold 0 V = v(bhbase) + 1e4*(v(bocmf) - 0.6)
Rholdb xb.cmc bhold 1G

* ---- Cs1 at this corner, measured: 6 units, AC current at 1 kHz ----
Vcs ncs 0 dc 0 ac 1
XCsm ncs 0 cap_cmim w=12.86u l=12.86u m=6

.control
* scalars made first, in the const plot, so that they outlive each analysis's plot
let cm_err_a_mv = 1000
let cm_err_b_mv = 1000
let ib1_a_ua = 0
let ib1_b_ua = 0
let cs1_f = 0
let gain_a = 0
op
let cm_err_a_mv = 1000*((v(aoutp) + v(aoutn))/2 - 0.6)
let cm_err_b_mv = 1000*((v(boutp) + v(boutn))/2 - 0.6)
let ib1_a_ua = 1e6*i(viba)
let ib1_b_ua = 1e6*i(vibb)
echo "ota1_cm_err_a_mv = $&cm_err_a_mv"
echo "ota1_cm_err_b_mv = $&cm_err_b_mv"
echo "noise_ib1_ua = $&ib1_a_ua"
alter vu acmag = 0
ac lin 1 1k 1k
let cs1_f = mag(i(vcs))/(2*pi*1e3)
let gain_a = mag(v(aoutp) - v(aoutn))
print cs1_f gain_a cm_err_a_mv cm_err_b_mv ib1_a_ua ib1_b_ua > noise_op.txt
noise v(aoutp,aoutn) vna dec 10 100 10g 1
print all > noise_wide.txt
alter vna acmag = 0
alter vu acmag = 1
noise v(boutp,boutn) vu dec 20 100 10k 1
print all > noise_band.txt
.endc
.end
