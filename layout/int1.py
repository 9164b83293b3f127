"""int1, the first integrator: ota1 and sc1 placed and wired as spice/int1.spice.

    python3 layout/ota1.py build/layout/ota1.gds     (the OTA, drawn by its own script)
    python3 layout/int1.py [build/layout/int1.gds]

Floor plan: sc1's capacitor array on top (its full width); under it, sc1's
Metal3 track channel, then sc1's switch row on the left and ota1 on the
right, mirrored top to bottom so that its clock and supply ports face the
bottom edge. ota1 comes from build/layout/ota1.gds; its ports are where its
labels are. Wiring, as int1.spice: sump to the OTA's inn and sumn to its inp,
outp and outn, p1 and p2 to its CMFB, vdda from its port to sc1's n-well
ring, one ground (sc1's substrate ring joined to ota1's). Each ties its
track's end to the port by a Metal4 jog; the jogs are ordered so that none
crosses another.

Pins (labels on Metal3 in the top cell): sc1's inputs, references, vcmi and
phases on the left edge; outp, outn, ib, pdb on the right edge; vdda and vcm
on the bottom edge; vss on the substrate ring. A port of int1 that nothing
inside uses (today p1b, p2b, p2d and p2db: sc1 and ota1 leave them
unconnected, as the schematic does) is a short labelled stub on the left
edge.
"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import sc1  # noqa: E402

ROOT = sc1.ROOT
OTA_GDS = os.path.join(ROOT, "build", "layout", "ota1.gds")
OUT = os.path.join(ROOT, "build", "layout", "int1.gds")
PORTS = ("vdda vss vinp vinn vrefp vrefn vcmi vcm ib outp outn p1 p1b p1d p1db p2 p2b p2d p2db "
         "dp dpb dn dnb rst rstb pdb").split()
LEVEL = {layer[0]: level for level, layer in kit.METALS.items()}
W = 0.2          # Metal3/Metal4 jogs
STEP = 1.0       # jog pitch


def read_ota(path=OTA_GDS):
    """ota1's cell (its subcells renamed ota1_*, its port labels taken off) and its ports
    {name: (level, x, y)} from those labels."""
    if not os.path.isfile(path):
        raise SystemExit(f"int1: no {path}; run python3 layout/ota1.py {path} first")
    lib = gdstk.read_gds(path)
    tops = [c for c in lib.top_level() if c.name == "ota1"]
    if not tops:
        raise SystemExit(f"int1: {path} has no top cell ota1")
    ota = tops[0]
    ports = {}
    for lab in ota.labels:
        if lab.texttype == kit.LABEL_TYPE and lab.layer in LEVEL:
            ports[lab.text] = (LEVEL[lab.layer], lab.origin[0], lab.origin[1])
    missing = {"vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "ib", "p1", "p2", "pdb"} - set(ports)
    if missing:
        raise SystemExit(f"int1: ota1's labels lack {sorted(missing)}")
    ota.remove(*ota.labels)
    for c in ota.dependencies(True):
        c.name = "ota1_" + c.name
    return ota, ports


def jog(cell, x, y_from, y_to, level=4):
    """A vertical line on Metal<level> at x."""
    lo, hi = sorted((y_from, y_to))
    kit.rect(cell, kit.METALS[level], x - W / 2, lo - W / 2, x + W / 2, hi + W / 2)


def hline(cell, y, x_from, x_to, level):
    lo, hi = sorted((x_from, x_to))
    kit.rect(cell, kit.METALS[level], lo - W / 2, y - W / 2, hi + W / 2, y + W / 2)


def draw(netlist=os.path.join(ROOT, "spice", "sc1.spice"), ota_gds=OTA_GDS):
    ota, op = read_ota(ota_gds)
    (ox0, oy0), (ox1, oy1) = ota.bounding_box()
    # a first sc1 for its extent: the array's span and where the channel ends
    probe, info = sc1.draw(netlist)
    x_left, x_right = info["span"]
    # ota1 mirrored top to bottom, its right edge on the array's, its top under the lowest of the
    # tracks that run over it (those of the nets wired to it)
    top = min(info["tracks"][n][0] for n in ("sump", "sumn", "outp", "outn")) - 2.8
    dx, dy = x_right - ox1, top + oy0            # reference origin: y -> dy - y
    ota_left = dx + ox0

    def at(name):
        level, x, y = op[name]
        return level, dx + x, dy - y

    for name in ("inp", "inn", "outp", "outn"):
        level, x, y = at(name)
        if level != 4 or abs(x - ota_left) > 0.5:
            raise SystemExit(f"int1: ota1's {name} is expected on Metal4 at its left edge, found Metal{level} at {x:.2f}")
    for name in ("vdda", "vcm", "p1", "p2", "ib", "pdb"):
        if at(name)[0] != 3:
            raise SystemExit(f"int1: ota1's {name} is expected on Metal3")
    # jogs between the switch row and ota1: clocks nearest the row, then the analog nets with the
    # lowest port leftmost (so that no port line crosses another net's jog)
    analog = sorted((("sump", "inn"), ("sumn", "inp"), ("outp", "outp"), ("outn", "outn")), key=lambda p: at(p[1])[2])
    x_jog = {}
    x = ota_left - 1.5 - STEP * (len(analog) - 1)
    for net, _ in analog:
        x_jog[net] = x
        x += STEP
    x_jog["p1"] = x_jog[analog[0][0]] - STEP   # p1 runs under ota1 above p2, so p2's jog is further left
    x_jog["p2"] = x_jog["p1"] - STEP
    ring_right = x_jog["p2"] - 1.5
    # the switch row centred in what is left of the array's width
    row = info["row"]
    row_centre = min(info["centre"], ring_right - 2.5 - (row[1] - row[0]) / 2)
    # every port of int1 that is one of sc1's tracks has its pin on the left edge, but for those
    # pinned elsewhere
    left_pins = sorted(n for n in info["tracks"] if n in PORTS and n not in ("outp", "outn", "vss", "vdda"))
    reach = {n: [x_left + 0.2] for n in left_pins}
    for net in ("sump", "sumn", "outp", "outn", "p1", "p2"):
        reach.setdefault(net, []).append(x_jog[net])
    for net in ("outp", "outn"):
        reach[net].append(x_right - 0.2)
    core, info = sc1.draw(netlist, reach=reach, row_centre=row_centre, ring_right=ring_right)
    if info["row"][1] > ring_right - 1.5:
        raise SystemExit("int1: the switch row does not fit left of ota1")

    cell = gdstk.Cell("int1")
    cell.add(gdstk.Reference(core))
    cell.add(gdstk.Reference(ota, (dx, dy), x_reflection=True))
    tr = info["tracks"]
    # sump/sumn/outp/outn: track end -> Via3 -> Metal4 jog down -> Metal4 into the port
    for net, port in analog:
        y_track = tr[net][0]
        _, px, py = at(port)
        x = x_jog[net]
        kit.via(cell, x, y_track, 3, 4)
        jog(cell, x, y_track, py)
        hline(cell, py, x, px, 4)
    # p1, p2: port (Metal3, bottom edge) -> down -> Metal4 left under ota1 -> up to the gate track
    y_under = dy - oy1 - 1.2
    for k, net in enumerate(("p1", "p2")):
        _, px, py = at(net)
        yh = y_under - k * STEP
        jog(cell, px, py, yh, 3)
        kit.via(cell, px, yh, 3, 4)
        hline(cell, yh, px, x_jog[net], 4)
        jog(cell, x_jog[net], yh, tr[net][0])
        kit.via(cell, x_jog[net], tr[net][0], 3, 4)
    # vdda: port -> Metal3 under the clock lines -> left to the n-well ring's left side -> up (Metal4)
    y_bottom = y_under - 2 * STEP - 0.8
    _, px, py = at("vdda")
    nring = info["nring"]
    xv = kit.snap(nring[0] + kit.TIE_WIDTH / 2)   # on the ring's left side
    yv = nring[1] - 2.0
    jog(cell, px, py, y_bottom, 3)
    hline(cell, y_bottom, px, xv, 3)
    kit.via(cell, xv, y_bottom, 3, 4)
    jog(cell, xv, y_bottom, yv)
    kit.via(cell, xv, yv, 1, 4)
    # vcm straight down to the bottom edge; ib and pdb up and right to the right edge
    _, px, py = at("vcm")
    jog(cell, px, py, y_bottom, 3)
    for k, net in enumerate(("ib", "pdb")):
        _, px, py = at(net)
        yh = top + 1.4 - k * 0.6
        jog(cell, px, py, yh, 3)
        hline(cell, yh, px, x_right - 0.2, 3)
    # one ground: sc1's substrate ring to ota1's, whose left side carries its vss label
    level, gx, gy = at("vss")
    ring = info["ring"]
    if level != 1 or abs(gx - ota_left) > 0.5 or not dy - oy1 < ring[1] < ring[3] < dy - oy0:
        raise SystemExit("int1: ota1's vss is expected on a Metal1 ring along its left side, beside sc1's ring")
    for y in (ring[1] + kit.TIE_WIDTH / 2, ring[3] - kit.TIE_WIDTH / 2):
        kit.rect(cell, kit.METAL1, ring[2] - kit.TIE_WIDTH, y - 0.3, gx + 0.1, y + 0.3)

    # pins
    for net in left_pins:
        y, x0, _ = tr[net]
        kit.label(cell, net, 3, x0 + 0.2, y)
    for net in ("outp", "outn"):
        y, _, x1 = tr[net]
        kit.label(cell, net, 3, x1 - 0.2, y)
    for k, net in enumerate(("ib", "pdb")):
        kit.label(cell, net, 3, x_right - 0.4, top + 1.4 - k * 0.6)
    kit.label(cell, "vdda", 3, xv + 0.4, y_bottom)
    kit.label(cell, "vcm", 3, at("vcm")[1], y_bottom)
    kit.label(cell, "vss", 1, ring[0] + kit.TIE_WIDTH / 2, (ring[1] + ring[3]) / 2)
    low = min(y for y, _, _ in tr.values())
    unused = [n for n in PORTS if n not in {lab.text for lab in cell.labels}]
    for k, net in enumerate(unused):   # ports that nothing inside uses
        y = low - 1.0 - k * sc1.TRACK_PITCH
        kit.rect(cell, kit.METAL3, x_left + 0.2, y - sc1.TRACK_W / 2, x_left + 2.2, y + sc1.TRACK_W / 2)
        kit.label(cell, net, 3, x_left + 0.4, y)
    labelled = {lab.text for lab in cell.labels}
    if labelled != set(PORTS):
        raise SystemExit(f"int1: labels {sorted(labelled ^ set(PORTS))} differ from the ports")
    return cell


def main(argv):
    out = argv[1] if len(argv) > 1 else OUT
    cell = draw()
    lib = gdstk.Library("int1", unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"int1: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")


if __name__ == "__main__":
    main(sys.argv)
