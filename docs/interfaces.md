# Mimbit block interfaces

The ports of every block, and what each signal means. The SPICE files in
`spice/` carry these port lists in this order.

## Ports

| block | ports (in order) |
|---|---|
| `mimbit` (top) | VDDA VDDD VSS INP INN VREFP VREFN VCM CLK PD DOUT READY |
| `int1`, `int2` (parents) | vdda vss vinp vinn vrefp vrefn vcmi vcm ib outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb pdb |
| `ota1`, `ota2` | vdda vss inp inn outp outn vcm ib p1 p2 pdb |
| `sc1`, `sc2` | vdda vss vinp vinn vrefp vrefn vcmi sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rst rstb |
| `cmp` | vdda vss inp inn clk q qb pdb |
| `clkgen` | vddd vss clk en q qb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb cmpclk bit |
| `bias` | vdda vss pdb ib1 ib2 vcmi |
| `seq` | vddd vss clk pd rst_int ready |

Changes from the architecture's port list, with their reasons:
- `bias` has no `ibc`: the comparator is a StrongARM with no static bias
  current, so nothing would take it.
- `seq` has supply ports `vddd vss`: its standard cells need them.
- `clkgen` has an output `bit`, the decision held from CLK's fall to the
  next phase 1, which drives both the DAC gating and DOUT: with DOUT taken
  from the comparator's latch directly, a tt conversion read one bit
  differently from the loop and missed its limit (docs/failures.md).
- `int1`/`int2` list the phases by name, with the complements that the PMOS
  and transmission-gate switches need (`p1b`, `p1db`, `p2b`, `p2db`, `dpb`,
  `dnb`, `rstb`), and carry `vcm`, `ib` and `pdb` through to their OTA.

## Signals

- Logic signals swing rail to rail on VDDD; high means "on" for the NMOS
  switch that the plain name drives. The `b` names are the complements, for
  PMOS switches and the PMOS side of transmission gates.
- CLK high makes phase 1 (p1: sample), CLK low phase 2 (p2: integrate).
  p1 and p2 never overlap. p1d and p2d are the delayed phases: they fall
  after p1 and p2 fall (bottom-plate sampling: the switch at the OTA side
  opens first) and drive the input and reference side of each capacitor.
  p1d falls and p1db rises slowly (about 4 ns at tt), so that the input
  gates open gently, and p2 starts only once p1db is high (design review
  RV1).
- `bit` follows q while p1 is high and holds it otherwise (a latch in
  clkgen, open only after p2d has fallen: design review RV2).
  `dp = p2d AND bit`, `dn = p2d AND NOT bit`: on the positive side of each
  DAC capacitor dp selects VREFP and dn selects VREFN; on the
  negative side the other way round. With bit = 1 the loop subtracts VR
  from the input.
- `cmpclk` rises after p1 rises and falls with p1: the comparator decides
  y2 while int2 holds. q = 1 when `inp > inn` at the decision. DOUT = bit,
  buffered: it changes in phase 1 and holds from p1's fall (a few gate
  delays after CLK's fall, where it is read) to the next phase 1; with CLK stopped low it keeps its last value
  (READY marks the valid bits).
- `rst` (from seq's `rst_int`) high resets both integrators: NMOS switches
  tie the summing nodes to vcmi and a transmission gate shorts outp to
  outn; Ci itself is never shorted. Released at the start of a p1.
- `pdb` high = active. PD high (pdb low) switches off every VDDA-to-VSS
  path; `en` of clkgen is pdb, so the phases stop in power-down.
- `ib1`, `ib2`: currents that the bias block sources from VDDA into the
  OTA's `ib` port, where an NMOS diode of the OTA takes them to VSS.
  Nominal 10 uA (ib1) and 5 uA (ib2) at tt.
- `vcmi`: the OTA input common mode, 2/5 of VDDA (0.43 to 0.53 V), from a
  divider in the bias block (it rises with the supply: docs/failures.md,
  design review RV1); it falls to VSS in power-down.
- `vcm`: the output common mode, 0.6 V, from the VCM pin.

## Integrator signs

Each integrator is non-inverting and delaying. Cs samples `vinp - vcmi` in
p1 (bottom plate to the input, top plate to vcmi) and is switched in p2 to
the reference (bottom) and the summing node (top). Ci of the positive side
sits between `sump` and `outp`, and `sump` drives the OTA's `inn`, so that

    y1[n+1] = y1[n] + (Cs1/Ci1) (u[n] - v[n] VR)

with u = INP - INN, y1 = outp - outn and v = +1 for bit = 1. int2 has a y1
capacitor whose bottom plates are shorted together in p2, and a DAC
capacitor whose bottom plates are shorted together in p1.
