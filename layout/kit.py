"""IHP SG13G2 for the drawn blocks: layer numbers, the few rules the scripts use,
device cells from the kit's PCells (KLayout library SG13_dev), via stacks, port
labels, guard rings and substrate ties. Geometry is in um, on a 5 nm grid.

The PCells run in KLayout's Python module, one at a time; each device cell is
copied into gdstk with all its layers and texts (the texts mark the devices).
"""

import math
import os
import sys

import gdstk

# ---- layers (GDS number, datatype): libs.tech/klayout/tech/sg13g2.map ----
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
SUBSTRATE = (40, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
VMIM = (129, 0)
EXTBLOCK = (111, 0)
PIN_TYPE = 2     # datatype of a pin shape on a metal
LABEL_TYPE = 25  # datatype of a net label on a metal (what signoff reads)

# metals and the vias above them, bottom up: METALS[1] is Metal1, VIAS[1] is Via1 (Metal1 to Metal2)
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# ---- rules the scripts use (um), from the kit's DRC decks (main and extra rules) ----
GRID = 0.005
CONT_SIZE = 0.16       # Cnt.a
CONT_SPACE = 0.18      # Cnt.b
CONT_ACTIV_ENC = 0.07  # Cnt.c
CONT_POLY_ENC = 0.07   # Cnt.d
CONT_POLY_ACTIV = 0.14 # Cnt.e: contact on poly to active
POLY_WIDTH = 0.13      # Gat.a
POLY_SPACE = 0.18      # Gat.b
POLY_ACTIV = 0.07      # Gat.d
ACTIV_SPACE = 0.21     # Act.b
PSD_ENC = 0.03         # pSD.c1 (in PWell); pSD.c: 0.18 in NWell
PSD_WIDTH = 0.31       # pSD.a
NWELL_ENC_P = 0.31     # NW.c: NWell enclosure of P+ active
NWELL_SPACE_N = 0.31   # NW.d: NWell space to N+ active
NWELL_SPACE = 1.8      # NW.b1: PWell between NWells of different nets
NWELL_WIDTH = 0.62     # NW.a
M1_ENC_CONT = 0.05     # M1.c1: Metal1 endcap enclosure of Cont
VIA_SIZE = 0.19        # V1.a .. V4.a
VIA_SPACE = 0.22       # V1.b .. V4.b
VIA_ENC = 0.05         # endcap enclosure of a via by either metal (V1.c1, M2.c1 ...): used on every side
WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2}       # M1.a, Mn.a
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21}   # M1.b, Mn.b
WIDE = {1: 0.3, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.39}     # a line wider than this is wide (M1.e, Mn.e)
WIDE_SPACE = {1: 0.22, 2: 0.24, 3: 0.24, 4: 0.24, 5: 0.24}  # space beside a wide line over a run > 1 um
AREA = {1: 0.09, 2: 0.144, 3: 0.144, 4: 0.144, 5: 0.144}    # M1.d, Mn.d
TIE_WIDTH = 0.36       # active of a drawn tie: a contact and 0.1 um around it
LATCHUP = 20.0         # LU.a, LU.b: largest distance from P+ (N+) active to a well (substrate) tie
MIM_M5_ENC = 0.6       # MIM.c
MIM_SPACE = 0.6        # MIM.b, and TopMetal1 space to MIM (MIM.e)
TM1_WIDTH = 1.64       # TM1.a
TM1_SPACE = 1.64       # TM1.b


def snap(value):
    """A coordinate on the 5 nm grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


# ---- the kit's PCells ----
_KLAYOUT = {}


def _library():
    """KLayout's layout with the SG13_dev library loaded (the kit's pymacros do the same at start-up)."""
    if not _KLAYOUT:
        root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
        os.environ.setdefault("KLAYOUT_PATH", root)
        sys.path += [os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
        if db.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the kit's PCell library SG13_dev did not load from " + root)
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        _KLAYOUT.update(db=db, layout=layout)
    return _KLAYOUT["db"], _KLAYOUT["layout"]


def _value(text):
    """'3.58u' -> 3.58 (um); '0.13' -> 0.13."""
    text = str(text).strip().lower()
    return float(text[:-1]) if text.endswith("u") else float(text)


class Device:
    """A device cell drawn by a PCell, with the places its terminals are drawn at (um, in the cell).

    mos: active (x0, y0, x1, y1); sd, the x spans of the source/drain Metal1 stripes left to right
    (even index: first terminal side 'S' as the PCell draws it, odd: 'D'); gates, the x spans of
    the poly fingers; poly_y, the poly's y span.  rhigh: ends, the two Metal1 contact pads (bottom,
    top).  cmim: bottom (Metal5 plate) and top (TopMetal1 plate) boxes.
    """

    def __init__(self, kind, params, cell, shapes):
        self.kind, self.params, self.cell, self.shapes = kind, params, cell, shapes
        self.bbox = _bbox([box for boxes in shapes.values() for box in boxes])
        if kind in ("nmos", "pmos"):
            active = max(shapes[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.active = active
            stripes = {(b[0], b[2]) for b in shapes[METAL1] if b[1] <= active[1] + 1e-6 and b[3] >= active[3] - 1e-6}
            self.sd = sorted(stripes)
            self.gates = sorted({(b[0], b[2]) for b in shapes[GATPOLY]})
            polys = shapes[GATPOLY]
            self.poly_y = (min(b[1] for b in polys), max(b[3] for b in polys))
            self.w, self.l, self.ng = _value(params["w"]), _value(params["l"]), int(params.get("ng", "1"))
        elif kind == "rhigh":
            pads = sorted({b for b in shapes[METAL1]}, key=lambda b: b[1])
            self.ends = (pads[0], pads[-1])
        elif kind == "cmim":
            self.bottom = _bbox(shapes[METAL5])
            self.top = _bbox(shapes[TOPMETAL1])
            self.mim = _bbox(shapes[MIM])


def _bbox(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


_DEVICES = {}


def device(kind, **params):
    """The device cell of a kit PCell (nmos, pmos, rhigh, cmim) with its parameters as strings ('2u').

    Made once for each set of parameters, in KLayout, and copied into a gdstk cell.
    """
    params = {key: str(value) for key, value in params.items()}
    key = (kind, tuple(sorted(params.items())))
    if key in _DEVICES:
        return _DEVICES[key]
    db, layout = _library()
    made = layout.create_cell(kind, "SG13_dev", params)
    if made is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cell = gdstk.Cell(name)
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        it = made.begin_shapes_rec(index)
        while not it.at_end():
            shape, trans = it.shape(), it.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                cell.add(gdstk.Label(text.string, (text.x * layout.dbu, text.y * layout.dbu), layer=layer[0], texttype=layer[1]))
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(trans)
                if polygon.holes():
                    raise RuntimeError(f"the PCell {kind} drew a polygon with a hole on {layer}: not copied")
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
                box = polygon.bbox()
                shapes.setdefault(layer, []).append(tuple(round(v * layout.dbu, 6) for v in (box.left, box.bottom, box.right, box.top)))
            it.next()
    layout.delete_cell(made.cell_index())
    found = Device(kind, params, cell, shapes)
    _DEVICES[key] = found
    return found


def mos(kind, w, l, ng=1):
    """An sg13_lv nmos or pmos with total width w and length l in um, ng fingers."""
    return device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))


class Placed:
    """A device placed at (x, y), optionally mirrored about its own vertical axis (x_reflection in y)."""

    def __init__(self, top, dev, x, y, mirror=False):
        self.dev, self.x, self.y, self.mirror = dev, x, y, mirror
        if mirror:
            # mirror about the y axis: reflect x, then shift so the bbox stays at x.. x + width
            x0, _, x1, _ = dev.bbox
            self.ref = gdstk.Reference(dev.cell, (x + x0 + x1, y), rotation=math.pi, x_reflection=True)
        else:
            self.ref = gdstk.Reference(dev.cell, (x, y))
        top.add(self.ref)

    def box(self, b):
        """A box of the device cell in the parent's coordinates."""
        x0, y0, x1, y1 = b
        if self.mirror:
            c0, _, c1, _ = self.dev.bbox
            x0, x1 = c0 + c1 - x1, c0 + c1 - x0
        return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

    def span(self, s):
        b = self.box((s[0], 0, s[1], 0))
        return (b[0], b[2])

    @property
    def bbox(self):
        return self.box(self.dev.bbox)

    @property
    def active(self):
        return self.box(self.dev.active)

    @property
    def sd(self):
        """Source/drain stripes left to right in the parent."""
        return sorted(self.span(s) for s in self.dev.sd)

    @property
    def gates(self):
        return sorted(self.span(s) for s in self.dev.gates)

    @property
    def poly_y(self):
        return (snap(self.dev.poly_y[0] + self.y), snap(self.dev.poly_y[1] + self.y))


# ---- plain geometry ----
def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a layer (x0 < x1, y0 < y1 after sorting)."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty rectangle on {layer}: {x0}, {y0}, {x1}, {y1}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def hwire(cell, level, x0, x1, y, width=None):
    """A horizontal wire on Metal<level> centred on y."""
    width = width or WIDTH[level]
    return rect(cell, METALS[level], x0, y - width / 2, x1, y + width / 2)


def vwire(cell, level, x, y0, y1, width=None):
    """A vertical wire on Metal<level> centred on x."""
    width = width or WIDTH[level]
    return rect(cell, METALS[level], x - width / 2, y0, x + width / 2, y1)


def via_pad(level):
    """Side of the square metal pad around one via (enclosure on every side, and the metal's least area)."""
    return max(VIA_SIZE + 2 * VIA_ENC, math.sqrt(AREA.get(level, 0)) + GRID)


def via(cell, x, y, bottom, top, nx=1, ny=1):
    """A stack of vias from Metal<bottom> to Metal<top> centred on (x, y): nx by ny vias on each level,
    with a metal pad on every level that encloses them. Returns the pads' box on the top level."""
    pitch = VIA_SIZE + VIA_SPACE
    half_x = ((nx - 1) * pitch + VIA_SIZE) / 2
    half_y = ((ny - 1) * pitch + VIA_SIZE) / 2
    box = None
    for level in range(bottom, top + 1):
        pad = via_pad(level) / 2 - VIA_SIZE / 2
        ex, ey = half_x + max(VIA_ENC, pad), half_y + max(VIA_ENC, pad)
        box = rect(cell, METALS[level], snap(x - ex), snap(y - ey), snap(x + ex), snap(y + ey))
        if level < top:
            for i in range(nx):
                for j in range(ny):
                    vx = x - half_x + i * pitch
                    vy = y - half_y + j * pitch
                    rect(cell, VIAS[level], vx, vy, vx + VIA_SIZE, vy + VIA_SIZE)
    return box


def contacts(cell, x0, y0, x1, y1, enclosure=0.0):
    """As many contacts as fit in the box (x0..x1, y0..y1) less the enclosure on each side, centred."""
    pitch = CONT_SIZE + CONT_SPACE
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
    nx = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-6) + 1)
    if nx * ny > 16 and nx > 4 and ny > 4:
        pitch = CONT_SIZE + 0.2  # Cnt.b1: arrays of more than 4 x 4
        nx = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-6) + 1)
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch + CONT_SIZE) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch + CONT_SIZE) / 2
    sx, sy = snap(sx), snap(sy)
    for i in range(nx):
        for j in range(ny):
            rect(cell, CONT, sx + i * pitch, sy + j * pitch, sx + i * pitch + CONT_SIZE, sy + j * pitch + CONT_SIZE)
    return nx * ny


def label(cell, text, level, x, y, box=None):
    """A port label on Metal<level> at (x, y), with a pin shape over box (the metal under it) if given."""
    layer = METALS[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))
    if box:
        rect(cell, (layer[0], PIN_TYPE), *box)


# ---- ties and guard rings ----
def tie(cell, x0, y0, x1, y1, kind):
    """A substrate tie (kind 'p': P+ active outside any NWell) or an NWell tie (kind 'n': N+ active,
    the caller draws the NWell around it), with contacts and Metal1 over the active box."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if kind == "p":
        rect(cell, PSD, x0 - PSD_ENC, y0 - PSD_ENC, x1 + PSD_ENC, y1 + PSD_ENC)
    contacts(cell, x0, y0, x1, y1, CONT_ACTIV_ENC)
    return rect(cell, METAL1, x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, kind, width=TIE_WIDTH):
    """A guard ring of ties whose active's outer edge is the box (x0, y0, x1, y1). kind 'p' ties the
    substrate, 'n' an NWell (the NWell itself is drawn by the caller, past the ring by NWELL_ENC_P).
    Returns the Metal1 boxes (bottom, top, left, right)."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    # one active ring (a closed ring of active: four rectangles that merge), contacts along each side
    for box in sides:
        rect(cell, ACTIV, *box)
        rect(cell, METAL1, *box)
    for box in sides[:2]:
        contacts(cell, box[0], box[1], box[2], box[3], CONT_ACTIV_ENC)
    for box in sides[2:]:
        contacts(cell, box[0], box[1] + CONT_SPACE - CONT_ACTIV_ENC, box[2], box[3] - CONT_SPACE + CONT_ACTIV_ENC, CONT_ACTIV_ENC)
    if kind == "p":
        e = PSD_ENC
        rect(cell, PSD, x0 - e, y0 - e, x1 + e, y0 + width + e)
        rect(cell, PSD, x0 - e, y1 - width - e, x1 + e, y1 + e)
        rect(cell, PSD, x0 - e, y0 - e, x0 + width + e, y1 + e)
        rect(cell, PSD, x1 - width - e, y0 - e, x1 + e, y1 + e)
    return sides


# ---- wiring a MOS device ----
GATE_BAR = CONT_SIZE + 2 * CONT_POLY_ENC  # height of a poly bar that carries one row of contacts
GATE_GAP = 0.18                            # active edge to poly bar (the PCell's end cap, Gat.c)


def gate_bar(cell, p, side="top", x0=None, x1=None):
    """A poly bar joining every gate finger of placed device p beyond its active (side 'top' or
    'bottom'), with contacts and a Metal1 bar over it. Returns the Metal1 box."""
    a = p.active
    gates = p.gates
    gx0, gx1 = gates[0][0], gates[-1][1]
    bx0 = min(gx0, x0) if x0 is not None else gx0
    bx1 = max(gx1, x1) if x1 is not None else gx1
    if bx1 - bx0 < CONT_SIZE + 2 * CONT_POLY_ENC:
        grow = (CONT_SIZE + 2 * CONT_POLY_ENC - (bx1 - bx0)) / 2
        bx0, bx1 = snap(bx0 - grow), snap(bx1 + grow)
    if side == "top":
        y0 = a[3] + GATE_GAP
    else:
        y0 = a[1] - GATE_GAP - GATE_BAR
    y1 = y0 + GATE_BAR
    rect(cell, GATPOLY, bx0, y0, bx1, y1)
    for g in gates:  # the fingers run on to the bar
        if side == "top":
            rect(cell, GATPOLY, g[0], a[3], g[1], y0 + 0.01)
        else:
            rect(cell, GATPOLY, g[0], y1 - 0.01, g[1], a[1])
    contacts(cell, bx0, y0, bx1, y1, CONT_POLY_ENC)
    # Metal1: contacts plus endcap on the bar's long sides; across the bar's ends by M1_ENC_CONT
    return rect(cell, METAL1, bx0 + CONT_POLY_ENC - M1_ENC_CONT, y0 + CONT_POLY_ENC - M1_ENC_CONT,
                bx1 - CONT_POLY_ENC + M1_ENC_CONT, y1 - CONT_POLY_ENC + M1_ENC_CONT)


STRAP = VIA_SIZE + 2 * VIA_ENC  # a Metal2 strap over a row of Via1 (0.29 um: endcap enclosure all round)


def sd_strap(cell, p, parity, y, x0=None, x1=None, level=2, stripes=None):
    """Via1 on the source/drain stripes of placed device p with index parity (0: 0, 2, 4 ...;
    1: 1, 3, 5 ...) at height y (the via's centre), and a Metal2 strap over them, run on to x0 or x1
    if given. level 3 adds Via2 and a Metal3 strap above. Returns the strap's box (on Metal2)."""
    chosen = [s for i, s in enumerate(p.sd) if i % 2 == parity] if stripes is None else stripes
    xs = []
    for s in chosen:
        cx = snap((s[0] + s[1]) / 2)
        xs.append(cx)
        rect(cell, METAL1, cx - VIA_SIZE / 2 - 0.01, y - VIA_SIZE / 2 - VIA_ENC, cx + VIA_SIZE / 2 + 0.01, y + VIA_SIZE / 2 + VIA_ENC)
        rect(cell, VIA1, cx - VIA_SIZE / 2, y - VIA_SIZE / 2, cx + VIA_SIZE / 2, y + VIA_SIZE / 2)
    left = min(xs) - VIA_SIZE / 2 - VIA_ENC
    right = max(xs) + VIA_SIZE / 2 + VIA_ENC
    if x0 is not None:
        left = min(left, x0)
    if x1 is not None:
        right = max(right, x1)
    return rect(cell, METAL2, left, y - STRAP / 2, right, y + STRAP / 2)
