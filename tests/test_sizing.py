"""Tests of the FoM sizing script: peak picking and table reading."""
from pathlib import Path

import numpy as np
import pytest

from sizing.fom import TABLE_COLUMNS, TableError, load_table, loop_peaks, pick_peak

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.01


def synthetic(peak: float, xs: np.ndarray) -> np.ndarray:
    """A FoM-shaped curve (rises with the pair's area, falls as its Cgg eats beta) with its
    maximum at `peak`: x^a (1-x)^b peaks at a/(a+b)."""
    a = 3.0
    b = a * (1.0 - peak) / peak
    return xs ** a * (1.0 - xs) ** b


@pytest.mark.parametrize("peak", [0.37, 0.64, 0.78])
def test_synthetic_peak_recovered_within_one_step(peak):
    xs = np.round(np.arange(0.20, 0.901, STEP), 2)
    fom = synthetic(peak, xs)
    i = pick_peak(xs, fom, np.ones_like(xs, dtype=bool))
    assert abs(xs[i] - peak) <= STEP


def test_peak_in_both_orders():
    xs = np.round(np.arange(0.20, 0.901, STEP), 2)
    fom = synthetic(0.64, xs)
    ok = np.ones_like(xs, dtype=bool)
    i = pick_peak(xs[::-1], fom[::-1], ok)
    assert abs(xs[::-1][i] - 0.64) <= STEP


def test_constraint_moves_peak_to_the_feasible_edge():
    xs = np.round(np.arange(0.20, 0.901, STEP), 2)
    fom = synthetic(0.78, xs)
    ok = xs <= 0.55            # e.g. Cp <= 0.4 Cs1 cuts the sweep at x = 0.55
    assert xs[pick_peak(xs, fom, ok)] == pytest.approx(0.55)


def test_no_feasible_point_fails():
    xs = np.array([0.3, 0.4])
    with pytest.raises(ValueError, match="no point"):
        pick_peak(xs, np.array([1.0, 2.0]), np.array([False, False]))


@pytest.mark.parametrize("name, match", [
    ("table_empty.csv", "empty table"),
    ("table_header_only.csv", "no data rows"),
    ("table_missing_column.csv", "missing column.*cgg_f"),
    ("table_not_a_number.csv", "row 2, column gm_id: 'high' is not a number"),
])
def test_bad_tables_fail_clearly(name, match):
    with pytest.raises(TableError, match=match):
        load_table(CASES / name, TABLE_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        load_table(tmp_path / "absent.csv", TABLE_COLUMNS)


def test_loop_state_peaks_match_the_architecture():
    # architecture: y1 within +-0.34 V and y2 within +-0.25 V for a -6 dBFS tone (a1 = 0.25)
    y1, y2 = loop_peaks(n=1 << 14)
    assert 0.25 < y1 <= 0.35
    assert 0.15 < y2 <= 0.27
