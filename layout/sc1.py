"""sc1, the first integrator's capacitors and switches, drawn from spice/sc1.spice.

Every device's kind, W, L, fingers and count, and every capacitor unit, is read
from the netlist, so that a change there flows through; the floor plan is fixed:

- The cap_cmim units in a common-centroid array, a ring of dummy units around
  it. Ci1 fills whole columns, p n n p on the left and its image turned
  about the centre, n p p n, on the right; Cs1 fills the two centre columns
  as a checkerboard. Each group's centroid is the array's
  centre. Top plates (the schematic's first terminal, the virtual-ground side)
  are joined by TopMetal2 lines over the columns, bottom plates by Metal4
  lines under them; dummies tie their top plate to their bottom plate and
  the dummy ring's Metal5 to vss.
- Under the array, a channel of Metal3 tracks, one a net, that the array's
  lines and the switches' drains and sources drop on to; below it the switches
  in one row, the positive side's left of the centre and the negative side's
  the mirror image right of it, grouped by the node they serve (summing node,
  top plate, bottom plate), the PMOS devices of both sides in one n-well in
  the middle; below the row a channel of Metal3 tracks for the gates.
- A substrate-tie ring (vss) around the switches, an n-well tie ring (vdda)
  around the n-well.

Run: python3 layout/sc1.py [build/layout/sc1.gds] writes sc1 alone (no labels);
int1 (layout/int1.py) places it and labels the ports.
"""

import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TOPVIA2, TOPMETAL2 = kit.TOPVIA2, kit.TOPMETAL2
TV2_SIZE, TV2_ENC = 0.9, 0.5   # TV2.a; TV2.c and TV2.d: TopMetal1 and TopMetal2 enclosure
TV1_SIZE, TV1_ENC_TM1 = 0.42, 0.42  # TV1.a; TV1.d
TM2_W = 2.0                    # TM2.a

# The nets by side; the mirror of a net is its name on the other side.
MIRROR = {"tp": "tn", "bp": "bn", "sump": "sumn", "outp": "outn", "vinp": "vinn",
          "dp": "dn", "dpb": "dnb"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})
SIDE_P = {"tp", "bp", "sump", "vinp"}
SIDE_N = {"tn", "bn", "sumn", "vinn"}
# the node a switch serves, outermost group first (farthest from the centre of the row)
SERVES = ["sump", "tp", "bp"]
# analog tracks, nearest the array first, each side's nets in mirror order about the summing
# nodes (so that each of a pair has the same kind of neighbour); nets not listed follow in name order
ANALOG_ORDER = ["bp", "tp", "outp", "sump", "sumn", "outn", "tn", "bn", "vcmi", "vrefp", "vrefn", "vinp", "vinn"]
GATE_ORDER = ["p1", "p2", "p1d", "p1db", "dp", "dpb", "dn", "dnb", "rst", "rstb"]

PITCH = 14.7        # unit pitch: Metal5 plates 0.6 past the MIM, 0.64 apart (M5.f 0.6)
TIE_OUT = 3.7       # how far a dummy's top-plate tie reaches past its MIM
TRACK_W = 0.38      # Metal3 track (under 0.39: not a wide line)
TRACK_PITCH = 0.64
LINE_W = 0.2        # Metal2 risers
PAD = 0.29          # metal pad around one via (0.05 on every side)


# ---------------------------------------------------------------- netlist
class Mos:
    def __init__(self, name, d, g, s, b, model, w, l, ng):
        self.name, self.d, self.g, self.s, self.b = name, d, g, s, b
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        self.w, self.l, self.ng = w, l, ng


def _um(text):
    """'4u' -> 4.0, '0.18u' -> 0.18 (um)."""
    m = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not m:
        raise ValueError(f"a size in um was expected, not {text!r}")
    return float(m.group(1))


def read_netlist(path, name="sc1"):
    """The ports, MOS devices and cap_cmim units of subcircuit name in a SPICE file."""
    with open(path) as f:
        lines = []
        for raw in f:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    ports, mos, caps, inside = None, [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            inside = False
        elif inside:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes and nodes[-1] in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nodes) == 5:
                d, g, s, b, model = nodes
                if "m" in params:
                    raise ValueError(f"{words[0]}: m= is not drawn; repeat the instance")
                mos.append(Mos(words[0], d, g, s, b, model, _um(params["w"]), _um(params["l"]), int(params.get("ng", "1"))))
            elif nodes and nodes[-1] == "cap_cmim" and len(nodes) == 3:
                caps.append((words[0], nodes[0], nodes[1], _um(params["w"]), _um(params["l"])))
            else:
                raise ValueError(f"{path}: a line of {name} that this script does not draw: {line!r}")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, mos, caps


# ---------------------------------------------------------------- small helpers
def cut(cell, layer, x, y, size=kit.VIA_SIZE):
    return kit.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via12(cell, x, y, lower, upper):
    """One via between Metal<lower> and Metal<upper> (adjacent levels) with a pad on each."""
    kit.rect(cell, kit.METALS[lower], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    kit.rect(cell, kit.METALS[upper], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    cut(cell, kit.VIAS[lower], x, y)


def tm_stack(cell, x, y, down_to):
    """TopMetal2 down to Metal<down_to> at (x, y): TopVia2, TopMetal1, TopVia1, Metal5 and the vias below."""
    h, t = TV2_SIZE / 2 + TV2_ENC, TM2_W / 2
    kit.rect(cell, TOPMETAL2, x - t, y - t, x + t, y + t)
    kit.rect(cell, kit.TOPMETAL1, x - h, y - h, x + h, y + h)
    cut(cell, TOPVIA2, x, y, TV2_SIZE)
    cut(cell, kit.TOPVIA1, x, y, TV1_SIZE)
    m5 = TV1_SIZE / 2 + 0.1
    kit.rect(cell, kit.METAL5, x - m5, y - m5, x + m5, y + m5)
    if down_to < 5:
        kit.via(cell, x, y, down_to, 5)


# ---------------------------------------------------------------- the capacitor array
def plan_array(caps):
    """The array's plan: {(column, row): (plus, minus)} over the active units, and (columns, rows).

    Columns and rows count the active units only; the dummy ring is added around them."""
    groups = {}
    for name, plus, minus, w, l in caps:
        groups.setdefault((plus, minus), []).append((w, l))
    sizes = {size for units in groups.values() for size in units}
    if len(sizes) != 1:
        raise ValueError(f"the array needs one unit size, not {sorted(sizes)}")
    ports_plus = {"sump", "sumn"}
    ci = {pm: len(u) for pm, u in groups.items() if pm[0] in ports_plus}
    cs = {pm: len(u) for pm, u in groups.items() if pm[0] not in ports_plus}
    if len(ci) != 2 or len(cs) != 2:
        raise ValueError(f"expected Ci and Cs groups on each side, found {sorted(groups)}")
    (cip, cin), (csp, csn) = [sorted(g, key=lambda pm: pm[0] not in SIDE_P and pm[0] != "sump") for g in (ci, cs)]
    rows = cs[csp]
    if cs[csn] != rows or ci[cip] != ci[cin] or ci[cip] % rows or (ci[cip] // rows) % 4:
        raise ValueError(f"Cs {cs} and Ci {ci} do not fill the plan (Cs in two columns of {rows} rows, "
                         "Ci in a multiple of four columns a side)")
    k = ci[cip] // rows          # Ci columns of each side
    columns = 2 * k + 2
    plan = {}
    for col in range(columns):
        for row in range(rows):
            if col == k or col == k + 1:     # Cs checkerboard in the two centre columns
                plan[col, row] = csp if (row + col - k) % 2 == 0 else csn
            else:
                # Ci: p n n p ... on the left, its image turned about the centre on the right
                # (n p p n): each group's centroid at the centre, and the same sum of squared
                # distances from it; the outer columns, beside the dummies, one of each side
                left = col < k
                outer = col if left else columns - 1 - col
                first = outer % 4 in (0, 3)
                plan[col, row] = cip if first == left else cin
    return plan, columns, rows, sizes.pop()


def draw_array(cell, caps):
    """Draws the array with its dummy ring; unit (0, 0) of the ring has its MIM corner at (0, 0).

    Returns the lines that leave the array downwards, {net: [(x, 'top' or 'bottom', width)]}
    (TopMetal2 for top plates, Metal4 for bottom plates), the x span of the array's Metal5
    frame, the array's centre x and the unit's device cell."""
    plan, columns, rows, (w, l) = plan_array(caps)
    unit = kit.device("cmim", w=f"{w:g}u", l=f"{l:g}u")
    mim = unit.mim[2] - unit.mim[0]
    nc, nr = columns + 2, rows + 2
    centre = ((nc - 1) * PITCH + mim) / 2

    def mirror(x, col):
        """A line's offset in the unit, mirrored for the columns right of the centre."""
        return x if col < columns / 2 else mim - x

    # offsets in a unit (left half): top-plate lines, the dummy tie, bottom-plate lines (centre, width)
    ci_top, cs_top = [(3.0, 2.4)], [(2.0, 2.0), (6.0, 2.0)]
    tie_x = 10.4
    ci_bot, cs_bot = [(7.0, 2.0)], [(4.0, 1.6), (8.0, 1.6)]
    for c in range(nc):
        for r in range(nr):
            cell.add(gdstk.Reference(unit.cell, (c * PITCH, r * PITCH)))
    leaving = {}
    for col in range(columns):
        x0 = (col + 1) * PITCH
        nets = sorted({plan[col, r] for r in range(rows)}, key=lambda pm: pm[0] not in SIDE_P and pm[0] != "sump")
        tops = cs_top if len(nets) == 2 else ci_top
        bots = cs_bot if len(nets) == 2 else ci_bot
        for (plus, minus), (tx, tw), (bx, bw) in zip(nets, tops, bots):
            tx, bx = x0 + mirror(tx, col), x0 + mirror(bx, col)
            mine = [r for r in range(rows) if plan[col, r] == (plus, minus)]
            ytop = (max(mine) + 1) * PITCH
            # top plate: TopMetal2 line, TopVia2 on each of its units
            kit.rect(cell, TOPMETAL2, tx - tw / 2, 0.0, tx + tw / 2, ytop + mim - 0.13)
            # bottom plate: Metal4 line, Via4 on each of its units
            kit.rect(cell, kit.METAL4, bx - bw / 2, 0.0, bx + bw / 2, ytop + mim - 0.3)
            for r in mine:
                y0 = (r + 1) * PITCH
                for k in range(4):
                    cut(cell, TOPVIA2, tx, y0 + 1.5 + 3.1 * k + TV2_SIZE / 2, TV2_SIZE)
                nx = int((bw - 2 * kit.VIA_ENC - kit.VIA_SIZE) / (kit.VIA_SIZE + kit.VIA_SPACE)) + 1
                for i in range(nx):
                    vx = bx - (nx - 1) * (kit.VIA_SIZE + kit.VIA_SPACE) / 2 + i * (kit.VIA_SIZE + kit.VIA_SPACE)
                    for k in range(8):
                        cut(cell, kit.VIA4, vx, y0 + 0.8 + 1.6 * k)
            leaving.setdefault(plus, []).append((tx, "top", tw))
            leaving.setdefault(minus, []).append((bx, "bottom", bw))
    # dummy ring: Metal5 frame over the ring's plates and ties, each dummy's top plate tied to it
    xa, xb = -TIE_OUT, (nc - 1) * PITCH + mim + TIE_OUT
    ya, yb = -TIE_OUT, (nr - 1) * PITCH + mim + TIE_OUT
    inner = mim + 0.6
    kit.rect(cell, kit.METAL5, xa, ya, xb, inner)
    kit.rect(cell, kit.METAL5, xa, (nr - 1) * PITCH - 0.6, xb, yb)
    kit.rect(cell, kit.METAL5, xa, ya, inner, yb)
    kit.rect(cell, kit.METAL5, (nc - 1) * PITCH - 0.6, ya, xb, yb)
    for c in range(nc):
        for r in range(nr):
            if 0 < c < nc - 1 and 0 < r < nr - 1:
                continue
            ux, uy = c * PITCH, r * PITCH
            if c == 0:
                _tie(cell, ux, uy + mim / 2, "left", mim)
            elif c == nc - 1:
                _tie(cell, ux + mim, uy + mim / 2, "right", mim)
            else:
                tx = ux + mirror(tie_x, c - 1)
                _tie(cell, tx, uy if r == 0 else uy + mim, "down" if r == 0 else "up", mim)
    return leaving, (xa, xb), centre, unit


def _tie(cell, x, y, way, mim):
    """A dummy's top plate tied to its Metal5: a TopMetal2 stub from a TopVia2 on the plate out past
    the MIM edge at (x, y) to a TopVia2, TopMetal1 and TopVia1 stack on the Metal5 frame."""
    h = TM2_W / 2
    near = 0.13 + kit.TM1_SPACE + TV2_SIZE / 2 + TV2_ENC      # the stack's centre past the MIM edge (TM1.b to the plate)
    inside = 0.13 + TV2_ENC + TV2_SIZE / 2 + 0.45
    sign = {"down": -1, "left": -1, "up": 1, "right": 1}[way]
    a, b = sign * near, -sign * inside    # the stack and the via on the plate, along the stub
    if way in ("down", "up"):
        tm_stack(cell, x, y + a, 5)
        cut(cell, TOPVIA2, x, y + b, TV2_SIZE)
        kit.rect(cell, TOPMETAL2, x - h, min(y + a, y + b) - h, x + h, max(y + a, y + b) + h)
    else:
        tm_stack(cell, x + a, y, 5)
        cut(cell, TOPVIA2, x + b, y, TV2_SIZE)
        kit.rect(cell, TOPMETAL2, min(x + a, x + b) - h, y - h, max(x + a, x + b) + h, y + h)


# ---------------------------------------------------------------- the switches
def side(m):
    nets = {m.d, m.s}
    if nets & SIDE_P and not nets & SIDE_N:
        return "p"
    if nets & SIDE_N and not nets & SIDE_P:
        return "n"
    return "c"


def signature(m):
    """A device as the p side names it: equal for a device and its mirror on the other side."""
    to_p = (lambda n: MIRROR.get(n, n)) if side(m) == "n" else (lambda n: n)
    served = min((SERVES.index(to_p(n)) for n in (m.d, m.s) if to_p(n) in SERVES), default=len(SERVES))
    return (served, m.kind, to_p(m.g), tuple(sorted((to_p(m.d), to_p(m.s)))), m.w, m.l, m.ng)


def plate_net(m):
    """The terminal drawn on the inner (fewer) stripes: the node with the least junction wanted."""
    for net in ("sump", "sumn", "tp", "tn", "bp", "bn", "outp", "outn"):
        if net in (m.d, m.s):
            return net
    return m.d


def place_row(mos, centre):
    """The left edge of each device in the row, {name: (x, outward)} (outward -1 left, +1 right),
    and the x span of the PMOS (the n-well's inside)."""
    gap, group_gap = 1.2, 2.0
    width = {m.name: kit.mos(m.kind, m.w, m.l, m.ng).bbox[2] - kit.mos(m.kind, m.w, m.l, m.ng).bbox[0] for m in mos}
    left = {k: sorted((m for m in mos if side(m) == "p" and m.kind == k), key=signature) for k in ("nmos", "pmos")}
    right = {k: sorted((m for m in mos if side(m) == "n" and m.kind == k), key=signature) for k in ("nmos", "pmos")}
    for k in left:
        if [signature(m) for m in left[k]] != [signature(m) for m in right[k]]:
            raise ValueError(f"the {k} switches of the two sides are not mirror images: "
                             f"{[m.name for m in left[k]]} against {[m.name for m in right[k]]}")
    spots = {}
    # the centre's PMOS (the output reset gate's) across the middle
    middle = [m for m in mos if side(m) == "c" and m.kind == "pmos"]
    total = sum(width[m.name] for m in middle) + gap * (len(middle) - 1)
    x = centre - total / 2
    for m in middle:
        spots[m.name] = (x, 1)
        x += width[m.name] + gap
    # the left end of what is placed so far (with nothing in the middle, half a gap right of the
    # centre, so that the first pair stands a gap apart)
    edge = centre - total / 2 if middle else centre + gap / 2

    def outwards(pairs, edge, grouped):
        last = None
        for ml, mr in pairs:
            if grouped and last is not None and signature(ml)[0] != last:
                edge -= group_gap - gap
            last = signature(ml)[0]
            x = edge - gap - width[ml.name]
            spots[ml.name] = (x, -1)
            spots[mr.name] = (2 * centre - x - width[mr.name], 1)
            edge = x
        return edge

    # each side's PMOS, then its NMOS, from the centre outwards (sorted outermost first)
    edge = outwards(zip(reversed(left["pmos"]), reversed(right["pmos"])), edge, False)
    well = (edge, 2 * centre - edge)
    edge -= 0.9 + 2 * kit.TIE_WIDTH + kit.NWELL_ENC_P + 1.0 - gap   # n-well tie ring, NWell to N+ space
    edge = outwards(zip(reversed(left["nmos"]), reversed(right["nmos"])), edge, True)
    for m in (m for m in mos if side(m) == "c" and m.kind == "nmos"):   # the centre's NMOS, left end
        edge -= group_gap + width[m.name]
        spots[m.name] = (edge, -1)
    return spots, well


def draw_switches(cell, mos, centre, y_top, span):
    """The row of switches under the analog channel whose lowest track is at y_top, with its rings
    across span (x0, x1).

    Returns the risers up to the analog tracks {net: [(x, y)]}, the gate risers down {net: [(x, y)]},
    the substrate ring's box and the n-well ring's top side (None without PMOS)."""
    for m in mos:
        if m.b != {"nmos": "vss", "pmos": "vdda"}[m.kind]:
            raise ValueError(f"{m.name}: bulk {m.b}; the row ties NMOS to vss and PMOS to vdda")
        if "vdda" in (m.d, m.g, m.s):
            raise ValueError(f"{m.name}: a terminal on vdda; the row has no track to the n-well ring")
        if m.ng > 1 and m.w / m.ng < 0.9:
            raise ValueError(f"{m.name}: fingers of {m.w / m.ng:g} um leave no room for two Metal2 straps")
    tall = max(m.w / m.ng for m in mos)
    ring_top = y_top - 1.0
    nwell_top = ring_top - kit.TIE_WIDTH - 0.8
    y_act = nwell_top - kit.TIE_WIDTH - 0.9 - tall
    y_bar = y_act - kit.GATE_GAP - kit.GATE_BAR
    spots, well = place_row(mos, centre)
    up, down = {}, {}
    for m in mos:
        dev = kit.mos(m.kind, m.w, m.l, m.ng)
        x, out = spots[m.name]
        p = kit.Placed(cell, dev, x - dev.bbox[0], y_act)
        stripes = p.sd if out < 0 else list(reversed(p.sd))
        a = p.active
        inner = plate_net(m)
        outer = m.s if inner == m.d else m.d
        for parity, net, y in ((1, inner, a[3] - 0.3), (0, outer, a[1] + 0.3)):
            chosen = stripes[parity::2]
            cx = kit.snap((chosen[0][0] + chosen[0][1]) / 2)
            if len(chosen) > 1:
                kit.sd_strap(cell, p, parity, y, stripes=chosen)
            else:
                kit.rect(cell, kit.METAL1, cx - 0.105, y - PAD / 2, cx + 0.105, y + PAD / 2)
                cut(cell, kit.VIA1, cx, y)
                kit.rect(cell, kit.METAL2, cx - PAD / 2, y - PAD / 2, cx + PAD / 2, y + PAD / 2)
            up.setdefault(net, []).append((cx, y))
        bar = kit.gate_bar(cell, p, side="bottom")
        gx, gy = kit.snap((bar[0] + bar[2]) / 2), kit.snap((bar[1] + bar[3]) / 2)
        kit.rect(cell, kit.METAL1, gx - 0.2, bar[1], gx + 0.2, bar[3])   # Via1's pad, and M1.d on a short bar
        cut(cell, kit.VIA1, gx, gy)
        kit.rect(cell, kit.METAL2, gx - PAD / 2, gy - PAD / 2, gx + PAD / 2, gy + PAD / 2)
        down.setdefault(m.g, []).append((gx, gy))
    # the n-well and its tie ring around the PMOS; the substrate ring around the row
    bottom, nring = y_bar - 0.8, None
    if any(m.kind == "pmos" for m in mos):
        n0, n1 = well[0] - 0.9 - kit.TIE_WIDTH, well[1] + 0.9 + kit.TIE_WIDTH
        nb = y_bar - 0.8 - kit.TIE_WIDTH
        nring = kit.ring(cell, n0, nb, n1, nwell_top, "n")[1]
        e = kit.NWELL_ENC_P
        kit.rect(cell, kit.NWELL, n0 - e, nb - e, n1 + e, nwell_top + e)
        bottom = nb - e - 0.5
    ring = (span[0], bottom - kit.TIE_WIDTH, span[1], ring_top)
    kit.ring(cell, *ring, "p")
    return up, down, ring, nring


# ---------------------------------------------------------------- tracks
def tracks(cell, nets, y_first, step, reach):
    """One Metal3 track a net, the first at y_first and the next step further; each spans the risers
    that land on it and the x it must reach (reach[net]: extra x values). Returns {net: (y, x0, x1)}."""
    out = {}
    for i, (net, xs) in enumerate(nets):
        y = y_first + i * step
        xs = list(xs) + list(reach.get(net, []))
        x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
        if x1 - x0 < 0.6:    # a track with one via: long enough for M3's least area
            x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
        kit.rect(cell, kit.METAL3, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        out[net] = (y, x0, x1)
    return out


def ordered(nets, order):
    return sorted(nets, key=lambda n: (order.index(n) if n in order else len(order), n))


def draw(netlist=os.path.join(ROOT, "spice", "sc1.spice"), reach=None, row_centre=None, ring_right=None):
    """The sc1 cell. reach: {net: [x]} that a track must run on to (the parent's wiring);
    row_centre: the x of the switch row's mirror line (default: the array's centre); ring_right:
    the substrate ring's right end (default: the array's).

    Returns (cell, info): info['tracks'] {net: (y, x0, x1)} on Metal3, info['ring'] the substrate
    ring's box (Metal1, vss), info['nring'] the n-well ring's Metal1 top side (vdda)."""
    reach = {net: list(xs) for net, xs in (reach or {}).items()}
    ports, mos, caps = read_netlist(netlist)
    cell = gdstk.Cell("sc1")
    leaving, span, centre, unit = draw_array(cell, caps)
    nets = set(leaving) | {n for m in mos for n in (m.d, m.s)}
    names = ordered(nets, ANALOG_ORDER)
    y_first = -TIE_OUT - 2.6
    y_last = y_first - (len(names) - 1) * TRACK_PITCH
    row_centre = centre if row_centre is None else row_centre
    ring_right = span[1] - 0.5 if ring_right is None else ring_right
    up, down, ring, nring = draw_switches(cell, mos, row_centre, y_last, (span[0] + 0.5, ring_right))
    xs = {n: [x for x, _ in up.get(n, [])] + [line[0] for line in leaving.get(n, [])] for n in names}
    x_vss = span[0] + 1.0     # where a vss track (a switch terminal on vss) drops to the ring
    reach.setdefault("vss", []).append(x_vss)
    analog = tracks(cell, [(n, xs[n]) for n in names], y_first, -TRACK_PITCH, reach)
    for net, lines in leaving.items():
        y = analog[net][0]
        for x, which, w in lines:
            if which == "top":
                tm_stack(cell, x, y, 3)
                kit.rect(cell, TOPMETAL2, x - w / 2, y, x + w / 2, 0.5)
            else:
                kit.via(cell, x, y, 3, 4)
                kit.rect(cell, kit.METAL4, x - w / 2, y, x + w / 2, 0.5)
    for net, points in up.items():
        y = analog[net][0]
        for x, y0 in points:
            kit.rect(cell, kit.METAL2, x - LINE_W / 2, y0, x + LINE_W / 2, y)
            via12(cell, x, y, 2, 3)
    # gate channel under the row
    gates = ordered(down, GATE_ORDER)
    gate = tracks(cell, [(n, [x for x, _ in down[n]]) for n in gates], ring[1] - 1.0, -TRACK_PITCH, reach)
    for net, points in down.items():
        y = gate[net][0]
        for x, y0 in points:
            kit.rect(cell, kit.METAL2, x - LINE_W / 2, y, x + LINE_W / 2, y0)
            via12(cell, x, y, 2, 3)
    # a track of vss: Metal2 to the substrate ring's near side at its left end
    for net, (y, _, _) in {**analog, **gate}.items():
        if net == "vss":
            side = ring[3] - kit.TIE_WIDTH / 2 if y > ring[3] else ring[1] + kit.TIE_WIDTH / 2
            kit.rect(cell, kit.METAL2, x_vss - LINE_W / 2, min(y, side), x_vss + LINE_W / 2, max(y, side))
            via12(cell, x_vss, y, 2, 3)
            via12(cell, x_vss, side, 1, 2)
    # the dummy ring's Metal5 down to the substrate ring: a stack at the lower left of the frame
    sx, sy = span[0] + 1.2, -TIE_OUT + 0.6
    kit.via(cell, sx, sy, 1, 5)
    kit.rect(cell, kit.METAL1, sx - 0.3, ring[3] - kit.TIE_WIDTH, sx + 0.3, sy)
    info = {"tracks": {**analog, **gate}, "ring": ring, "nring": nring, "centre": centre, "span": span,
            "row": row_span(cell, ring)}
    return cell, info


def row_span(cell, ring):
    """The x span of the devices inside the substrate ring (their active)."""
    xs = [x for poly in cell.get_polygons(layer=kit.ACTIV[0], datatype=kit.ACTIV[1])
          for x, y in poly.points if ring[1] + kit.TIE_WIDTH < y < ring[3] - kit.TIE_WIDTH]
    return (min(xs), max(xs)) if xs else None


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout", "sc1.gds")
    cell, info = draw()
    lib = gdstk.Library("sc1", unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"sc1: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out}")


if __name__ == "__main__":
    main(sys.argv)
