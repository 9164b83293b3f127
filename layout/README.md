# Layout

Short gdstk scripts draw the drawn blocks; their devices come from the kit's
PCells (KLayout library SG13_dev: nmos, pmos, cmim; kit.py also makes rhigh,
which no drawn block uses), made one at a time through `kit.py` and copied
into the gdstk cells with all their layers.
No router and no generator library: every row, track and line is placed by
the block's own script.

| file | what |
|---|---|
| `kit.py` | the kit's layer numbers, the rules the scripts use, device cells from the PCells, via stacks, port labels, ties and guard rings |
| `ota1.py` | ota1 (`spice/ota1.spice`); `ota1.ports()` gives its port positions from the built GDS |
| `sc1.py`, `int1.py` | sc1 and the assembly of int1 |

## ota1

    python3 layout/ota1.py build/layout/ota1.gds

Each device's W, L and ng are read from `spice/ota1.spice`. The floor plan,
the tracks and the matching (common-centroid input pair, mirrored halves)
are described at the top of `ota1.py`. The cascode bias diode Xmpcb (1 um
wide: its active reaches two Metal2 tracks only) has its drain joined to its
gate bar on Metal1 in the device, so that only its source takes a track.
Ports, labelled on their metal at the cell's edges with the cell's lower
left corner at (0, 0): inp, inn, outp, outn on Metal4 at the left edge; ib
and pdb on Metal3 at the bottom; vdda, vcm, p1, p2 on Metal3 at the top; vss
on the Metal1 ring. `ota1.ports()` reads them back from the GDS
(`ota1.SIDES` lists the edges).

The script also checks its own wiring before it writes: Metal shapes of
different nets that touch or lie closer than the metal's space (wider lines
with the wide-line space) are printed, and the command then exits 1. That is
a quick check of the script, not the sign-off.

## Checks

The kit's DRC deck, LVS against the schematic (Magic and netgen) and the
extraction are run by signoff, and the blocks' rows are simulated on the
extracted netlists:

    signoff run signoff/ota1.toml

`python3 -m pytest tests/test_layout_ota1.py` tests the scripts' own
geometry code.
