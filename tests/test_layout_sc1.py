"""layout/sc1.py: its netlist reader and the capacitor array's plan."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import sc1  # noqa: E402


def caps(counts, size=12.86):
    """cap_cmim units: counts {(plus, minus): n}."""
    return [(f"XC{k}_{i}", plus, minus, size, size)
            for k, ((plus, minus), n) in enumerate(counts.items()) for i in range(n)]


SC1 = {("tp", "bp"): 6, ("tn", "bn"): 6, ("sump", "outp"): 24, ("sumn", "outn"): 24}


def test_reads_the_netlist():
    ports, mos, units = sc1.read_netlist(os.path.join(ROOT, "spice", "sc1.spice"))
    assert ports[:2] == ["vdda", "vss"] and "sump" in ports
    assert len(units) == 60
    assert {(u[1], u[2]) for u in units} == set(SC1)
    assert all(m.b in ("vss", "vdda") for m in mos) and mos


@pytest.mark.parametrize("line, words", [
    ("R1 a b 1k", "does not draw"),
    ("XM1 a b c vss sg13_lv_nmos w=1u l=0.13u m=2", "m= is not drawn"),
    ("XM1 a b c vss sg13_lv_nmos w=1 l=0.13u", "size in um"),
])
def test_refuses_what_it_can_not_draw(tmp_path, line, words):
    path = tmp_path / "sc1.spice"
    path.write_text(f".subckt sc1 a b c vss\n{line}\n.ends sc1\n")
    with pytest.raises(ValueError, match=words):
        sc1.read_netlist(str(path))


def test_no_subcircuit(tmp_path):
    path = tmp_path / "sc1.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit sc1"):
        sc1.read_netlist(str(path))


def test_plan_is_common_centroid():
    plan, columns, rows, size = sc1.plan_array(caps(SC1))
    assert (columns, rows, size) == (10, 6, (12.86, 12.86))
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for group, n in SC1.items():
        spots = [spot for spot, g in plan.items() if g == group]
        assert len(spots) == n
        assert sum(c for c, _ in spots) / n == pytest.approx(centre[0])
        assert sum(r for _, r in spots) / n == pytest.approx(centre[1])
    # the same sum of squared distances from the centre for the two sides' Ci1 (a gradient that
    # bends symmetrically about the centre moves both alike)
    second = [sum((c - centre[0]) ** 2 for (c, r), g in plan.items() if g == group) for group in list(SC1)[2:]]
    assert second[0] == pytest.approx(second[1])
    # the outer columns, beside the dummy ring, one of each side
    assert {plan[0, 0], plan[columns - 1, 0]} == {("sump", "outp"), ("sumn", "outn")}
    # Cs1 in the two centre columns only, as a checkerboard
    assert {c for (c, r), g in plan.items() if g[0] in ("tp", "tn")} == {4, 5}
    assert plan[4, 0] != plan[4, 1] and plan[4, 0] != plan[5, 0]


@pytest.mark.parametrize("counts", [
    {("tp", "bp"): 6, ("tn", "bn"): 5, ("sump", "outp"): 24, ("sumn", "outn"): 24},   # sides unequal
    {("tp", "bp"): 6, ("tn", "bn"): 6, ("sump", "outp"): 18, ("sumn", "outn"): 18},   # three columns a side
    {("tp", "bp"): 6, ("tn", "bn"): 6, ("sump", "outp"): 12, ("sumn", "outn"): 12},   # two: no centre
    {("tp", "bp"): 6, ("sump", "outp"): 24, ("sumn", "outn"): 24},                    # one Cs group
])
def test_plan_refuses_counts_it_can_not_centre(counts):
    with pytest.raises(ValueError):
        sc1.plan_array(caps(counts))


def test_plan_refuses_two_unit_sizes():
    units = caps(SC1)
    units[0] = units[0][:3] + (10.0, 10.0)
    with pytest.raises(ValueError, match="one unit size"):
        sc1.plan_array(units)
