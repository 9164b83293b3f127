# Design review: findings, the test or run that shows each, and its result

The plan's design review (findings DR1 to DR11), the second review of the
plan (cases R2-1 to R2-4, written up in `doc/design_review.rst`), the
review of the first landing (RV1 to RV5) and a finding on the `ota1` bench
(CM1). Each row
names the bench, test or run that shows the finding and what it gave; a row
still open says why. Figures are from the schematic (transistors with kit
junction areas and estimated wire loads) unless a row says otherwise; the
run named is the one that made the figure.

| id | finding (short) | shown by | result |
|---|---|---|---|
| DR1 | a1 = 0.5 clips OTA1 (y1 to +-0.68 V) | loop equations stepped by `python3 -m sizing.fom` (state peaks printed); `mod` prints `y1_peak_*_v` of the transistor run; `mod` at ss_cold (row `conversion`) | a1 = 0.25 (Ci1 = 24 units), int2 with separate y1 and DAC capacitors (sc2). Stepped loop, -6 dBFS tone: abs(y1) 0.338 V, abs(y2) 0.255 V. Transistor peaks and ss_cold conversion: README. |
| DR2 | minimum-L pair: plain folded cascode may miss 60 dB | `ota1` bench (`gain_db`) at every corner; the sizing tables' gm/gds of the cascode device | the tables give 47.8 dB for a plain cascode, 72.4 dB boosted: ota1's NMOS cascodes are gain-boosted. Bench, least gain over +-0.34 V, on ota1's extracted layout (CI on a clean clone of 7f3f0e6, bench fed from the bias block): 73.53 (tt), 63.77 (ss_cold), 72.39 dB (ff_hot); 62.73 and 61.76 dB at the crossings ss/105 C/1.08 V and ff/105 C/1.08 V (own rows), with the output common mode held at VCM by the bench, after the cascode bias was changed (docs/crossings.md) |
| DR3 | whole-macro transients may take 12-45 min | a 10-cycle whole-macro transient at tt, timed; each conversion run's time in the sign-off run; whole-CI time | held, and still open: see RV5 (CI on a clean clone of 7f3f0e6: 28.1 min, 144.3 core-minutes; conversions 16.4-18.3 min with nine long runs at once). Inputs run in parallel; wake-up, power-down and active current come from their own bench |
| DR4 | the FoM peak breaks Cp <= 0.4 Cs1 | `python3 -m sizing.fom` prints Cp and beta at the chosen point; `tests/test_sizing.py` | chosen point A = 160 um2, x = 0.57: Cp = 374 fF (limit 600 fF), beta = 0.762; the unconstrained peak is at x = 0.77, and headroom at ff, 105 C, 1.08 V limits x |
| DR5 | the settling budget summed to 177 ns | `int1` bench at ss_cold | settle_pct 0.0013% at ss_cold on int1's extracted layout (CI on a clean clone of 7f3f0e6); 0.00034% at ss, -40 C, bcs and 0.000088% at ss, 105 C, 1.08 V (docs/crossings.md) |
| DR6 | a CMFB node held at a transient's average leaves the CM loop open | `ota1`, `ota2`, `noise` benches set the held voltage by a DC-only servo and print the output CM error; no value beyond 5 mV | output CM error below 1e-5 mV (ota1, ota2) and 0.021 mV or less (noise) at tt, ss_cold, ff_hot. A stepped search was tried first and failed (docs/failures.md). |
| DR7 | resetting by shorting Ci cuts the pair off | `wake` prints `sum_cm_err_mv` (summing-node CM against vcmi at the first bit after READY, for each wake-up) and gives no wake-up time beyond 10 mV | -0.74 mV (tt), -0.74 mV (ss_cold), -1.16 mV (ff_hot) at the first wake-up, -1.93, -1.33 and -1.97 mV at the second (CI on a clean clone of 7f3f0e6, int1 extracted) |
| DR8 | flicker was referred with (1 + Cp/Cs1) | `noise` prints each term; flicker referred with a factor of 1 (network B of `benches/noise.sp`) | terms printed at every corner |
| DR9 | headroom only checked at ss_cold | every block's shortest bench at five crossings (ss/105 C/1.08 V, ff/-40 C/1.32 V, ff/105 C/1.08 V, ss with bcs passives, ff with wcs passives), int1 and ota1 extracted: docs/crossings.md | run once, outside CI (`make crossings`, build/crossings): every bench ran; int1's settling met everywhere (worst 0.00036%) with its lowest node at 119 mV or more; ota1's gain missed at two crossings in the first run (59.88, 59.19 dB) and was mended by a new cascode bias (three resistor lengths, then three diode widths tried), 61.77 dB at the worst crossing now with the output common mode held at VCM by the bench, two of them kept as rows with `at`; the noise estimate misses at ss/105 C/1.08 V (25.14 uVrms), listed (crossing-noise) |
| DR10 | wake = max(...) passes a too-short count | `wake` prints no value unless, at the first bit after READY, the bias is within 1%, the reset is released and the summing nodes sit at vcmi within 10 mV (DR7); `make dr10` (`tests/dr10.sh`) runs `wake` at tt on a copy with N_WAKE = 4 (`tests/cases/n_wake_4.patch`) | met, with READY from its own flip-flop (since this landing): in the N_WAKE = 4 run the summing nodes were 60.3 and 45.3 mV from vcmi at the first bit (the bias already within 0.06%), and no wake-up time was printed (`make dr10`: `dr10: PASS`, 2026-12-25, working tree of 7f3f0e6) |
| DR11 | start-up timed from the ramp start; slow ramps stall | `bias` bench: 1 us and 1 ms ramps timed from VDDA reaching 1.08 V, and PD release; a copy with the start-up injector removed | met: worst 1.58 (tt), 1.60 (ss_cold), 1.62 us (ff_hot), limit 10 us (CI on a clean clone of 7f3f0e6); 1.30 to 2.26 us at the crossings; without the injector the bench printed no start-up figure (first landing) |
| R2-1 | PD with the clock stopped is never seen by seq | `rtl/seq.sv` clears every flip-flop asynchronously on PD; `wake` stops CLK before PD rises and restarts it after PD falls, and prints the second wake only if READY is low after the restart | fixed: READY low after the restart (9.0e-6 V at ff_hot), second wake-up 11.24 us at tt, ss_cold and ff_hot (CI on a clean clone of 7f3f0e6) |
| R2-2 | the int1 settling error was read against an unsettled final value | `int1` bench: the measured p2 is stretched to 2.3 us, the final value is taken at its end after checking the output has stopped moving, the error at 175 ns | fixed in the bench; figures in the DR5 row |
| R2-3 | power-up with PD low leaves seq without a reset | interface rule: PD is held high until VDDA and VDDD reach 1.08 V (README, rtl/seq.sv) | rule stated; no power-on reset circuit yet (listed) |
| R2-4 | power-down current read 2 us into power-down | `wake`: enters power-down from conversion, stops CLK, runs 1 ms, prints `pd_ua` only if the current has stopped moving (by less than 2%, or less than 0.005 uA, over the last 100 us) | fixed: 0.0026 uA (tt), 0.00052 uA (ss_cold), 0.146 uA (ff_hot) after 1 ms (CI on a clean clone of 7f3f0e6) |
| RV1 | between p1 and p2 the Cs1 plates float, and the input gates' charge takes them below VSS; the stops come near clock edges | `int1` bench: steps of u - v VR = +0.75, -0.75, +1.0, -1.0 V after a reset, printing the lowest tp, tn, sump, sumn (`node_min_mv`, project row `int1_nodes_above_vss`: >= 0) at every corner; the crossings (docs/crossings.md) | before the fix: tp -92 mV (tt), -262 mV (ff, -40 C, 1.32 V); sump -43 and -122 mV. Causes (docs/failures.md): the input gates' fast opening dipped the input node with the plates; the reference step pulls the summing node by about 0.35 V before the OTA answers, with vcmi lowest where that was largest. Fix: p1d/p1db open the gates slowly and p2 waits for p1db; vcmi = 2/5 of VDDA. After (CI on a clean clone of 7f3f0e6, int1 extracted): lowest node 165 / 92 / 235 mV at tt / ss_cold / ff_hot, 119 to 223 mV at the five crossings (docs/crossings.md). Not covered by the bench: in the first microsecond after a PD release (vcmi and the bias still rising) the plates reach -0.13 V in the wake deck (listed, wakeup-plates). At 1e-3 the stops remain (RV5) |
| RV2 | clkgen's hold latch open while p2d still gates the DAC; q moved once during the comparator's reset | `clkgen` bench: q flips 2 ns after CLK falls, `hold_dp_mv` (project row `clkgen_dac_held`, <= 100 mV); `cmp` bench (new): +-0.1 mV, +-7 mV and +-2 uV decisions against the previous one, the held output through the reset, resolve time, kickback, at every corner (project rows `cmp_*`) | the latch is open in p1 only; the SR latch's inputs are gated by cmpclk, so the reset cannot set or reset it. The move seen once was not reproduced (q moves at most 35 mV through the reset, before the gating too); its cause is not found (docs/failures.md). The planted fault `clkgen_latch_on_clk` (the latch on CLK) makes dp rise to 1.2 V in that p2 and fails `clkgen_dac_held` |
| RV3 | the ota1, ota2 and int1 benches fed a fixed 10 uA and vcmi = 0.25 V | the three benches (and `clkgen`, `ota1off`) now take ib and vcmi from `bias.spice`, one bias block per OTA instance | before (fixed bias, sign-off run of 122d68c): ota1 gain 73.1/66.9/71.1 dB; after, with the bias: README (ota1's cascode bias was changed too, after the crossings); ota2's gain fell to 54.6 dB at ss_cold (no row; for the model) |
| RV4 | nothing checks the range between +-0.25 V and full scale | the model's DC sweep over +-0.5 V with block runs at each corner and over 6 mismatch samples at tt (`make range`, model/range.py, docs/range.md; stable = both integrators within the +-0.489 V over which the OTA decks now measure gain, and the average within 1 % FS); ota1's gain curve to +-0.51 V (benches/ota1.sp, `gain_curve` lines) read at the peak y1 of that range | recorded run (build/range, model fed by block runs, int1 and ota1 extracted): largest stable input -0.385/+0.390 V (tt), -0.400/+0.385 V (ss_cold), -0.385/+0.395 V (ff_hot), narrowest over the 6 samples +-0.370 V: the datasheet states +-0.37 V (74 % FS) as the usable DC range; peak y1 over it 0.406 V, where ota1's gain is 72.6/61.5/71.9 dB (at rest 74.0/65.4/72.7 dB); offset (untrimmed) mean -0.035 mV, 3 sigma 3.8 mV; gain error -0.010/-0.027/-0.012 %; INL at most 0.0016 % FS; SNDR 79.1 dB at -3 dBFS, 42-45 dB at 0 dBFS (past the stable range) |
| RV5 | CI took 182 core-minutes; each conversion 26-27 min, each wake run 13 min; a wake run needed a second attempt | where the time goes (ngspice's rusage on a 10-cycle run); `mod` and `wake` print their minutes and attempt; `.ci/run` prints CI's core-minutes; every attempt in docs/failures.md | the sequencer co-simulated in `mod` (d_cosim), gear at 1e-4 then trapezoidal, `wake` at a 2 us step limit with corners in the clock edges: on the schematic 9.8-10.0 min a conversion and 8.2-8.6 min a wake run (targets 8 and 5); looser tolerances still stop or feed the DAC another bit. CI on a clean clone of 7f3f0e6, with int1 extracted: 28.1 min, 144.3 core-minutes (about 75 min on 2 cores); conversions 16.4-18.3 min and wake runs 13.7-13.9 min with nine at once; the +0.25 V conversion needed its second attempt at tt and ss_cold. Not met: listed (conversion-time, conversion-second-attempt) |
| CM1 | the `ota1` bench holds ota1's output common mode at VCM; ota1's own CMFB leaves it above VCM | not run in the project | open: the least gain over +-0.34 V then falls below 60 dB at ff/105 C/1.08 V (docs/crossings.md) |
