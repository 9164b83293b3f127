"""Tests of model/blocks.py: how the block runs' figures become the model's
parameters (deck preparation, parsing, the capacitors read from a netlist)."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

UNIT = "w=12.86u l=12.86u"
UNIT_F = 1.5e-15 * 12.86 * 12.86 + 40e-18 * 2 * (12.86 + 12.86)   # 250.1 fF


def netlist(units=None):
    """A flat int1 and a hierarchical sc2 with the given unit counts."""
    units = units or {}
    count = lambda name, default: units.get(name, default)
    lines = [".subckt int1 vdda vss sump sumn outp outn"]
    lines += [f"X{i} xsc_tp xsc_bp cap_cmim {UNIT}" for i in range(count("cs1p", 6))]
    lines += [f"Xn{i} xsc_tn xsc_bn cap_cmim {UNIT}" for i in range(count("cs1n", 6))]
    lines += [f"Xi{i} sump outp cap_cmim {UNIT}" for i in range(count("ci1p", 24))]
    lines += [f"Xj{i} sumn outn cap_cmim {UNIT}" for i in range(count("ci1n", 24))]
    lines += ["X99 xota_cmc outn cap_cmim l=10u w=10u", ".ends", ".subckt sc2 vdda vss sump sumn outp outn"]
    for name, nodes, default in [("cs2yp", "tp byp", 2), ("cs2yn", "tn byn", 2), ("cs2rp", "tp brp", 1),
                                 ("cs2rn", "tn brn", 1), ("ci2p", "sump outp", 4), ("ci2n", "sumn outn", 4)]:
        lines += [f"XC{name}_{i} {nodes} cap_cmim {UNIT}" for i in range(count(name, default))]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def results(**change):
    """Block figures of a typical run (capacitances in fF)."""
    cap = {"cs1p_ff": 1500.0, "cs1n_ff": 1500.0, "ci1p_ff": 6000.0, "ci1n_ff": 6000.0,
           "cs2yp_ff": 500.0, "cs2yn_ff": 500.0, "cs2rp_ff": 250.0, "cs2rn_ff": 250.0,
           "ci2p_ff": 1000.0, "ci2n_ff": 1000.0}
    cap.update(change.get("cap", {}))
    curve = ((0.02, 5000.0), (0.2, 4000.0), (0.4, 2000.0), (0.5, 1000.0))
    return {
        "capratio": cap,
        "ota1": {"curve": curve, "gain0_db": 74.0},
        "ota2": {"curve": curve, "gain0_db": 69.0},
        "int1": {"settle_pct": change.get("settle_pct", 0.001)},
        "noise": {"ktc_uvrms": 9.0, "ota1_thermal_uvrms": 10.0, "ota1_gate_uvrms": 2.0,
                  "ota1_flicker_uvrms": 17.0, "in_uvrms": 22.0},
        "ota1off": {"offset_mv": change.get("offset1_mv", 2.5)},
        "cmpoff": {"offset_mv": change.get("cmp_mv", -7.0)},
    }


def design_caps():
    return blocks.netlist_caps(netlist(), 1.5e-15)


# ---- the netlist's capacitors ----

def test_netlist_caps_known_values():
    caps = design_caps()
    assert caps["cs1p"] == pytest.approx(6 * UNIT_F, rel=1e-9)
    assert caps["ci1n"] == pytest.approx(24 * UNIT_F, rel=1e-9)
    assert caps["cs2rp"] == pytest.approx(UNIT_F, rel=1e-9)
    assert caps["ci2p"] == pytest.approx(4 * UNIT_F, rel=1e-9)
    assert UNIT_F == pytest.approx(250.1e-15, rel=1e-3)


def test_netlist_caps_counts_units():
    caps = blocks.netlist_caps(netlist({"ci2p": 3}), 1.5e-15)
    assert caps["ci2p"] / caps["ci2n"] == pytest.approx(0.75)


def test_netlist_caps_missing_array_fails():
    with pytest.raises(blocks.BlockError, match="cs2rn"):
        blocks.netlist_caps(netlist({"cs2rn": 0}), 1.5e-15)


def test_netlist_caps_garbled_size_fails():
    text = netlist().replace("XCci2p_0 sump outp cap_cmim w=12.86u l=12.86u", "XCci2p_0 sump outp cap_cmim w=12.86u")
    with pytest.raises(blocks.BlockError, match="w and l"):
        blocks.netlist_caps(text, 1.5e-15)


def test_cap_density_from_header(tmp_path):
    lib = tmp_path / "cornerCAP.lib"
    lib.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                   ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    assert blocks.cap_area_density(f".lib {lib} cap_wcs\n") == pytest.approx(1.65e-15)
    assert blocks.cap_area_density(f".lib {lib} cap_typ\n") == pytest.approx(1.5e-15)
    with pytest.raises(blocks.BlockError):
        blocks.cap_area_density(f".lib {lib} cap_bcs\n")
    with pytest.raises(blocks.BlockError):
        blocks.cap_area_density(".lib /nowhere/cornerMOSlv.lib mos_tt\n")


# ---- parsing what the decks print ----

def test_parse_figures_last_value_and_text_skipped():
    text = "gain_db = 7.0e+01\nnote = text\ngain_db = 73.5\r  offset_mv = -2.5\n"
    assert blocks.parse_figures(text) == {"gain_db": 73.5, "offset_mv": -2.5}


def test_parse_curve_sorted_and_signed():
    text = "gain_curve 0.1 5000 0.1\ngain_curve -0.1 4900 0.1\ngain_curve 0.3 4000 0\ngain_curve -0.3 3900 0\n"
    assert blocks.parse_curve(text, "ota1") == ((-0.3, 3900.0), (-0.1, 4900.0), (0.1, 5000.0), (0.3, 4000.0))


def test_parse_curve_garbled_or_short_fails():
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.parse_curve("gain_curve 0.1 5000\n" * 5, "ota1")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.parse_curve("gain_curve 0.1 abc 0\n" * 5, "ota1")
    with pytest.raises(blocks.BlockError, match="points"):
        blocks.parse_curve("gain_curve 0.1 5000 0\n", "ota1")
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.parse_curve("".join(f"gain_curve {v} -5 0\n" for v in (0.1, 0.2, 0.3, 0.4)), "ota1")


def test_fold_means_both_signs():
    folded = blocks.fold(((-0.3, 3000.0), (-0.1, 5000.0), (0.1, 4000.0), (0.3, 4000.0)))
    assert folded == ((0.1, 4500.0), (0.3, 3500.0))


# ---- preparing a deck ----

def test_prepare_drops_cells_and_renames_flat_probes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt int1 a b\nX1 xsc_tp 0 cap_cmim w=1u l=1u\n.ends\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/int1.spice").write_text(".subckt int1 a b\n.ends\n")
    (tmp_path / "spice/other.spice").write_text(".subckt other a\n.ends\n")
    deck = ("title\n.include spice/int1.spice\n.include spice/other.spice\n"
            "Xdut n1 n2 int1\nmeas tran m min v(xdut.xsc.tp)\nsave v(xdut.xsc.zz)\n")
    text = blocks.prepare(deck, "/h/header.spice", str(cells), root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1] == '.include "/h/header.spice"'
    assert f'.include "{tmp_path}/spice/other.spice"' in lines
    assert not any(line.startswith(".include") and "int1" in line for line in lines)
    assert "meas tran m min v(xdut.xsc_tp)" in lines
    assert "save v(xdut.xsc.zz)" in lines          # no such flat net: left alone


def test_prepare_missing_include_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.prepare("t\n.include spice/none.spice\n", "h", str(cells), root=tmp_path)


# ---- parameters ----

def test_parameters_known_answers():
    params, shown = blocks.parameters(results(), design_caps(), 27.0)
    assert params["a1"] == pytest.approx(0.25)
    assert params["b2"] == pytest.approx(0.5)
    assert params["c2"] == pytest.approx(0.25)
    # white: (9^2 + 10^2 + 2^2) uV^2 in band, x OSR per sample
    assert params["n1_white_v2"] == pytest.approx(128 * 185e-12)
    # flicker: 17 uV over 100 Hz - 10 kHz as K/f: K = 289e-12 / ln(100)
    assert params["n1_flicker_v2"] == pytest.approx(289e-12 / math.log(100))
    # int2: 4kT (Cs2y + Cs2r) / Cs2y^2 with 2 and 1 units
    kt = 1.380649e-23 * 300.15
    assert params["n2_white_v2"] == pytest.approx(4 * kt * 3 * UNIT_F / (2 * UNIT_F) ** 2, rel=1e-9)
    assert params["offset1_v"] == pytest.approx(2.5e-3)
    assert params["cmp_offset_v"] == pytest.approx(-7e-3)
    assert params["settle1"] == pytest.approx(1e-5)
    assert params["gain1"][0] == (0.02, 5000.0)
    assert shown["gain1_least_db"] == pytest.approx(60.0)


def test_parameters_sides_averaged():
    params, _ = blocks.parameters(results(cap={"ci1p_ff": 6060.0}), design_caps(), 27.0)
    assert params["a1"] == pytest.approx((1500 / 6060 + 0.25) / 2)


def test_parameters_ratio_far_from_netlist_fails():
    with pytest.raises(blocks.BlockError, match="b2"):
        blocks.parameters(results(cap={"cs2yp_ff": 550.0, "cs2yn_ff": 550.0}), design_caps(), 27.0)


def test_parameters_bad_figures_fail():
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.parameters(results(cap={"ci2n_ff": 0.0}), design_caps(), 27.0)
    with pytest.raises(blocks.BlockError, match="settle"):
        blocks.parameters(results(settle_pct=-1.0), design_caps(), 27.0)
    broken = results()
    del broken["noise"]["ktc_uvrms"]
    with pytest.raises(blocks.BlockError, match="ktc_uvrms"):
        blocks.parameters(broken, design_caps(), 27.0)


def test_run_block_missing_deck_fails(tmp_path):
    with pytest.raises((blocks.BlockError, OSError)):
        blocks.run_block("ota1", tmp_path, "h", str(tmp_path / "none.spice"), root=tmp_path)
