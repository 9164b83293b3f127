"""ota1, drawn: the folded-cascode OTA of spice/ota1.spice as a GDS cell.

    python3 layout/ota1.py build/layout/ota1.gds

Every device's W, L and ng are read from spice/ota1.spice, so a resize flows
through. Floor plan, bottom to top:

  - NMOS row (gates on top): the boost amplifiers side by side, the cascodes
    and the sinks each as a matched pair split into two equal units each,
    A B B A (common centroid), then the ib diode, the footer and the two
    matched 5 uA sinks Mn5 (pcb) and Mn6 (pb) side by side, mirrored
    (sources in the middle);
  - the input pair in its own NWell, tied to tail by a ring: two rows of the
    pair's fingers split into equal units, ABBA over BAAB, a dummy at each
    row end (common centroid, cross-coupled), symmetric about x = 0;
  - PMOS row in the vdda NWell (gates below): the boost loads side by side,
    the top sources and the cascodes A B B A, the cascodes' bias diode Mpcb
    (pcb) beside them, the pb diode and the tail;
  - on the right, the CMFB: its capacitors stacked in a column (MIM between
    Metal5 and TopMetal1) and over them its switches, inverters and the
    power-down pull-ups in two rows.

A substrate-tie ring (vss) runs round the whole cell, with tie strips between
the wells. Wiring: Metal1 on the devices, Metal2 tracks along each row (over
the actives, or beyond them for the small switches), Metal3 vertical lines
between rows, Metal4 horizontal lines between the columns and to the ports;
Metal5 and TopMetal1 only in the capacitors. The lines that cross the input
pair are placed in mirrored pairs about its centre line, and the pair's
tracks are crossed between its two rows, so that inp and inn, and fn and fp,
see the same wiring. Ports are labelled on their metal at the cell's edges
(SIDES, and ports()).
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "ota1.spice"
GDS = ROOT / "build" / "layout" / "ota1.gds"
PORT_ORDER = ("vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "ib", "p1", "p2", "pdb")

PITCH = 0.44      # routing track pitch on Metal2 to Metal4 (0.2 um lines, 0.24 um apart)
LINE = 0.2        # routing line width on Metal2 to Metal4
GAP = 0.45        # active to active between devices in a row
UNITS = 4         # the input pair: each device drawn as this many equal units


# ---- the netlist ----
class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key):
        return kit._value(self.params[key])

    @property
    def ng(self):
        return int(self.params.get("ng", "1"))


def read_netlist(path=NETLIST):
    """The elements of subcircuit ota1: {name: Element}, in the file's order."""
    found, inside = {}, False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt ota1"):
            inside = True
            ports = line.split()[2:]
            if tuple(ports) != PORT_ORDER:
                raise ValueError(f"{path}: ota1's ports are {ports}, not {list(PORT_ORDER)}")
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if not plain[0].upper().startswith("X") or "m" in params:
            raise ValueError(f"{path}: line not understood: {raw}")
        found[plain[0]] = Element(plain[0], plain[1:-1], plain[-1], params)
    if not found:
        raise ValueError(f"{path}: no subcircuit ota1")
    return found


# ---- drawing with nets: every metal shape drawn here carries its net, for a check of shorts and spaces ----
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []  # (level, box, net)

    def metal(self, level, box, net):
        layer = kit.METALS[level]
        b = kit.rect(self.cell, layer, *box)
        self.shapes.append((level, b, net))
        return b

    def hline(self, level, x0, x1, y, net, width=LINE):
        return self.metal(level, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2), net)

    def vline(self, level, x, y0, y1, net, width=LINE):
        return self.metal(level, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)), net)

    def cut(self, level, x, y):
        """One via from Metal<level> to Metal<level + 1> centred on (x, y) (no metal)."""
        h = kit.VIA_SIZE / 2
        kit.rect(self.cell, kit.VIAS[level], x - h, y - h, x + h, y + h)

    def stack(self, x, y, lo, hi, net, top=True):
        """Vias from Metal<lo> to Metal<hi> at (x, y) with a square pad on each level between (on the
        top level only if top: else a line of that level passes the via by 0.1 um or more)."""
        for level in range(lo, hi + 1 if top else hi):
            half = kit.via_pad(level) / 2
            self.metal(level, (x - half, y - half, x + half, y + half), net)
            if level < hi:
                self.cut(level, x, y)

    def check(self):
        """Shapes of different nets on one metal that touch or lie closer than the metal's space."""
        faults = []
        by_level = {}
        for level, box, net in self.shapes:
            by_level.setdefault(level, []).append((box, net))
        for level, items in by_level.items():
            items.sort(key=lambda item: item[0][0])
            space = kit.SPACE.get(level, kit.TM1_SPACE)
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] - a[2] >= space + 0.5:
                        break
                    if net_a == net_b:
                        continue
                    dx = max(0.0, b[0] - a[2], a[0] - b[2])
                    dy = max(0.0, b[1] - a[3], a[1] - b[3])
                    wide = max(min(a[2] - a[0], a[3] - a[1]), min(b[2] - b[0], b[3] - b[1])) > kit.WIDE.get(level, 99)
                    need = kit.WIDE_SPACE[level] if wide else space
                    if math.hypot(dx, dy) < need - 1e-6:
                        faults.append(f"Metal{level}: {net_a} {a} and {net_b} {b} are {math.hypot(dx, dy):.3f} um apart")
        return faults


# ---- rows of devices ----
class Entry:
    """A device in a row: its cell, the net of each source/drain stripe left to right, its gate net.
    tied: a dummy (every stripe and the gate on one net, no track); diode: the stripes of the gate's
    net join the gate bar on Metal1 and take no track."""

    def __init__(self, name, dev, stripes, gate, small=False):
        self.name, self.dev, self.stripes, self.gate, self.small = name, dev, stripes, gate, small
        self.placed = None
        self.tied = False
        self.diode = False


def mos_entry(element, flip=False, name=None, w=None, ng=None):
    """A row entry for a MOS element of the netlist (optionally one unit of it: w and ng given)."""
    kind = "nmos" if "nmos" in element.model else "pmos"
    ng = ng or element.ng
    w = w if w is not None else element.um("w")
    dev = kit.mos(kind, w, element.um("l"), ng)
    d, g, s, _ = element.nodes
    first, second = (d, s) if flip and ng % 2 else (s, d)  # an even ng has sources at both ends
    stripes = [first if i % 2 == 0 else second for i in range(ng + 1)]
    return Entry(name or element.name, dev, stripes, g)


def dummy_entry(kind, w, l, ng, net, name):
    """A dummy device with gate, source and drain on one net (LVS drops it as shorted)."""
    dev = kit.mos(kind, w, l, ng)
    entry = Entry(name, dev, [net] * (ng + 1), net)
    entry.tied = True  # the gate bar joins the outer stripe on Metal1: no gate track
    return entry


def matched(a, b):
    """A matched pair side by side: each element split into two equal units, A B B A (common
    centroid; the right pair mirrored), or A B where the elements have one finger."""
    if a.ng != b.ng or a.um("w") != b.um("w") or a.um("l") != b.um("l") or a.model != b.model:
        raise ValueError(f"{a.name} and {b.name} are drawn as a matched pair but differ")
    if a.ng % 2:
        return [mos_entry(a), mos_entry(b, flip=True)]
    ng, w = a.ng // 2, a.um("w") / 2
    return [mos_entry(a, name=f"{a.name}.1", w=w, ng=ng), mos_entry(b, name=f"{b.name}.1", w=w, ng=ng),
            mos_entry(b, flip=True, name=f"{b.name}.2", w=w, ng=ng), mos_entry(a, flip=True, name=f"{a.name}.2", w=w, ng=ng)]


class Row:
    """Devices side by side, actives aligned at y: orient 'up' has actives above y and gates on top,
    'down' actives below y and gates underneath. Source/drain tracks run over the actives from y
    inwards ('inside'), or beyond y on the side away from the gates ('outside', for small devices
    whose stripes are carried there on Metal1). Gate tracks run beyond the gate bars."""

    def __init__(self, name, entries, y, orient="up", x=0.0, align="centre", gap=GAP, mode="inside", gaps=None,
                 sd_tracks=7, gate_tracks=4):
        self.name, self.entries, self.y, self.orient, self.mode = name, entries, y, orient, mode
        self.n_sd, self.n_gate = sd_tracks, gate_tracks
        self.prefer_sd, self.prefer_gate = {}, {}  # net: track, for symmetry between rows
        self.s = 1 if orient == "up" else -1
        widths = [e.dev.active[2] - e.dev.active[0] for e in entries]
        gaps = gaps or [gap] * (len(entries) - 1)
        total = sum(widths) + sum(gaps)
        left = x - total / 2 if align == "centre" else x
        self.x0, self.x1 = kit.snap(left), kit.snap(left + total)
        self.by_name = {}
        for i, (e, width) in enumerate(zip(entries, widths)):
            ax = kit.snap(left)
            ay = y - e.dev.active[1] if orient == "up" else y - e.dev.active[3]
            e.ax, e.ay = ax - e.dev.active[0], kit.snap(ay)
            left += width + (gaps[i] if i < len(gaps) else 0)
            self.by_name[e.name] = e

    def place(self, drawing):
        for e in self.entries:
            e.placed = kit.Placed(drawing.cell, e.dev, e.ax, e.ay)
            for (x0, x1), net in zip(e.placed.sd, e.stripes):
                a = e.placed.active
                drawing.shapes.append((1, (x0, a[1], x1, a[3]), net))
            bar = kit.gate_bar(drawing.cell, e.placed, "top" if self.orient == "up" else "bottom")
            drawing.shapes.append((1, bar, e.gate))
            e.bar = bar
            if e.diode:  # Metal1 from each stripe of the gate's net to the bar, along the bar where it lies beyond
                edge = self.far(e)
                for (x0, x1), net in zip(e.placed.sd, e.stripes):
                    if net != e.gate:
                        continue
                    lo, hi = (edge, bar[3]) if self.s > 0 else (bar[1], edge)
                    drawing.shapes.append((1, kit.rect(drawing.cell, kit.METAL1, x0, lo, x1, hi), e.gate))
                    if x0 < bar[0] or x1 > bar[2]:
                        box = (min(x0, bar[0]), bar[1], max(x1, bar[2]), bar[3])
                        drawing.shapes.append((1, kit.rect(drawing.cell, kit.METAL1, *box), e.gate))
            if e.tied:  # Metal1 from the first stripe's end to the bar, beside the first finger
                x0, x1 = e.placed.sd[0]
                edge = self.far(e)
                lo, hi = (edge, bar[3]) if self.s > 0 else (bar[1], edge)
                drawing.shapes.append((1, kit.rect(drawing.cell, kit.METAL1, x0, lo, x1, hi), e.gate))
                drawing.shapes.append((1, kit.rect(drawing.cell, kit.METAL1, x0, bar[1], bar[0] + 0.1, bar[3]), e.gate))

    def implant(self, drawing):
        """One pSD over a PMOS row's devices, so that their own pSD shapes leave no narrow gaps."""
        boxes = [e.placed.box(b) for e in self.entries for b in e.dev.shapes.get(kit.PSD, [])]
        if boxes:
            kit.rect(drawing.cell, kit.PSD, min(b[0] for b in boxes), min(b[1] for b in boxes),
                     max(b[2] for b in boxes), max(b[3] for b in boxes))

    def far(self, e):
        """The active's edge on the gate side."""
        a = e.placed.active
        return a[3] if self.orient == "up" else a[1]

    def sd_track_y(self, k):
        s = self.s
        if self.mode == "inside":
            return kit.snap(self.y + s * (0.3 + k * PITCH))
        return kit.snap(self.y - s * (0.5 + k * PITCH))

    def gate_track_y(self, k):
        s = self.s
        edge = max(e.bar[3] for e in self.entries) if s > 0 else min(e.bar[1] for e in self.entries)
        return kit.snap(edge + s * (0.45 + k * PITCH))

    def sd_kmax(self, e):
        """The last inside track whose via pad lies within the device's active."""
        if self.mode != "inside":
            return 99
        k = 0
        while self.s * (self.far(e) - self.sd_track_y(k + 1)) >= 0.15:
            k += 1
        if self.s * (self.far(e) - self.sd_track_y(0)) < 0.15:
            raise ValueError(f"{e.name}: active too short for a track")
        return k


def span(xs):
    """A track segment over the via x's: 0.15 um beyond the outer vias, and at least 0.8 um long
    (Metal2's least area at 0.2 um width)."""
    lo, hi = min(xs) - 0.15, max(xs) + 0.15
    if hi - lo < 0.8:
        mid = (lo + hi) / 2
        lo, hi = mid - 0.4, mid + 0.4
    return kit.snap(lo), kit.snap(hi)


def assign(items, name, prefer=None):
    """Left-edge track assignment: items are (net, lo, hi, kmax); returns {net: k}. Nets given a
    track in prefer take it first; then nets that reach fewer tracks go first."""
    prefer = prefer or {}
    taken, chosen = {}, {}
    for net, lo, hi, kmax in sorted(items, key=lambda item: (item[0] not in prefer, item[3], item[1])):
        for k in ([prefer[net]] if net in prefer else []) + list(range(kmax + 1)):
            if all(hi + 0.25 <= a or lo >= b + 0.25 for a, b in taken.get(k, [])):
                taken.setdefault(k, []).append((lo, hi))
                chosen[net] = k
                break
        else:
            raise ValueError(f"row {name}: no track left for {net}")
    return chosen


class Wiring:
    """The nets' vertical Metal3 lines and horizontal Metal4 lines, and the tracks of each row."""

    def __init__(self, drawing):
        self.d = drawing
        self.verticals = []    # (net, x, y0, y1)
        self.horizontals = []  # (net, x0, x1, y)

    def vertical(self, net, x, y0, y1):
        x = kit.snap(x)
        self.verticals.append((net, x, min(y0, y1), max(y0, y1)))
        return x

    def free(self, x, y0, y1, also=()):
        """Whether a vertical line at x over y0..y1 keeps a pitch from every line declared (and from
        the x's in also)."""
        return all(abs(x - x2) >= PITCH - 1e-6 for _, x2, a, b in self.verticals if a < y1 + 0.3 and b > y0 - 0.3) \
            and all(abs(x - x2) >= PITCH - 1e-6 for x2 in also)

    def placed(self, net, x, y0, y1):
        """A vertical line at x, or the nearest place to it (in 5 nm steps) that keeps a pitch from the
        lines declared before it."""
        for k in range(400):
            for cand in (x + k * kit.GRID, x - k * kit.GRID):
                if self.free(kit.snap(cand), y0, y1):
                    return self.vertical(net, cand, y0, y1)
        raise ValueError(f"no place for a {net} line near x = {x}")

    def mirrored(self, left, right, x, y0, y1):
        """A pair of lines at x (left) and -x (right), moved together to the nearest free places."""
        for k in range(400):
            for cand in (x + k * kit.GRID, x - k * kit.GRID):
                cand = kit.snap(cand)
                if self.free(cand, y0, y1, (-cand,)) and self.free(-cand, y0, y1):
                    return self.vertical(left, cand, y0, y1), self.vertical(right, -cand, y0, y1)
        raise ValueError(f"no place for the {left} and {right} lines near x = {x}")

    def horizontal(self, net, x0, x1, y):
        self.horizontals.append((net, min(x0, x1), max(x0, x1), kit.snap(y)))

    def crossing(self, net, lo, hi, row=None):
        """x of this net's verticals that span lo..hi (and lie over the row, if given)."""
        return [x for n, x, y0, y1 in self.verticals if n == net and y0 <= lo and y1 >= hi
                and (row is None or row.x0 - 2.0 <= x <= row.x1 + 2.0)]

    def route_row(self, row):
        d = self.d
        # source/drain vias
        want = {}
        for e in row.entries:
            kmax = row.sd_kmax(e)
            for (x0, x1), net in zip(e.placed.sd, e.stripes):
                if e.diode and net == e.gate:
                    continue
                want.setdefault(net, {"xs": [], "kmax": 99, "stripes": []})
                want[net]["xs"].append(kit.snap((x0 + x1) / 2))
                want[net]["kmax"] = min(want[net]["kmax"], kmax)
                want[net]["stripes"].append((e, x0, x1))
        region = [row.sd_track_y(0), row.sd_track_y(row.n_sd - 1)]
        lo, hi = min(region), max(region)
        for net, w in want.items():
            w["xs"] += self.crossing(net, lo, hi, row)
        sd = assign([(n, *span(w["xs"]), min(w["kmax"], row.n_sd - 1)) for n, w in want.items()],
                    row.name + " sd", row.prefer_sd)
        for net, w in want.items():
            y = row.sd_track_y(sd[net])
            d.hline(2, *span(w["xs"]), y, net)
            for e, x0, x1 in w["stripes"]:
                cx = kit.snap((x0 + x1) / 2)
                a = e.placed.active
                if row.mode == "inside":
                    d.metal(1, (cx - 0.105, y - 0.145, cx + 0.105, y + 0.145), net)
                else:  # carry the stripe out to the track on Metal1
                    edge = a[1] if row.s > 0 else a[3]
                    d.metal(1, (cx - 0.105, min(edge, y - 0.145 * row.s), cx + 0.105, max(edge, y - 0.145 * row.s)), net)
                    d.metal(1, (cx - 0.105, y - 0.145, cx + 0.105, y + 0.145), net)
                d.cut(1, cx, y)
            for x in self.crossing(net, lo, hi, row):
                d.cut(2, x, y)
        # gates
        gwant = {}
        for e in (e for e in row.entries if not e.tied):
            gwant.setdefault(e.gate, {"xs": [], "entries": []})
            cx = kit.snap((e.bar[0] + e.bar[2]) / 2)
            gwant[e.gate]["xs"].append(cx)
            gwant[e.gate]["entries"].append((e, cx))
        region = [row.gate_track_y(0), row.gate_track_y(row.n_gate - 1)]
        lo, hi = min(region), max(region)
        for net, w in gwant.items():
            w["xs"] += self.crossing(net, lo, hi, row)
        gt = assign([(n, *span(w["xs"]), row.n_gate - 1) for n, w in gwant.items()], row.name + " gate",
                    row.prefer_gate)
        for net, w in gwant.items():
            y = row.gate_track_y(gt[net])
            d.hline(2, *span(w["xs"]), y, net)
            for e, cx in w["entries"]:
                bar = e.bar
                if row.s > 0:
                    d.metal(1, (cx - 0.105, bar[1], cx + 0.105, y + 0.145), net)
                else:
                    d.metal(1, (cx - 0.105, y - 0.145, cx + 0.105, bar[3]), net)
                d.cut(1, cx, y)
            for x in self.crossing(net, lo, hi, row):
                d.cut(2, x, y)
        row.sd_tracks = {net: row.sd_track_y(k) for net, k in sd.items()}
        row.gate_tracks = {net: row.gate_track_y(k) for net, k in gt.items()}

    def finish(self):
        d = self.d
        for net, x, y0, y1 in self.verticals:
            d.vline(3, x, y0, y1, net)
        for net, x0, x1, y in self.horizontals:
            vias = [x for n, x, y0, y1 in self.verticals if n == net and x0 <= x <= x1 and y0 <= y <= y1]
            for x in vias:
                d.cut(3, x, y)
            d.hline(4, min([x0] + [x - 0.15 for x in vias]), max([x1] + [x + 0.15 for x in vias]), y, net)




# ---- the floor plan ----
def cx(e):
    """The centre x of a placed row entry's active."""
    a = e.placed.active
    return kit.snap((a[0] + a[2]) / 2)


def pair_rows(E, y_lower, y_upper):
    """The input pair, split into UNITS equal units per device, in two rows ABBA (upper) over BAAB
    (lower), a dummy at each row end. The right half's units are mirrored (flip)."""
    a, b = E["Xmp1"], E["Xmp2"]
    if a.ng % UNITS or b.ng != a.ng or b.um("w") != a.um("w") or b.um("l") != a.um("l"):
        raise ValueError(f"the pair's devices must match and split into {UNITS} units: ng = {a.ng}, {b.ng}")
    ng, w, l = a.ng // UNITS, a.um("w") / UNITS, a.um("l")
    finger = a.um("w") / a.ng
    tail = a.nodes[2]

    def unit(element, n, flip):
        return mos_entry(element, flip=flip, name=f"{element.name}.{n}", w=w, ng=ng)

    def dummy(name):
        return dummy_entry("pmos", 2 * finger, l, 2, tail, name)

    upper = Row("pair_upper", [dummy("Xdpu1"), unit(a, 1, False), unit(b, 1, False), unit(b, 2, True), unit(a, 2, True),
                               dummy("Xdpu2")], y_upper, "up")
    lower = Row("pair_lower", [dummy("Xdpl1"), unit(b, 3, False), unit(a, 3, False), unit(a, 4, True), unit(b, 4, True),
                               dummy("Xdpl2")], y_lower, "down")
    return lower, upper


def build(path=GDS, netlist=NETLIST):
    E = read_netlist(netlist)
    d = Drawing("ota1")
    w = Wiring(d)
    cell = d.cell

    # NMOS row: actives from y = 0 up, gates on top
    # the row's centre is moved right by half of Mn6 and its gap: the row left of Mn6 keeps its place
    # against the pair (pdb's Metal4 line stays right of fp's line, which fn's does not cross either)
    mn6 = mos_entry(E["Xmn6"])
    n_shift = kit.snap((mn6.dev.active[2] - mn6.dev.active[0] + GAP) / 2)
    n_row = Row("nmos", matched(E["Xmb1"], E["Xmb2"]) + matched(E["Xmnc1"], E["Xmnc2"]) + matched(E["Xmn1"], E["Xmn2"])
                + [mos_entry(E["Xmnd"]), mos_entry(E["Xmpd"]), mos_entry(E["Xmn5"], flip=True), mn6],
                0.0, "up", x=n_shift, sd_tracks=8, gate_tracks=4)
    n_row.place(d)
    N = n_row.by_name
    n_gate_top = n_row.gate_track_y(n_row.n_gate - 1) + 0.25

    # substrate tie strip between the NMOS row and the pair's well
    strip1 = (n_gate_top + 0.3, n_gate_top + 0.3 + kit.TIE_WIDTH)
    # the pair's NWell and its tail ring
    pwell_y0 = strip1[1] + 0.35
    pring_y0 = pwell_y0 + kit.NWELL_ENC_P
    finger = E["Xmp1"].um("w") / E["Xmp1"].ng
    bar_depth = 0.48
    y_lower = pring_y0 + kit.TIE_WIDTH + 0.35 + 0.145 + 1 * PITCH + 0.45 + bar_depth + finger
    y_upper = y_lower + 0.6
    lower, upper = pair_rows(E, y_lower, y_upper)
    lower.n_sd = upper.n_sd = 3
    lower.n_gate = upper.n_gate = 2
    # tracks crossed between the rows: each drain and each gate has the same neighbours in sum
    lower.prefer_sd, upper.prefer_sd = {"fn": 0, "tail": 1, "fp": 2}, {"fp": 0, "tail": 1, "fn": 2}
    lower.prefer_gate, upper.prefer_gate = {"inp": 0, "inn": 1}, {"inn": 0, "inp": 1}
    lower.place(d)
    upper.place(d)
    pring_y1 = upper.gate_track_y(1) + 0.145 + 0.35 + kit.TIE_WIDTH
    pwell_y1 = pring_y1 + kit.NWELL_ENC_P
    pring_x0 = min(lower.x0, upper.x0) - 1.9
    pring_x1 = max(lower.x1, upper.x1) + 1.9

    # substrate tie strip between the wells, then the vdda NWell with the PMOS row
    strip2 = (pwell_y1 + 0.35, pwell_y1 + 0.35 + kit.TIE_WIDTH)
    vwell_y0 = pwell_y1 + kit.NWELL_SPACE
    mpcb = mos_entry(E["Xmpcb"], flip=True)
    mpcb.diode = True  # drain to gate bar on Metal1: only its source takes a track
    p_entries = (matched(E["Xmbl1"], E["Xmbl2"]) + matched(E["Xmp3"], E["Xmp4"]) + matched(E["Xmpc1"], E["Xmpc2"])
                 + [mpcb, mos_entry(E["Xmpdi"]), mos_entry(E["Xmpt"])])
    tallest = max(e.dev.active[3] - e.dev.active[1] for e in p_entries)
    y_p = vwell_y0 + 0.3 + 0.145 + 1 * PITCH + 0.45 + bar_depth + tallest
    p_row = Row("pmos", p_entries, y_p, "down", sd_tracks=8, gate_tracks=2)
    p_row.place(d)
    P = p_row.by_name
    ntie = (y_p + 0.45, y_p + 0.45 + kit.TIE_WIDTH)
    vwell_y1 = ntie[1] + kit.NWELL_ENC_P


    # ---- the CMFB column, right of the main rows: switches on top, capacitors under them ----
    main_x0 = p_row.x0 - 0.4
    main_x1 = p_row.x1 + 0.4
    xc0 = main_x1 + 1.0
    cn_names = ["Xi1n", "Xs1n", "Xs3n", "Xs4n", "Xs2n", "Xs6n", "Xs8n", "Xs7n", "Xs5n", "Xi2n"]
    cp_names = ["Xi1p", "Xs1p", "Xs3p", "Xs4p", "Xs2p", "Xs6p", "Xs8p", "Xs7p", "Xs5p", "Xi2p", "Xu1", "Xu3", "Xu4"]
    y_cp = ntie[0] - 0.45 - 6 * PITCH - 0.5
    cp_row = Row("cmfb_p", [mos_entry(E[n]) for n in cp_names], y_cp, "down", x=xc0 + 0.2, align="left",
                 mode="outside", gate_tracks=4)
    cp_row.place(d)
    cn_entries = [mos_entry(E[n]) for n in cn_names]
    cn_tallest = max(e.dev.active[3] - e.dev.active[1] for e in cn_entries)
    y_cn = (cp_row.gate_track_y(cp_row.n_gate - 1) - 0.145 - 0.3 - 0.145 - 2 * PITCH - 0.45 - bar_depth
            - cn_tallest)  # the NMOS switches' three gate tracks 0.3 um under the PMOS switches' lowest
    cn_row = Row("cmfb_n", cn_entries, y_cn, "up", x=xc0 + 0.2, align="left", mode="outside", gate_tracks=3)
    cn_row.place(d)
    CP = cp_row.by_name
    cap_cells = {n: kit.device("cmim", w=E[n].params["w"], l=E[n].params["l"]) for n in ("Xcc2", "Xcc1", "Xcr2", "Xcr1")}
    cap_w = max(c.bbox[2] - c.bbox[0] for c in cap_cells.values())
    col_x1 = max(cp_row.x1, cn_row.x1, xc0 + 5.6 + cap_w)
    cwell_y0 = y_cp - 1.3
    kit.rect(cell, kit.NWELL, main_x1 - 0.1, cwell_y0, col_x1 + 0.31, vwell_y1)

    # ---- wells, ties and the ring ----
    kit.rect(cell, kit.NWELL, pring_x0 - kit.NWELL_ENC_P, pwell_y0, pring_x1 + kit.NWELL_ENC_P, pwell_y1)
    for box in kit.ring(cell, pring_x0, pring_y0, pring_x1, pring_y1, "n"):
        d.shapes.append((1, box, "tail"))
    kit.rect(cell, kit.NWELL, main_x0, vwell_y0, main_x1, vwell_y1)
    d.shapes.append((1, kit.tie(cell, main_x0 + 0.35, ntie[0], col_x1 - 0.05, ntie[1], "n"), "vdda"))
    ring_x0 = main_x0 - 0.35 - kit.TIE_WIDTH
    ring_x1 = col_x1 + 0.31 + 0.35 + kit.TIE_WIDTH
    ring_y0 = -0.45 - kit.TIE_WIDTH
    ring_y1 = vwell_y1 + 0.35 + kit.TIE_WIDTH
    for strip in (strip1, strip2):
        # the strip's contacts start a contact space from the ring's inner edge (Cnt.b to the ring's
        # own contacts, whatever the strip's length); active and Metal1 join the ring across the gap
        x_in = ring_x0 + kit.TIE_WIDTH
        x_c = x_in + kit.CONT_SPACE
        d.shapes.append((1, kit.tie(cell, x_c, strip[0], main_x1 + 0.35, strip[1], "p"), "vss"))
        kit.rect(cell, kit.ACTIV, x_in, strip[0], x_c, strip[1])
        kit.rect(cell, kit.PSD, x_in - kit.PSD_ENC, strip[0] - kit.PSD_ENC, x_c + kit.PSD_ENC, strip[1] + kit.PSD_ENC)
        d.metal(1, (x_in, strip[0], x_c, strip[1]), "vss")
    for box in kit.ring(cell, ring_x0, ring_y0, ring_x1, ring_y1, "p"):
        d.shapes.append((1, box, "vss"))

    # ---- vertical lines (Metal3) ----
    nsd = (n_row.sd_track_y(0) - 0.2, n_row.sd_track_y(n_row.n_sd - 1) + 0.2)
    ngt = (n_row.gate_track_y(0) - 0.2, n_row.gate_track_y(n_row.n_gate - 1) + 0.2)
    lgt = (lower.gate_track_y(lower.n_gate - 1) - 0.2, lower.gate_track_y(0) + 0.2)
    usd = (upper.sd_track_y(0) - 0.2, upper.sd_track_y(upper.n_sd - 1) + 0.2)
    ugt = (upper.gate_track_y(0) - 0.2, upper.gate_track_y(upper.n_gate - 1) + 0.2)
    pgt = (p_row.gate_track_y(p_row.n_gate - 1) - 0.2, p_row.gate_track_y(0) + 0.2)
    psd = (p_row.sd_track_y(p_row.n_sd - 1) - 0.2, p_row.sd_track_y(0) + 0.2)
    cnsd = (cn_row.sd_track_y(cn_row.n_sd - 1) - 0.2, cn_row.sd_track_y(0) + 0.2)
    cngt = (cn_row.gate_track_y(0) - 0.2, cn_row.gate_track_y(cn_row.n_gate - 1) + 0.2)
    cpgt = (cp_row.gate_track_y(cp_row.n_gate - 1) - 0.2, cp_row.gate_track_y(0) + 0.2)
    cpsd = (cp_row.sd_track_y(0) - 0.2, cp_row.sd_track_y(cp_row.n_sd - 1) + 0.2)
    y_pb = kit.snap(cnsd[1] + 0.4)  # Metal4 from the main rows to the switches, above the jogs
    y_cmc = kit.snap(y_pb + PITCH)
    bottom, top = ring_y0, ring_y1
    # the inputs side by side left of the pair, each between the other and a tail line (first: fixed)
    x_inp = w.vertical("inp", upper.x0 - 0.5, lgt[0], ugt[1])
    x_inn = w.vertical("inn", upper.x0 - 0.5 - PITCH, lgt[0], ugt[1])
    w.vertical("tail", x_inp + PITCH, lgt[0], ugt[1])
    w.vertical("tail", x_inn - PITCH, lgt[0], ugt[1])
    w.vertical("tail", 0.0, pring_y0, psd[1])
    d.stack(0.0, pring_y0 + kit.TIE_WIDTH / 2, 1, 3, "tail", top=False)
    d.stack(0.0, pring_y1 - kit.TIE_WIDTH / 2, 1, 3, "tail", top=False)
    # the lines that cross the pair: the drains' and the outputs' in mirrored pairs, the boost
    # nodes' side by side over the boost devices; then the rest, each at the nearest free place
    n_span = (N["Xmnc1.1"].placed.active[0] + N["Xmn1.2"].placed.active[2]) / 2
    x_fn, x_fp = w.mirrored("fn", "fp", -abs(n_span) - 7.0, nsd[0], usd[1])
    x_outn, x_outp = w.mirrored("outn", "outp", cx(N["Xmnc1.2"]) - 2.0, nsd[0], psd[1])
    x_gbn = w.placed("gbn", cx(N["Xmb1"]) + 0.5, nsd[0], psd[1])
    w.placed("gbp", x_gbn + 3 * PITCH, nsd[0], psd[1])
    # pcb and pb: up from Mn5 and Mn6 over the NMOS row, then round the pair on its right to the
    # PMOS row; pcb joins the gate track of the cascodes and their bias diode Mpcb (whose drain
    # joins its gate bar in the device), pb the Metal4 line from the pb diode to the CMFB column
    y_pcb = kit.snap(ngt[1] + 0.25)
    y_pbn = kit.snap(y_pcb - PITCH)
    x_pcb = w.placed("pcb", cx(N["Xmn5"]), nsd[0], y_pcb + 0.3)
    x_pbn = w.placed("pb", cx(N["Xmn6"]), nsd[0], y_pbn + 0.3)
    x_pcb2 = w.placed("pcb", pring_x1 + kit.NWELL_ENC_P + 2.6, y_pcb - 0.3, pgt[1])
    w.horizontal("pcb", x_pcb, x_pcb2, y_pcb)
    x_pb2 = w.placed("pb", pring_x1 + kit.NWELL_ENC_P + 1.9, y_pbn - 0.3, y_pb + 0.3)
    x_ib = w.placed("ib", cx(N["Xmnd"]), bottom, ngt[1])
    x_pdb = w.placed("pdb", cx(N["Xmpd"]) - 0.45, bottom, ngt[1])
    x_vss = w.placed("vss", cx(N["Xmpd"]) + 0.45, ring_y0 + kit.TIE_WIDTH / 2 - 0.2, nsd[1])
    d.stack(x_vss, ring_y0 + kit.TIE_WIDTH / 2, 1, 3, "vss", top=False)
    x_vsw = w.placed("vsw", N["Xmn5"].placed.active[2] - 0.3, nsd[0], nsd[1])
    for x in (cx(P["Xmbl1"]) + 1.0, cx(P["Xmp4.1"]) + 1.0, cx(P["Xmpdi"]) + 1.0, cx(P["Xmpt"]) + 2.0):
        x = w.placed("vdda", x, psd[0], (ntie[0] + ntie[1]) / 2 + 0.2)
        d.stack(x, (ntie[0] + ntie[1]) / 2, 1, 3, "vdda", top=False)
    x_pb = w.placed("pb", cx(P["Xmpdi"]), pgt[0], psd[1])
    x_cmc = w.placed("cmc", cx(P["Xmp3.2"]), pgt[0], y_cmc + 0.3)
    x_vdda = w.placed("vdda", cx(P["Xmpt"]) - 2.0, (ntie[0] + ntie[1]) / 2 - 0.2, top)
    d.stack(x_vdda, (ntie[0] + ntie[1]) / 2, 1, 3, "vdda", top=False)

    # the CMFB column: a channel of lines on its left (to the capacitors and the main rows), then the
    # switch rows' own lines in the free places nearest their devices
    slot = [kit.snap(xc0 + 0.3 + k * PITCH) for k in range(int((col_x1 - xc0 - 0.4) / PITCH))]
    # the outputs either side of cmc; the plates of one capacitor not side by side
    channel = ["pdb", "outp", "cmc", "outn", "vsw", "an", "ap", "bn", "bp"]
    xs = dict(zip(channel, slot))
    caps_y0 = ring_y0 + 0.15
    caps = []  # (element, placed, y centre)
    y = caps_y0
    for name in ("Xcc2", "Xcc1", "Xcr2", "Xcr1"):
        c = cap_cells[name]
        cw = c.bbox[2] - c.bbox[0]
        x_left = xc0 + 5.6 + (cap_w - cw) / 2
        placed = kit.Placed(cell, c, x_left - c.bbox[0], y - c.bbox[1])
        caps.append((E[name], placed, c))
        y += c.bbox[3] - c.bbox[1] + 0.65
    # Metal4 lines across the NMOS row to the column, apart from each other
    y_vsw, y_outn, y_outp, y_pdb = 1.0, 3.4, 5.8, 8.2
    spans = {"vsw": (y_vsw - 0.3, cnsd[1]), "pdb": (y_pdb - 0.3, cpgt[1]), "outp": (y_outp - 0.3, cpsd[1]),
             "outn": (y_outn - 0.3, cpsd[1]),
             "cmc": (None, cpsd[1]), "an": (None, cpsd[1]), "bn": (None, cpsd[1]), "ap": (None, cpsd[1]),
             "bp": (None, cpsd[1])}
    stubs = []  # (net, y, x_end)
    # every Metal4 line that crosses the column's channel: the capacitors' stubs keep 0.5 um from them
    jog_ys = [kit.snap(cnsd[0] + 0.25 + k * PITCH) for k in range(7)]
    busy = [y_vsw, y_outn, y_outp, y_pdb, y_pb, y_cmc] + jog_ys

    def clear(want, lo, hi):
        for k in range(int((hi - lo) / kit.GRID)):
            for cand in (want - k * kit.GRID, want + k * kit.GRID):
                if lo <= cand <= hi and all(abs(cand - b) >= 0.5 for b in busy):
                    busy.append(kit.snap(cand))
                    return kit.snap(cand)
        raise ValueError(f"no place for a capacitor's Metal4 stub between y = {lo} and {hi}")

    for element, placed, c in caps:
        top_net, bottom_net = element.nodes[0], element.nodes[1]
        plate = placed.bbox
        t = placed.box(c.top)
        cy = clear((plate[1] + plate[3]) / 2, t[1] + 0.9, t[3] - 0.9)
        # top plate: a TopMetal1 tab to the left, TopVia1 onto a Metal5 pad left of the bottom plate
        lx = kit.snap(plate[0] - 0.6 - 0.5)
        d.metal(5, (lx - 0.5, cy - 0.5, lx + 0.5, cy + 0.5), top_net)
        tv = 0.21
        kit.rect(cell, kit.TOPVIA1, lx + 0.15 - tv, cy - tv, lx + 0.15 + tv, cy + tv)
        kit.rect(cell, kit.TOPMETAL1, lx + 0.15 - tv - 0.42, cy - 0.82, t[0] + 1.0, cy + 0.82)
        d.cut(4, lx - 0.25, cy)
        stubs.append((top_net, cy, lx - 0.25))
        # bottom plate: Via4 from a Metal4 stub under the plate's left edge
        yb = clear(cy - 2.0, plate[1] + 0.5, plate[3] - 0.5)
        d.cut(4, plate[0] + 0.8, yb)
        stubs.append((bottom_net, yb, plate[0] + 0.8))
        for net, yy in ((top_net, cy), (bottom_net, yb)):
            lo = spans[net][0]
            spans[net] = (yy - 0.3 if lo is None else min(lo, yy - 0.3), spans[net][1])
    def centre(net):
        found = [cx(e) for e in cn_row.entries + cp_row.entries if net in e.stripes or e.gate == net]
        return sum(found) / len(found)

    # the switch rows' own lines; those of the capacitors' nets meet the channel on short Metal4 jogs
    # across the NMOS switches' tracks (below the height where a channel line would join those tracks)
    own = {}
    free = [x for x in slot if x not in xs.values()]
    for net in ("p1", "p1b", "vcm", "ap", "outp", "bp", "cmc", "pb", "bn", "outn", "an", "p2b", "p2"):
        x = min(free, key=lambda s, want=centre(net): abs(s - want))
        free.remove(x)
        own[net] = x
    w.vertical("p1", own["p1"], cngt[0], top)
    w.vertical("p2", own["p2"], cngt[0], top)
    w.vertical("vcm", own["vcm"], cnsd[0], top)
    for net in ("p1b", "p2b", "ap", "outp", "bp", "cmc", "bn", "outn", "an"):
        w.vertical(net, own[net], cnsd[0], cpsd[1])
    w.vertical("pb", own["pb"], cnsd[0], cpsd[1])
    jogs = ["outp", "outn", "cmc", "an", "bn", "ap", "bp"]
    for net, y_jog in zip(jogs, jog_ys):
        spans[net] = (spans[net][0], y_jog + 0.3)
        w.horizontal(net, xs[net], own[net], y_jog)
    spans["vsw"] = (spans["vsw"][0], cnsd[1])
    spans["pdb"] = (spans["pdb"][0], cpgt[1])
    for net in channel:
        w.vertical(net, xs[net], *spans[net])
    for net, yy, x_end in stubs:
        w.horizontal(net, xs[net], x_end, yy)
        d.metal(4, (x_end - 0.15, yy - 0.1, x_end + 0.15, yy + 0.1), net)
    for e in (CP["Xi1p"], CP["Xu3"]):
        x = min(free, key=lambda s, want=cx(e): abs(s - want))
        free.remove(x)
        w.vertical("vdda", x, cpsd[0], (ntie[0] + ntie[1]) / 2 + 0.2)
        d.stack(x, (ntie[0] + ntie[1]) / 2, 1, 3, "vdda", top=False)

    # ---- rows: tracks, vias and gate stubs ----
    for row in (n_row, lower, upper, p_row, cn_row, cp_row):
        w.route_row(row)
    for row in (lower, upper, p_row, cp_row):
        row.implant(d)

    # ---- Metal4: the main rows to the column and the ports ----
    w.horizontal("outn", ring_x0, xs["outn"], y_outn)
    w.horizontal("outp", ring_x0, xs["outp"], y_outp)
    w.horizontal("vsw", x_vsw, xs["vsw"], y_vsw)
    w.horizontal("pdb", x_pdb, xs["pdb"], y_pdb)
    w.horizontal("pb", x_pbn, x_pb2, y_pbn)
    w.horizontal("pb", min(x_pb, x_pb2), own["pb"], y_pb)
    w.horizontal("cmc", x_cmc, own["cmc"], y_cmc)
    y_inp, y_inn = lgt[0] + 0.2, lgt[0] + 0.2 + PITCH
    w.horizontal("inp", ring_x0, x_inp, y_inp)
    w.horizontal("inn", ring_x0, x_inn, y_inn)

    w.finish()
    ports = {
        "vdda": (3, x_vdda, top - 0.1), "vss": (1, ring_x0 + kit.TIE_WIDTH / 2, (ring_y0 + ring_y1) / 2),
        "inp": (4, ring_x0 + 0.1, y_inp), "inn": (4, ring_x0 + 0.1, y_inn),
        "outp": (4, ring_x0 + 0.1, y_outp), "outn": (4, ring_x0 + 0.1, y_outn),
        "vcm": (3, own["vcm"], top - 0.1), "ib": (3, x_ib, bottom + 0.1),
        "p1": (3, own["p1"], top - 0.1), "p2": (3, own["p2"], top - 0.1), "pdb": (3, x_pdb, bottom + 0.1),
    }
    faults = d.check()
    drawn = {e.name.split(".")[0] for row in (n_row, lower, upper, p_row, cn_row, cp_row) for e in row.entries if not e.tied}
    drawn |= {element.name for element, _, _ in caps}
    if drawn != set(E):
        faults.append(f"drawn and netlist differ: not drawn {sorted(set(E) - drawn)}, not in the netlist {sorted(drawn - set(E))}")
    # the cell's lower left corner to (0, 0)
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -kit.snap(x0), -kit.snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for ref in cell.references:
        ref.origin = (ref.origin[0] + dx, ref.origin[1] + dy)
    for text in cell.labels:
        text.origin = (text.origin[0] + dx, text.origin[1] + dy)
    ports = {name: (level, kit.snap(x + dx), kit.snap(y + dy)) for name, (level, x, y) in ports.items()}
    for name, (level, x, y) in ports.items():
        kit.label(cell, name, level, x, y)
    return d, ports, faults


SIDES = {"left": ("inp", "inn", "outp", "outn", "vss"), "bottom": ("ib", "pdb"), "top": ("vdda", "vcm", "p1", "p2")}


def ports(gds=GDS):
    """ota1's ports as drawn in a built GDS: {name: (GDS layer, x, y)}, in um from the cell's lower
    left corner (0, 0). Each label sits on its metal at the cell's edge (SIDES): Metal4 lines end at
    the left edge, Metal3 lines at the bottom and top edges; vss is the Metal1 ring."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell("ota1"):
        raise ValueError(f"{gds}: no cell ota1")
    cell = layout.cell("ota1")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL_TYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = ((info.layer, 0), round(shape.text_pos.x * layout.dbu, 3),
                                            round(shape.text_pos.y * layout.dbu, 3))
    missing = set(PORT_ORDER) - set(found)
    if missing:
        raise ValueError(f"{gds}: no label for {sorted(missing)}")
    return {name: found[name] for name in PORT_ORDER}


def write(path, drawing):
    lib = gdstk.Library("ota1", unit=1e-6, precision=1e-9)
    lib.add(drawing.cell, *drawing.cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else GDS
    drawing, ports, faults = build()
    for fault in faults:
        print("ota1 layout:", fault, file=sys.stderr)
    write(path, drawing)
    x0, y0 = drawing.cell.bounding_box()[0]
    x1, y1 = drawing.cell.bounding_box()[1]
    print(f"wrote {path}: ota1, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
