Mimbit ota1 offset bench: input-referred offset of the first OTA (mismatch samples)
* Figure: offset_mv, the differential input (inp - inn) at which the
* differential output is zero, with the OTA in an ideal differential DC
* feedback (bench) that holds its inputs at vcmi: the input-referred offset
* of the devices' mismatch in a sample (zero without mismatch, up to the
* systematic part). vocm_err_mv beside it: the output common mode against
* VCM; no figure beyond 5 mV (design review DR6).
* The OTA is fed from the bias block (ib1, vcmi), as in the macro. Phases
* static in integration (p2 high, p1 low). The SC CMFB has no DC path: its
* control node is held through 1 GOhm from a source that a DC servo sets so
* that the output common mode is at VCM (as in benches/ota1.sp).
.include spice/bias.spice

Vdd vdda 0 {vdd}
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Vpdb pdb_s 0 {vddd}
Rpdb pdb_s pdb 100
Vp2 p2_s 0 {vddd}
Rp2 p2_s p2 100
Vp1 p1_s 0 0
Rp1 p1_s p1 100

Xbias vdda 0 pdb ib ib2 vcmi bias
Xl2 ib2 ib2 0 0 sg13_lv_nmos w=3.58u l=1u
xo vdda 0 inp inn outp outn vcm ib p1 p2 pdb ota1
* differential feedback: inputs at vcmi -+ half the differential output
Bn inn 0 V = v(vcmi) + 0.5*(v(outp) - v(outn))
Bp inp 0 V = v(vcmi) - 0.5*(v(outp) - v(outn))
Cwp outp 0 100f
Cwn outn 0 100f
* CMFB hold: base value plus 1e3 times the output CM error (DC servo)
Vhold hbase 0 0.65
Bocm ocm 0 V = (v(outp) + v(outn))/2
Bhold hold 0 V = v(hbase) + 1e3*(v(ocm) - 0.6)
Rh xo.cmc hold 1G

.control
op
let hb = v(hold)
alter vhold dc = $&hb
op
let vocm_err_mv = 1000*((v(outp) + v(outn))/2 - 0.6)
let offset_mv = 1000*(v(inp) - v(inn))
let vout_mv = 1000*(v(outp) - v(outn))
echo "vocm_err_mv = $&vocm_err_mv"
echo "vout_mv = $&vout_mv"
if abs(vocm_err_mv) < 5
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv: no value, the output common mode is not at VCM within 5 mV"
end
.endc
