* wake: whole Mimbit macro from power-down to converting, into power-down
* with the clock stopped, and back. Prints
*   wake_us    PD release to the first bit after READY (twice: with the clock
*              running, and with the clock stopped before PD rose and restarted
*              after PD fell); no value unless, at that bit, the bias current
*              is within 1% of its final value, the integrator reset is released
*              and the first integrator's summing nodes sit at vcmi within
*              10 mV in common mode (design review DR7, DR10)
*   active_ma  VDDA + VDDD current while converting, 10 cycles after READY
*   pd_ua      VDDA current after 1 ms of power-down entered from conversion
*              with the clock stopped; no value unless it has stopped moving
*              (by less than 2%, or less than 0.005 uA, over 100 us)
* Run by benches/wake.py, which puts the models, cells and parents in place of
* the .include of spice/mimbit.spice and sets the attempt's method and step
* limit (benches/ladder.py).
* Sources: inputs 1 kOhm per side with 0.5 pF at each pin, references and
* VCM 100 Ohm with 2 pF (their buffers' decoupling), CLK and PD 50 Ohm with
* 1 ns edges and 50 fF. The bias current is read as the drain current of
* ib1's output device in the bias block (xo1c).
.include spice/mimbit.spice

.param tper=390.625n
.param tdel=10n
.param trel1=2u
.param tstop=20u
.param tpd=21u
.param trel2=1021u
.param tstart2=1022u
.param tend=1036u

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vinp inp_s 0 0.725
Rinp inp_s inp 1k
Cinp inp 0 0.5p
Vinn inn_s 0 0.475
Rinn inn_s inn 1k
Cinn inn 0 0.5p
Vrefp vrefp_s 0 0.85
Rrefp vrefp_s vrefp 100
Crefp vrefp 0 2p
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 100
Crefn vrefn 0 2p
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Cvcm vcm 0 2p
* CLK: a 2.56 MHz pulse train, gated off (while low) from tstop to tstart2;
* benches/wake.py puts a PWL source with the same edges in place of these
* three lines (benches/clock.py says why)
Vck ck 0 PULSE(0 1 {tdel} 1n 1n {tper/2-1n} {tper})
Vgate gate 0 PWL(0 1 {tstop} 1 {tstop+1n} 0 {tstart2} 0 {tstart2+1n} 1)
Bclk clk_s 0 V = {vddd} * v(ck) * v(gate)
Rclk clk_s clk 50
Cclk clk 0 50f
* PD: high, released at trel1, high again at tpd (clock already stopped), released at trel2
Vpd pd_s 0 PWL(0 {vddd} {trel1} {vddd} {trel1+1n} 0 {tpd} 0 {tpd+1n} {vddd} {trel2} {vddd} {trel2+1n} 0)
Rpd pd_s pd 50
Cpd pd 0 50f
Xdut vdda vddd 0 inp inn vrefp vrefn vcm clk pd dout ready mimbit
Cdout dout 0 20f
Cready ready 0 20f

* relative tolerance 1e-4, truncation-error factor 20 and the default sparse
* solver, as in the conversion runs. Steps up to 2 us: while the macro is
* active its steps are set by the clock's edges (each a breakpoint) and the
* truncation error, not by the limit (with a 100 ns limit, 81 of the 15,612
* steps of the first wake reached 50 ns); in the 1 ms of power-down, where
* nothing moves, a 100 ns limit took 10,115 time points, a quarter of the
* run (tt, by hand, build/simcost/w1)
.option reltol=1e-4 trtol=20
.tran 1n {tend} 0 2u

.control
save all @n.xdut.xbias.xo1c.nsg13_lv_pmos[ids]
run
* the same times as the .param lines above, for the control language
let tper = 390.625e-9
let trel1 = 2e-6
let tstop = 20e-6
let trel2 = 1021e-6
let tstart2 = 1022e-6
let tend = 1036e-6
meas tran vdd_d find v(vddd) at=1e-6
let vh = vdd_d / 2
* ---- first wake, clock running ----
meas tran t_ready1 when v(ready)=$&vh rise=1
meas tran t_bit1 when v(clk)=$&vh fall=1 from=$&t_ready1
let wake1 = (t_bit1 - trel1 - 0.5e-9) * 1e6
let t_fin1 = tstop - 2e-6
meas tran ib_bit1 find @n.xdut.xbias.xo1c.nsg13_lv_pmos[ids] at=$&t_bit1
meas tran ib_fin1 avg @n.xdut.xbias.xo1c.nsg13_lv_pmos[ids] from=$&t_fin1 to=$&tstop
meas tran rst_bit1 find v(xdut.rst) at=$&t_bit1
meas tran scp_bit1 find v(xdut.xint1.sump) at=$&t_bit1
meas tran scn_bit1 find v(xdut.xint1.sumn) at=$&t_bit1
meas tran vcmi_bit1 find v(xdut.vcmi) at=$&t_bit1
let ib_err1 = 100 * abs(ib_bit1 / ib_fin1 - 1)
let scm_err1 = 1000 * ((scp_bit1 + scn_bit1) / 2 - vcmi_bit1)
echo bias_err1_pct = $&ib_err1
echo sum_cm_err_mv = $&scm_err1
if ib_err1 < 1
  if rst_bit1 < vh
    if abs(scm_err1) < 10
      echo wake_us = $&wake1
    end
  end
end
* ---- active current, 10 cycles after the first bit ----
let t_act = t_bit1 + 10 * tper
meas tran ia_avg avg i(vdda) from=$&t_bit1 to=$&t_act
meas tran id_avg avg i(vddd) from=$&t_bit1 to=$&t_act
let active = -1000 * (ia_avg + id_avg)
let active_a = -1000 * ia_avg
let active_d = -1000 * id_avg
echo active_vdda_ma = $&active_a
echo active_vddd_ma = $&active_d
echo active_ma = $&active
* ---- power-down current after 1 ms, clock stopped ----
let t_l0 = trel2 - 10e-6
let t_e0 = trel2 - 110e-6
let t_e1 = trel2 - 100e-6
meas tran ipd_late avg i(vdda) from=$&t_l0 to=$&trel2
meas tran ipd_early avg i(vdda) from=$&t_e0 to=$&t_e1
let pd = -1e6 * ipd_late
let drift = 100 * abs(ipd_late / ipd_early - 1)
let drift_ua = 1e6 * abs(ipd_late - ipd_early)
echo pd_drift_pct = $&drift
echo pd_drift_ua = $&drift_ua
* stopped moving: less than 2% of the reading, or less than 0.005 uA (a
* quarter of a percent of the 2 uA row), over the last 100 us
if drift < 2
  echo pd_ua = $&pd
else
  if drift_ua < 0.005
    echo pd_ua = $&pd
  end
end
* ---- second wake: clock stopped before PD rose, restarted after PD fell ----
let t_chk = tstart2 + 1.5 * tper
meas tran ready_at_restart find v(ready) at=$&t_chk
echo ready_after_restart_v = $&ready_at_restart
meas tran t_ready2 when v(ready)=$&vh rise=1 from=$&tstart2
meas tran t_bit2 when v(clk)=$&vh fall=1 from=$&t_ready2
let wake2 = (t_bit2 - trel2 - 0.5e-9) * 1e6
let t_fin2 = tend - 2e-6
meas tran ib_bit2 find @n.xdut.xbias.xo1c.nsg13_lv_pmos[ids] at=$&t_bit2
meas tran ib_fin2 avg @n.xdut.xbias.xo1c.nsg13_lv_pmos[ids] from=$&t_fin2 to=$&tend
meas tran rst_bit2 find v(xdut.rst) at=$&t_bit2
meas tran scp_bit2 find v(xdut.xint1.sump) at=$&t_bit2
meas tran scn_bit2 find v(xdut.xint1.sumn) at=$&t_bit2
meas tran vcmi_bit2 find v(xdut.vcmi) at=$&t_bit2
let ib_err2 = 100 * abs(ib_bit2 / ib_fin2 - 1)
let scm_err2 = 1000 * ((scp_bit2 + scn_bit2) / 2 - vcmi_bit2)
echo bias_err2_pct = $&ib_err2
echo sum_cm_err2_mv = $&scm_err2
if ib_err2 < 1
  if rst_bit2 < vh
    if ready_at_restart < vh
      if abs(scm_err2) < 10
        echo wake_us = $&wake2
      end
    end
  end
end
.endc
.end
