# Design review: findings, the test or run that shows each, and its result

The plan's design review (findings DR1 to DR11) and the second review of the
plan (cases R2-1 to R2-4, written up in `doc/design_review.rst`). Each row
names the bench, test or run that shows the finding and what it gave; a row
still open says why. Figures are from the schematic (transistors with kit
junction areas and estimated wire loads) unless a row says otherwise; the
run named is the one that made the figure.

| id | finding (short) | shown by | result |
|---|---|---|---|
| DR1 | a1 = 0.5 clips OTA1 (y1 to +-0.68 V) | loop equations stepped in `sizing` (state peaks printed) and in `tests/test_modmeas.py`; `mod` prints `y1_peak_*_v` of the transistor run | a1 = 0.25 (Ci1 = 24 units), int2 with separate y1 and DAC capacitors (sc2). Transistor peaks: see the `mod` row of the README. `mod` at ss_cold runs in CI (row `conversion`). |
| DR2 | minimum-L pair: plain folded cascode may miss 60 dB | `ota1` bench (`gain_db`) at every corner; the sizing tables' gm/gds of the cascode device | gain-boosted NMOS cascodes in ota1; gain per corner in the README |
| DR3 | whole-macro transients may take 12-45 min | a 10-cycle whole-macro transient at tt, timed; whole-CI time | recorded in the README (timing section) |
| DR4 | the FoM peak breaks Cp <= 0.4 Cs1 | the sizing script prints Cp and beta at the chosen point; its test | see `make sizing` output in the README |
| DR5 | the settling budget summed to 177 ns | `int1` bench at ss_cold | settle_pct 0.00004% at ss_cold (limit 0.05%), run `signoff sim signoff/mimbit.toml int1 --corner ss_cold` |
| DR6 | a CMFB node held at a transient's average leaves the CM loop open | `ota1`, `ota2`, `noise` benches search or servo the held voltage and print the output CM error; no value beyond 5 mV | noise: CM error 0.021 mV or less in both OTA copies at tt, ss_cold, ff_hot; ota1/ota2: see their benches |
| DR7 | resetting by shorting Ci cuts the pair off | `wake` prints `sum_cm_err_mv` (summing-node CM against vcmi at the first bit after READY); `int1` bench checks the summing nodes at release | int1 bench: summing nodes at vcmi (0.251 V) at release at tt; wake: see the README |
| DR8 | flicker was referred with (1 + Cp/Cs1) | `noise` prints each term; flicker referred with a factor of 1 (network B of `benches/noise.sp`) | terms printed at every corner |
| DR9 | headroom only checked at ss_cold | crossing runs of `ota1` and `int1` at ff, 105 C, 1.08 V | open: the crossings are a later step (listed in signoff/pending as `crossings`); int1 at ff, 1.08 V, 105 C was run once: settle_pct 0.000047% |
| DR10 | wake = max(...) passes a too-short count | `wake` prints no value unless the bias is within 1% and reset is released at the first bit after READY; a run with N_WAKE = 4 must give no value | see the README (wake row) and `tests/cases/n_wake_4.patch` |
| DR11 | start-up timed from the ramp start; slow ramps stall | `bias` bench: 1 us and 1 ms ramps timed from VDDA reaching 1.08 V, and PD release | met at tt, ss_cold, ff_hot (2.03, 0.96, 2.00 us; limit 10 us) |
| R2-1 | PD with the clock stopped is never seen by seq | `rtl/seq.sv` clears every flip-flop asynchronously on PD; `wake` stops CLK before PD rises and restarts it after PD falls, and prints the second wake only if READY is low after the restart | see `doc/design_review.rst` |
| R2-2 | the int1 settling error was read against an unsettled final value | `int1` bench: the measured p2 is stretched to 2.3 us, the final value is taken at its end after checking the output has stopped moving, the error at 175 ns | fixed in the bench; figures in the DR5 row |
| R2-3 | power-up with PD low leaves seq without a reset | interface rule: PD is held high until VDDA and VDDD reach 1.08 V (README, rtl/seq.sv) | rule stated; no power-on reset circuit yet (listed) |
| R2-4 | power-down current read 2 us into power-down | `wake`: enters power-down from conversion, stops CLK, runs 1 ms, prints `pd_ua` only if the current has stopped moving (< 2% over the last 100 us) | see the README (wake row) |
