"""layout/rules.py on layouts the tests draw themselves (gdstk, written to tmp_path)."""

import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import kit  # noqa: E402
import rules  # noqa: E402


def write(path, shapes, name="top"):
    """shapes: [(layer, x0, y0, x1, y1)] in the order given."""
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(str(path))
    return str(path)


def nplus(x0, y0, x1, y1):
    return [(kit.ACTIV, x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [(kit.ACTIV, x0, y0, x1, y1), (kit.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def lu_b(path):
    layout, top = rules.load(path)
    return rules.lu_b(layout, top)


def space(path, layer, width, run, search=5.0):
    layout, top = rules.load(path)
    return rules.wide_space(layout, top, layer, width, run, search)


# ---- LU.b ----
def test_lu_b_far_end(tmp_path):
    # N+ from x = 0 to 30, the tie's nearest edge at x = -1: the far end is 31 um away
    d, (x, y) = lu_b(write(tmp_path / "a.gds", nplus(0, 0, 30, 1) + tie(-2, 0, -1, 1)))
    assert d == pytest.approx(31.0, abs=0.01)
    assert x == pytest.approx(30.0)


def test_lu_b_between_two_ties(tmp_path):
    # ties at both ends (edges x = -1 and x = 35): the worst point is midway, 18 um from each
    d, (x, y) = lu_b(write(tmp_path / "a.gds", nplus(0, 0, 30, 1) + tie(-2, 0, -1, 1) + tie(35, 0, 36, 1)))
    assert d == pytest.approx(18.0, abs=0.08)
    assert x == pytest.approx(17.0, abs=0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_worst_of_two_whatever_the_order(tmp_path, order):
    near = nplus(0, 0, 4, 1)        # farthest point 5 um from the tie's edge at x = -1
    far = nplus(0, 5, 11, 6)        # farthest point (11, 6): 12 um in x, 5 um above the tie's top
    shapes = (near + far if order == 0 else far + near) + tie(-2, 0, -1, 1)
    d, (x, y) = lu_b(write(tmp_path / "a.gds", shapes))
    assert d == pytest.approx((12.0 ** 2 + 5.0 ** 2) ** 0.5, abs=0.01)
    assert (x, y) == pytest.approx((11.0, 6.0))


def test_lu_b_ignores_n_plus_in_a_well_and_p_plus(tmp_path):
    shapes = nplus(0, 0, 2, 1) + tie(-2, 0, -1, 1)
    shapes += nplus(100, 0, 101, 1) + [(kit.NWELL, 99, -1, 102, 2)]          # an n-well tie
    shapes += tie(200, 0, 201, 1)                                             # another substrate tie
    d, _ = lu_b(write(tmp_path / "a.gds", shapes))
    assert d == pytest.approx(3.0, abs=0.01)


def test_lu_b_without_a_tie_fails(tmp_path):
    with pytest.raises(rules.CannotMeasure, match="no substrate tie"):
        lu_b(write(tmp_path / "a.gds", nplus(0, 0, 2, 1)))


# ---- wide-metal spacing ----
@pytest.mark.parametrize("order", [0, 1])
def test_metal1_least_space_beside_a_wide_line(tmp_path, order):
    m1 = kit.METAL1
    wide = [(m1, 0, 0, 1.0, 5)]
    near = [(m1, 1.25, 0, 1.41, 5)]      # 0.25 um away, run 5 um
    far = [(m1, -0.66, 0, -0.5, 5)]      # 0.5 um away on the other side
    shapes = wide + (near + far if order == 0 else far + near)
    value, count = space(write(tmp_path / "a.gds", shapes), m1, 0.3, 1.0)
    assert value == pytest.approx(0.25)
    assert count == 2


def test_metal1_short_run_and_narrow_lines_do_not_count(tmp_path):
    m1 = kit.METAL1
    shapes = [(m1, 0, 0, 1.0, 5), (m1, 1.19, 0, 1.35, 0.8),   # 0.19 um away but a run of 0.8 um
              (m1, -0.6, 0, -0.4, 5),                          # 0.4 um away, run 5
              (m1, 10, 0, 10.3, 5), (m1, 10.48, 0, 10.64, 5)]  # a 0.3 um line is not wider than 0.3
    value, _ = space(write(tmp_path / "a.gds", shapes), m1, 0.3, 1.0)
    assert value == pytest.approx(0.4)
    value, count = space(write(tmp_path / "b.gds", [(m1, 10, 0, 10.3, 5), (m1, 10.48, 0, 10.64, 5)]), m1, 0.3, 1.0)
    assert value is None and count == -1


def test_space_between_two_wide_plates(tmp_path):
    m5 = kit.METAL5
    shapes = [(m5, 0, 0, 14, 14), (m5, 14.45, 0, 28.45, 14)]   # two plates 0.45 um apart: under M5.f's 0.6
    path = write(tmp_path / "a.gds", shapes)
    assert space(path, m5, 10.0, 10.0)[0] == pytest.approx(0.45)
    assert space(path, m5, 0.39, 1.0)[0] == pytest.approx(0.45)


def test_topmetal2_rule(tmp_path):
    tm2 = rules.TOPMETAL2
    shapes = [(tm2, 0, 0, 6, 60), (tm2, 9, 0, 11, 60), (tm2, -4, 0, -2, 40)]   # 3 um (run 60), 2 um (run 40)
    value, _ = space(write(tmp_path / "a.gds", shapes), tm2, 5.0, 50.0, 20.0)
    assert value == pytest.approx(3.0)


# ---- the command ----
def test_main_prints_figures_and_flags_a_rule_missed(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 1) + tie(-2, 0, -1, 1)
    shapes += [(m, 0, 20, 12, 40) for m in (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5)]
    shapes += [(kit.METAL5, 12.45, 20, 13.0, 40), (rules.TOPMETAL2, 0, 50, 2, 52)]
    assert rules.main([write(tmp_path / "a.gds", shapes)]) == 1
    out = capsys.readouterr().out
    assert "lu_b_um = 3.000 um" in out
    assert "metal5_space_w10_um = 0.450 um" in out and "OVER" in out
    assert "topmetal2_space_w5_um: none (no line wider than 5 um)" in out


def test_main_passes_a_clean_layout(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 1) + tie(-2, 0, -1, 1)
    shapes += [(m, 0, 20, 1, 30) for m in (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5)]
    shapes += [(rules.TOPMETAL2, 0, 50, 2, 52)]
    assert rules.main([write(tmp_path / "a.gds", shapes)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "no file" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is no layout\n" * 10)
    assert rules.main([str(bad)]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_missing_layer_fails(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 1) + tie(-2, 0, -1, 1) + [(kit.METAL1, 0, 20, 1, 30)]
    assert rules.main([write(tmp_path / "a.gds", shapes), "--metals", "metal1,metal2"]) == 2
    assert "layer 10/0 has no shapes" in capsys.readouterr().err
    assert rules.main([write(tmp_path / "b.gds", [(kit.METAL1, 0, 20, 1, 30)]), "--metals", "metal1"]) == 2
    assert "layer 1/0 has no shapes" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    path = write(tmp_path / "a.gds", nplus(0, 0, 2, 1) + tie(-2, 0, -1, 1))
    assert rules.main([path, "--cell", "nocell"]) == 2
    assert "no cell nocell" in capsys.readouterr().err
