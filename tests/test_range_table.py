"""Tests of tools/range_table.py (the RV4 table from make range's records)."""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import range_table  # noqa: E402


def record(offset=1.0, gain=-0.01, neg=-0.385, pos=0.39):
    figures = {name: 0.5 for name, *_ in range_table.FIGURES}
    figures.update(offset_mv=offset, gain_error_pct=gain, largest_stable_neg_v=neg, largest_stable_pos_v=pos)
    return {"figures": figures, "sndr": {"amplitude_dbfs": [-6.0, 0.0], "sndr_db": [76.5, 42.0]}}


def write(folder, offsets, corner_offset=1.0, stable=None):
    for corner in range_table.CORNERS:
        path = folder / f"corners/spec/range/{corner}/range.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record(offset=corner_offset)))
    for i, offset in enumerate(offsets, 1):
        path = folder / f"mismatch/spec/range/tt_sample_{i}/range.json"
        path.parent.mkdir(parents=True)
        neg, pos = (stable or {}).get(i, (-0.385, 0.39))
        path.write_text(json.dumps(record(offset=offset, neg=neg, pos=pos)))


def test_spread_known_answer():
    mean, sigma, low, high = range_table.spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert high == pytest.approx(2.0 + 3 * math.sqrt(2.0))
    assert low == pytest.approx(2.0 - 3 * math.sqrt(2.0))


def test_spread_needs_two():
    with pytest.raises(range_table.RangeError):
        range_table.spread([1.0])


def test_table_offsets_and_sign(tmp_path):
    write(tmp_path, [-2.0, -4.0], corner_offset=-1.25)
    text = range_table.table(tmp_path)
    assert "| offset (untrimmed) | mV | -1.250 | -1.250 | -1.250 |" in text
    row = next(line for line in text.splitlines() if line.startswith("| offset (untrimmed) | mV | -3.000"))
    assert "1.4142" in row


@pytest.mark.parametrize("stable", [{1: (-0.30, 0.39), 2: (-0.385, 0.39)}, {1: (-0.385, 0.39), 2: (-0.30, 0.39)}])
def test_narrowest_range_either_order(tmp_path, stable):
    write(tmp_path, [1.0, 2.0], stable=stable)
    assert "| narrowest stable range (either sign) | V | +-0.300 |" in range_table.table(tmp_path)


def test_missing_corner_fails(tmp_path):
    write(tmp_path, [1.0, 2.0])
    (tmp_path / "corners/spec/range/ff_hot/range.json").unlink()
    with pytest.raises(range_table.RangeError, match="missing"):
        range_table.table(tmp_path)


def test_garbled_record_fails(tmp_path):
    write(tmp_path, [1.0, 2.0])
    (tmp_path / "mismatch/spec/range/tt_sample_2/range.json").write_text("{not json")
    with pytest.raises(range_table.RangeError, match="garbled"):
        range_table.table(tmp_path)
    (tmp_path / "mismatch/spec/range/tt_sample_2/range.json").write_text(json.dumps({"figures": {"offset_mv": "x"}, "sndr": {}}))
    with pytest.raises(range_table.RangeError):
        range_table.table(tmp_path)


def test_no_samples_fails(tmp_path):
    write(tmp_path, [])
    with pytest.raises(range_table.RangeError, match="no mismatch samples"):
        range_table.table(tmp_path)


# ---- tools/plot_noise.py reads the noise bench's post.log of each corner ----
import plot_noise  # noqa: E402


def test_noise_terms_read_and_missing_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("".join(f"{name} = {i + 1.5}\n" for i, (name, _) in enumerate(plot_noise.TERMS)))
    assert plot_noise.read_terms(log)["ota1_flicker_uvrms"] == pytest.approx(3.5)
    log.write_text("ktc_uvrms = 9.3\n")
    with pytest.raises(plot_noise.NoisePlotError, match="no ota1_thermal_uvrms"):
        plot_noise.read_terms(log)
    log.write_text("ktc_uvrms = abc\n")
    with pytest.raises(plot_noise.NoisePlotError, match="not a number"):
        plot_noise.read_terms(log)
    with pytest.raises(plot_noise.NoisePlotError, match="missing"):
        plot_noise.read_terms(tmp_path / "none.log")
