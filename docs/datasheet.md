# Mimbit datasheet

Second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator, IHP SG13G2 (sg13_lv devices), 1.08 to 1.32 V,
-40 to 105 C, 2.56 MHz clock, OSR 128, 10 kHz band. For monitor voltages
(received power, bias, temperature) in an optical-link transceiver; powers
down between readings.

Every figure names its source: **model** (the Python model of `model/`,
its parameters from block runs at the same corner and sample),
**schematic** (kit transistors with junction areas and estimated wire
loads), or **extraction** (the drawn first integrator int1 and its OTA
ota1, from their extracted layout, inside otherwise schematic benches), and
the run that made it. Unless a line says otherwise the run is CI on a clean
clone of commit 8591fbf (`.ci/run`, 2026-12-26; `signoff run
signoff/mimbit.toml`, run folder build/signoff/mimbit of that clone).
CI on clean clones of 1eb3dfd (the model's printed parameters added),
88d8ffb (tests tidied) and 2579a1a (longer time-outs for the long
benches) gave the same figures in every row.
Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives), ff_hot (ff, 1.32 V, 105 C, bcs passives); the five crossings
of the ranges are in docs/crossings.md.

![Block diagram](block_diagram.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.08-1.32 V | analog supply: OTAs, comparator, bias, switches' PMOS wells |
| VDDD | supply | 1.08-1.32 V, equal to VDDA within the corner | digital supply: clock generator, sequencer, output buffers |
| VSS | ground | 0 V | common ground |
| INP, INN | analog in | 0.6 V common mode, +-0.25 V each side at full scale | differential input u = INP - INN; full scale +-0.5 V |
| VREFP, VREFN | analog in | 0.85 V, 0.35 V | references; VR = VREFP - VREFN = 0.5 V sets full scale |
| VCM | analog in | 0.6 V | the OTAs' output common mode |
| CLK | digital in | VDDD | 2.56 MHz sampling clock; high = phase 1 (sample), low = phase 2 (integrate) |
| PD | digital in | VDDD | power-down, high = off; asynchronous |
| DOUT | digital out | VDDD | the bit stream: 1 when the loop subtracts VR (v = +1) |
| READY | digital out | VDDD | high from the first valid bit after a wake-up |

## Interface rules

- **Power-up**: hold PD high until VDDA and VDDD have both reached 1.08 V.
  The sequencer has no power-on reset of its own: PD high clears it (with
  or without CLK), and that is its only reset. No power-on reset circuit
  is built (signoff/pending, power-on-reset).
- **Power-down and wake-up**: PD high stops every VDDA current (0.0026 uA
  left at tt after 1 ms, 0.146 uA at ff_hot: wake, int1 extracted) and
  clears the sequencer at once; CLK may stop while PD is
  high and restart after PD falls. After PD falls the sequencer counts
  2 + 24 rising CLK edges (synchroniser and N_WAKE = 24: the bias settles
  within 8 us), then releases the integrators' reset and raises READY
  together at a rising CLK edge: 10.25 us after the release at 2.56 MHz
  (mod, every corner). Only bits with READY high count; the first 8 of
  them carry the loop's start from reset (the conversion below skips them).
- **Clock**: 2.56 MHz, 50 % duty; as simulated, from a 50 Ohm source with
  1 ns edges and 50 fF at the pin. Phases, delayed phases and non-overlap
  (>= 3.68 ns tt, 4.35 ns ss_cold, 3.73 ns ff_hot, schematic) are made
  inside.
- **DOUT and READY** change in phase 1 (inside CLK's high half) and are
  read at CLK's falling edge; DOUT holds from there to the next phase 1 and
  is the same held bit that drives the loop's DAC. With CLK stopped low it
  keeps its last value.
- **Inputs**: common mode 0.6 V. As simulated, each input is driven
  through 1 kOhm with 0.5 pF at the pin; Cs1 (1.5 pF a side) samples it
  each phase 1 (195 ns) through transmission gates. A higher source
  impedance was not simulated.
- **References and VCM**: 0.85 V, 0.35 V and 0.6 V; as simulated each from
  100 Ohm with 2 pF of local decoupling. They are sampled by switched
  capacitors (VREFP/VREFN up to 1.75 pF of DAC capacitance a phase); their
  noise is not in the noise figure below, and VR's error is the
  modulator's gain error one for one.
- **Input range**: full scale +-0.5 V differential (the references), but
  the usable DC input is **+-0.37 V** (74 % FS): beyond about +-0.385 V the
  second integrator's output leaves the swing over which the OTAs' gain was
  measured (model, `make range`: docs/range.md; the narrowest of 6
  mismatch samples +-0.370 V). A tone is usable to -3 dBFS (SNDR 79.1 dB at
  tt, model); at 0 dBFS the SNDR falls to 42-45 dB.
- **Digital output**: DOUT is the raw modulator bit stream; the decimation
  filter is the user's (a sinc2 of length 96 converts a DC input to within
  0.022 % FS here; the conversion rows below use it).

## Figures of the specification

| row | limit | tt | ss_cold | ff_hot | worst (corner) | margin | bench | source |
|---|---|---|---|---|---|---|---|---|
| 1 ota1 DC gain (least over +-0.34 V) | >= 60 dB | 73.53 | 63.77 | 72.39 | 63.77 (ss_cold) | 3.77 dB | ota1 | extraction |
| 2 int1 settling error at 175 ns | <= 0.05 % | 0.00019 | 0.00125 | 0.00048 | 0.00125 (ss_cold) | 0.04875 % | int1 | extraction |
| 3 input noise 100 Hz-10 kHz (estimate from .noise + kT/C) | <= 25 uVrms | 22.22 | 22.10 | 23.77 | 23.77 (ff_hot) | 1.23 uVrms | noise | schematic, ota1 extracted |
| 4 SNDR, -6 dBFS 1 kHz | >= 74 dB | 76.50 | 76.54 | 76.15 | 76.15 (ff_hot) | 2.15 dB | model | model (block runs, int1/ota1 extracted) |
| 4 SNDR over 6 mismatch samples (tt) | >= 74 dB | 76.51-76.75 |  |  | 76.51 (tt sample 4) | 2.51 dB | model | model (block runs) |
| 5 wake-up, PD release to first bit after READY (clock running / restarted) | <= 20 us | 10.31 / 11.24 | 10.31 / 11.24 | 10.31 / 11.24 | 11.24 (every corner) | 8.76 us | wake | transistors, int1 extracted |
| 6 power-down VDDA current | <= 2 uA | 0.00258 | 0.00052 | 0.14635 | 0.14635 (ff_hot) | 1.85365 uA | wake | transistors, int1 extracted |
| 7 active current VDDA + VDDD | <= 0.6 mA | 0.135 |  |  | 0.135 (tt) | 0.465 mA | wake | transistors, int1 extracted |
| conversion of +-0.25 V, worse error (sinc2 of the first 200 bits after READY) | <= 1.0 % FS (<= 0.5 at tt) | 0.0217 | 0.0217 | 0.0000 | 0.0217 (tt) | 0.9783 % FS | mod | transistors, int1 extracted, sequencer co-simulated |
| model against transistors, +0.25 V | <= 0.5 % FS | 0.0217 | 0.0434 | 0.0217 | 0.0434 (ss_cold) | 0.4566 % FS | mod | model vs transistors |
| ota1 phase margin | >= 60 deg | 82.2 | 85.1 | 76.0 | 76.0 (ff_hot) | 16.0 deg | ota1 | extraction |
| ota1 CMFB phase margin | >= 45 deg | 87.8 | 87.7 | 88.0 | 87.7 (ss_cold) | 42.7 deg | ota1 | extraction |
| ota2 phase margin | >= 60 deg | 85.7 | 87.2 | 82.9 | 82.9 (ff_hot) | 22.9 deg | ota2 | schematic |
| ota2 CMFB phase margin | >= 45 deg | 85.0 | 85.3 | 84.7 | 84.7 (ff_hot) | 39.7 deg | ota2 | schematic |
| bias start-up (worst of ramps and PD release) | <= 10 us | 1.58 | 1.60 | 1.62 | 1.62 (ff_hot) | 8.38 us | bias | schematic |

Figures copied from spec/values.csv of the CI run named above (signoff's table labels every row "on the schematic", although int1 and ota1 are simulated from their extraction: the netlists it simulated, e.g. build/signoff/mimbit/spec/int1/tt/cells.spice, hold the layout's devices and wiring). Own rows of the project (comparator, clock generator, node voltages, mismatch of ota1, the comparator and the capacitor ratios) are in the README's results table.

Stretch rows (model, printed, gate nothing): SNDR >= 80 dB at -6 dBFS,
not met (76.15 dB at ff_hot, 76.50 at tt); SFDR >= 85 dBc at -6 dBFS: met, 88.01 dBc at worst (ss_cold).

Margins are against the limit, at the worst corner. A row "on the model"
takes its parameters from block runs at that corner: ota1's and ota2's DC
gain against output swing (the OTA decks' DC sweeps to +-0.51 V), int1's
settling error, the noise row's terms (kT/C of Cs1, ota1's thermal, flicker
and gate-current noise as seeded sequences; int2's kT/C), ota1's and the
comparator's input offset, and the capacitor ratios a1, b2, c2 measured in
the capacitor arrays (with their mismatch in a sample run) and checked
against the netlist's capacitors (model/blocks.py). The SNDR is the mean of
three noise seeds over a 2^19-point record (Hann window, the tone at
1000.98 Hz, bins 3 to 2048), whose own spread is 0.1-0.2 dB
(sndr_spread_db). Not in the model: ota2's noise and offset, int2's
settling, slewing, the references' noise (see model/blocks.py).

## Offset (untrimmed), gain and linearity

All from the model with block runs (`make range` on the tree of 8591fbf before its commit, 2026-12-26, run folder build/range; docs/range.md):

| figure | tt | ss_cold | ff_hot | over 6 mismatch samples at tt |
|---|---|---|---|---|
| offset | -0.003 mV | -0.002 mV | -0.003 mV | mean -0.035 mV, 3 sigma 3.8 mV |
| gain error | -0.010 % | -0.027 % | -0.012 % | mean -0.0097 %, 3 sigma 0.0024 % |
| integral nonlinearity (best-fit line, stable range) | 0.0001 % FS | 0.0016 % FS | 0.0001 % FS | |
| largest stable DC input | -0.385 / +0.390 V | -0.400 / +0.385 V | -0.385 / +0.395 V | +-0.370 V (narrowest) |

The offset is untrimmed and comes from device mismatch: ota1's input
offset (3 sigma 4.0 mV over 10 samples, `ota1off`, extraction) is most of
it; the comparator's (3 sigma 21.3 mV, `cmpoff`, schematic) is shaped by
both integrators and moves the transfer by microvolts. At the corners
without mismatch the offset is zero to a few microvolts. The reference
error is not included (ideal bench sources).

![DC transfer error and INL, model at tt](model/dc_error.png)

## Curves

![Spectrum of a -6 dBFS tone, model at tt](model/spectrum.png)

![SNDR against input amplitude, model at tt](model/sndr_amp.png)

![Input-referred noise terms at each corner](noise_terms.png)

(`model/*.png` are written by `tools/plot_model.py` from the parameters of
the `make range` run at tt (build/range/corners/spec/range/tt/params.json);
`noise_terms.png` by `tools/plot_noise.py` from the noise bench's runs of
the CI run named above; each plot's title names its run.)

## Power

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| active current, VDDA + VDDD | 0.135 mA | 0.087 mA | 0.210 mA | 0.6 mA (tt) | transistors, int1 extracted (wake) |
| power-down current, VDDA, after 1 ms | 0.0026 uA | 0.00052 uA | 0.146 uA | 2 uA (ff, 1.32 V, 105 C) | transistors, int1 extracted (wake) |

## Area

The first integrator int1 (ota1 with its CMFB, sc1's switches and the
common-centroid array of 60 MIM units with a dummy ring) is drawn:
182.0 x 189.0 um = **34,395 um2**; ota1 alone 56.9 x 53.0 um = 3,018 um2
(`make layout`; DRC- and LVS-clean in the kit's decks, signoff/int1.toml
and ota1.toml). The sequencer, routed by the stock OpenROAD flow: 37 cells,
680 um2 of cells in a 140 x 140 um block (the stock power grid sets the
size). int2, the comparator, the clock generator and the bias are not
drawn: the macro's area is not known yet.

![The drawn first integrator](int1_layout.png)

## Logic

The wake-up sequencer (rtl/seq.sv, 8 flip-flops): its self-checking bench
against a reference model and its reset test in Icarus (RTL and the
synthesised netlist): 0 failures and 0 unknown outputs (seq.failures, seq.unknown_outputs). The stock OpenROAD flow (flow/,
benches/flow.py; slow and fast corners, 5 % derate): routed with 0 violations (router and the kit's DRC), worst setup slack 96.75 ns (slow), worst hold slack 0.125 ns (fast), the routed netlist proved equal to the one co-simulated in the conversion bench (dsec).
