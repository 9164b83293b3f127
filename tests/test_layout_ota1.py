"""Tests of layout/ota1.py's own geometry code: the net-aware space check, the
track assignment, the netlist reader and the port reader; and of kit.py's
device cells (the kit's PCells, so they need $PDK_ROOT)."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kit  # noqa: E402
import ota1  # noqa: E402


def two_lines(level, first, second, gap, width=0.2, order=(0, 1)):
    """Two horizontal lines 1 um long, gap apart, on nets first and second, drawn in the given order."""
    d = ota1.Drawing("t")
    boxes = [(0, 0, 1, width), (0, width + gap, 1, 2 * width + gap)]
    nets = [first, second]
    for i in order:
        d.metal(level, boxes[i], nets[i])
    return d.check()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_space_known_answer_metal1(order):
    faults = two_lines(1, "a", "b", 0.17, width=0.16, order=order)
    assert len(faults) == 1 and "0.170 um apart" in faults[0]
    assert two_lines(1, "a", "b", 0.18, width=0.16, order=order) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_space_metal2_and_wide_lines(order):
    assert len(two_lines(2, "a", "b", 0.20, order=order)) == 1   # 0.21 on Metal2
    assert two_lines(2, "a", "b", 0.21, order=order) == []
    # a Metal1 line wider than 0.3 um needs 0.22 um beside it
    assert len(two_lines(1, "a", "b", 0.20, width=0.35, order=order)) == 1
    assert two_lines(1, "a", "b", 0.20, width=0.16, order=order) == []


def test_short_and_same_net():
    d = ota1.Drawing("t")
    d.metal(3, (0, 0, 1, 0.2), "a")
    d.metal(3, (0.5, 0, 1.5, 0.2), "a")
    assert d.check() == []
    d.metal(3, (1.4, 0.1, 2, 0.3), "b")
    faults = d.check()
    assert len(faults) == 1 and "0.000 um apart" in faults[0]


def test_span():
    assert ota1.span([1.0]) == (0.6, 1.4)          # at least 0.8 um long
    assert ota1.span([0.0, 2.0]) == (-0.15, 2.15)   # 0.15 um past the outer vias


def test_assign_tracks():
    items = [("a", 0, 2, 5), ("b", 1, 3, 5), ("c", 2.3, 4, 5)]
    chosen = ota1.assign(items, "t")
    assert chosen["a"] != chosen["b"] and chosen["a"] == chosen["c"] == 0
    assert ota1.assign(items, "t", {"b": 0}) == {"b": 0, "a": 1, "c": 1}
    with pytest.raises(ValueError, match="no track left for b"):
        ota1.assign([("a", 0, 2, 0), ("b", 1, 3, 0)], "t")


def test_netlist_known_answer():
    found = ota1.read_netlist()
    assert len(found) == 48
    pair = found["Xmp1"]
    assert pair.nodes == ["fn", "inp", "tail", "tail"] and pair.ng == 36
    assert pair.um("w") == pytest.approx(349.2) and pair.um("l") == pytest.approx(0.13)
    # the cascode bias: a PMOS diode on pcb in the vdda well, fed by Mn5; Mn6 feeds the pb diode
    assert found["Xmpcb"].nodes == ["pcb", "pcb", "vdda", "vdda"] and "pmos" in found["Xmpcb"].model
    assert found["Xmn6"].nodes == ["pb", "ib", "vsw", "vss"] and found["Xmn5"].nodes[0] == "pcb"
    assert "Xr1" not in found


def test_drawing_matches_netlist():
    """The built cell draws every element of the netlist (the script's own check) with no wiring
    fault, and its ports sit on their sides."""
    drawing, ports, faults = ota1.build()
    assert faults == []
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    assert set(ports) == set(ota1.PORT_ORDER)
    edge = {"left": lambda p: abs(p[1]) < 0.5, "bottom": lambda p: abs(p[2]) < 0.5,
            "top": lambda p: abs(p[2] - (y1 - y0)) < 0.5}
    for side, names in ota1.SIDES.items():
        for name in names:
            if name != "vss":
                assert edge[side](ports[name]), (name, side, ports[name])


def test_drawing_misses_an_element(tmp_path):
    """A netlist with an element the script does not draw makes the build report it."""
    text = ota1.NETLIST.read_text().replace(
        ".ends ota1", "Xextra pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.13u\n.ends ota1")
    extra = tmp_path / "ota1.spice"
    extra.write_text(text)
    _, _, faults = ota1.build(netlist=extra)
    assert any("not drawn ['Xextra']" in fault for fault in faults)


def test_netlist_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        ota1.read_netlist(tmp_path / "none.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt ota1 vdda vss inp inn outp outn vcm ib p1 p2 pdb\n"
                   "Xm1 a b c d sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
    with pytest.raises(ValueError, match="not understood"):
        ota1.read_netlist(bad)
    bad.write_text(".subckt ota1 vdda vss inn inp\n.ends\n")
    with pytest.raises(ValueError, match="ports"):
        ota1.read_netlist(bad)
    bad.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        ota1.read_netlist(bad)


def write_labels(path, names):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ota1")
    for n, name in enumerate(names):
        cell.add(gdstk.Label(name, (n, 2 * n), layer=30, texttype=kit.LABEL_TYPE))
    cell.add(gdstk.rectangle((0, 0), (20, 20), layer=30))
    lib.write_gds(str(path))


def test_ports_read_from_gds(tmp_path):
    gds = tmp_path / "ota1.gds"
    write_labels(gds, ota1.PORT_ORDER)
    found = ota1.ports(gds)
    assert list(found) == list(ota1.PORT_ORDER)
    assert found["inn"] == ((30, 0), 3.0, 6.0)
    write_labels(gds, ota1.PORT_ORDER[:-1])
    with pytest.raises(ValueError, match="pdb"):
        ota1.ports(gds)
    gds.write_text("not a GDS file")
    with pytest.raises(Exception):
        ota1.ports(gds)


def test_mos_cell_known_answer():
    dev = kit.mos("nmos", 4, 0.13, 2)
    x0, y0, x1, y1 = dev.active
    assert y1 - y0 == pytest.approx(2.0)   # w / ng: the PCell's w is the total width
    assert len(dev.sd) == 3 and len(dev.gates) == 2
    assert all(g1 - g0 == pytest.approx(0.13) for g0, g1 in dev.gates)
    wide = kit.mos("pmos", 9.56, 1, 1)
    assert wide.active[3] - wide.active[1] == pytest.approx(9.56)
    with pytest.raises(RuntimeError, match="nokit"):
        kit.device("nokit")


def test_matched_pairs():
    found = ota1.read_netlist()
    units = ota1.matched(found["Xmn1"], found["Xmn2"])
    assert [u.name for u in units] == ["Xmn1.1", "Xmn2.1", "Xmn2.2", "Xmn1.2"]
    for u in units:
        a = u.dev.active
        assert a[3] - a[1] == pytest.approx(found["Xmn1"].um("w") / found["Xmn1"].ng)
        assert len(u.dev.gates) == found["Xmn1"].ng // 2
    assert [u.name for u in ota1.matched(found["Xmb1"], found["Xmb2"])] == ["Xmb1", "Xmb2"]
    with pytest.raises(ValueError, match="differ"):
        ota1.matched(found["Xmn1"], found["Xmnc2"])


@pytest.mark.parametrize("orient", ["up", "down"])
def test_diode_entry(orient):
    """A diode entry (Mpcb) joins its drain stripe to its gate bar on Metal1: the gate's net takes a
    gate track only, the source a source/drain track; without the flag the drain takes a track too."""
    found = ota1.read_netlist()
    for diode in (True, False):
        e = ota1.mos_entry(found["Xmpcb"], flip=True)
        e.diode = diode
        assert e.stripes == ["pcb", "vdda"] and e.gate == "pcb"
        d = ota1.Drawing("t")
        row = ota1.Row("r", [e], 0.0, orient, sd_tracks=2, gate_tracks=1)
        row.place(d)
        ota1.Wiring(d).route_row(row)
        assert set(row.gate_tracks) == {"pcb"}
        assert set(row.sd_tracks) == ({"vdda"} if diode else {"pcb", "vdda"})
        (x0, x1), bar, a = e.placed.sd[0], e.bar, e.placed.active
        lo, hi = (a[3], bar[3]) if orient == "up" else (bar[1], a[1])
        joined = [b for level, b, net in d.shapes if level == 1 and net == "pcb"
                  and b[0] <= x0 + 1e-6 and b[2] >= x1 - 1e-6 and b[1] <= lo + 1e-6 and b[3] >= hi - 1e-6]
        assert bool(joined) == diode
        assert d.check() == []


def close_contacts(boxes, space=kit.CONT_SPACE):
    """Pairs of contact boxes (x0, y0, x1, y1) closer than space (Cnt.b), by a sweep along x."""
    found = []
    boxes = sorted(boxes)
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if b[0] - a[2] >= space:
                break
            dx = max(0.0, b[0] - a[2], a[0] - b[2])
            dy = max(0.0, b[1] - a[3], a[1] - b[3])
            if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                found.append((a, b))
    return found


def test_close_contacts_known_answer():
    a, b = (0.0, 0.0, 0.16, 0.16), (0.33, 0.0, 0.49, 0.16)
    assert close_contacts([a, b]) == [(a, b)] and close_contacts([b, a]) == [(a, b)]
    assert close_contacts([a, (0.34, 0.0, 0.5, 0.16)]) == []


def test_cell_contacts_keep_their_space():
    """The contacts the script draws itself (ties, rings, gate bars) keep Cnt.b; the tie strips
    between the wells meet the ring with their contacts a contact space inside."""
    drawing, _, _ = ota1.build()
    boxes = [tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in drawing.cell.polygons if (p.layer, p.datatype) == kit.CONT]
    assert len(boxes) > 100
    assert close_contacts(boxes) == []
