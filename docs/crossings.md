# Corners closed: the block benches at the crossings (design review DR9)

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives) and ff_hot (ff, 1.32 V, 105 C, bcs passives). The specification's
ranges also allow these crossings, run once each, outside CI, with every
block's shortest bench:

| crossing | process | VDDA = VDDD | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_hot_lo | ss | 1.08 V | 105 C | wcs |
| ff_cold_hi | ff | 1.32 V | -40 C | bcs |
| ff_hot_lo | ff | 1.08 V | 105 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |

Run: `make crossings` (`signoff sim signoff/crossings/crossings.toml int1
ota1 ota2 noise bias clkgen cmp --corner ...`; the configuration adds these
five corners to `signoff/mimbit.toml`), run folder build/crossings, on the
working tree of 2026-12-25 committed with this table. Sources: int1 and
ota1 from their **extracted layouts** (build/layout/int1.gds,
build/layout/ota1.gds), everything else from the **schematic**. The
sign-off corners' figures are in the README. An earlier run of the same
benches (before ota1's cascode bias was changed, build/me/crossings/run2)
is in the notes below.

| bench: figure | limit | ss_hot_lo | ff_cold_hi | ff_hot_lo | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| int1: settle_pct (%) | row 2: <= 0.05 | 0.000088 | 0.00036 | 0.00015 | 0.00034 | 0.00036 |
| int1: node_min_mv (RV1) | project: >= 0 | 119 | 223 | 145 | 132 | 207 |
| ota1: gain_db (least over +-0.34 V, output common mode held at VCM by the bench) | row 1: >= 60 | 62.73 | 77.99 | 61.77 | 63.43 | 72.41 |
| ota1: pm_deg / cm_pm_deg | >= 60 / 45 | 82.5 / 87.7 | 81.3 / 88.1 | 78.1 / 88.2 | 83.5 / 88.5 | 79.4 / 87.5 |
| ota2: gain_db (no row) | | 53.3 | 73.2 | 55.9 | 49.3 | 70.7 |
| ota2: pm_deg / cm_pm_deg | >= 60 / 45 | 85.9 / 84.1 | 85.3 / 85.9 | 83.6 / 85.7 | 86.5 / 89.8 | 84.7 / 83.6 |
| noise: in_uvrms (estimate) | row 3: <= 25 | **25.14** | 19.37 | 24.52 | 22.24 | 22.81 |
| noise: ota1_flicker_uvrms | | 20.09 | 14.39 | 17.94 | 17.70 | 17.37 |
| bias: startup_us | <= 10 | 2.26 | 1.30 | 1.73 | 1.39 | 1.90 |
| bias: vcmi_v | | 0.428 | 0.525 | 0.427 | 0.428 | 0.525 |
| bias: ib1_ua | | 12.15 | 8.47 | 16.06 | 7.97 | 12.77 |
| clkgen: nonoverlap_ns | project: >= 2 | 5.67 | 2.58 | 4.66 | 4.32 | 3.73 |
| clkgen: dead_ns (p1 fall to dp rise) | architecture: <= 8 | 12.08 | 5.14 | 9.27 | 9.27 | 7.43 |
| clkgen: hold_dp_mv (RV2) | project: <= 100 | 4.8 | 6.9 | 6.1 | 4.6 | 6.7 |
| cmp: cmp_errors / bit_errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cmp: resolve_ns | project: <= 20 | 1.06 | 0.39 | 0.58 | 1.47 | 0.44 |
| cmp: hold_glitch_mv | project: <= 150 | 20.3 | 26.0 | 23.1 | 21.4 | 25.1 |

## What missed, and what became of it

- **ota1's gain, row 1**, missed in the first run (build/me/crossings/run2)
  at ss_hot_lo (59.88 dB) and ss_cold_bcs (59.19 dB). Mended: the PMOS
  cascode's gate was set I x R below the top sources' bias on a rhigh
  resistor, which no length could fit to both ends (11, 14 and 17 um:
  59.2 / 62.9 / 65.6 dB at ss_cold_bcs against 59.9 / 56.7 / 53.8 dB at
  ss_hot_lo, hand runs in build/me/r1); it now comes from a diode-connected
  PMOS at the cascodes' L and about 18 times their current density (Xmpcb;
  W of 0.8, 1.0 and 1.2 um tried, build/me/wsw: least gain 59.7, 61.8 and
  60.9 dB over the corners and crossings), so the top sources' headroom
  tracks their saturation voltage. With the output common mode held at
  VCM by the bench the least gain is 61.77 dB (ff_hot_lo). ota1's own CMFB
  leaves the output common mode above VCM there, and the least gain over
  +-0.34 V then falls below 60 dB; the gain at zero output, row 1's DC
  gain, stays above 60 dB. Two rows of signoff/mimbit.toml run the ota1
  bench at crossings in every CI run, with the same bench and condition:
  ota1_dc_gain_ss_hot (ss, 1.08 V, 105 C, wcs passives) and
  ota1_dc_gain_ff_low_supply (ff_hot_lo). The least gain with ota1's own
  CMFB has no project run yet (signoff/pending, ota1-gain-own-cmfb).
- **The noise estimate, row 3, at ss_hot_lo: 25.14 uVrms** (26.20 in the
  first run; 25.11 at ff_hot_lo then, 24.52 now). Not mended; listed in
  signoff/pending (`crossing-noise`). Its largest term is ota1's flicker
  noise, over its budget since the sizing (16.6 uVrms against 8 at tt,
  sizing/fom.py); the mend is a larger input pair or the chopped first
  integrator of the specification's later work.
- **clkgen's dead time** (p1's fall to the reference connecting) passes the
  architecture's 8 ns budget at ss_hot_lo (12.1 ns), ff_hot_lo and
  ss_cold_bcs (9.3 ns). It grew with the slow opening of the input gates
  (design review RV1, docs/failures.md): p2 now waits for p1db. It is a
  budget, not a row; it comes before the 175 ns of row 2, which int1 meets
  with a factor of 70 or more at every crossing. Kept as it is, and stated
  here.
- Nothing stopped working: every bench ran and printed its figures at every
  crossing. The int1 bench's operating point needed a 10 GOhm shunt to
  converge at ff_cold_hi (docs/failures.md).
