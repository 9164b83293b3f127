"""Tests of the DC sweep, stable range and amplitude sweep (model/dcsweep.py)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import dcsweep
from model.loop import Params, ParamsError

CASES = Path(__file__).resolve().parent / "cases"


def test_sinc2_average_known_answers():
    n = dcsweep.N_DC
    assert dcsweep.sinc2_average(np.ones(n), 0.5) == pytest.approx(0.5)
    assert dcsweep.sinc2_average(-np.ones(n), 0.5) == pytest.approx(-0.5)
    # three of four bits +1: 0.5 (3 - 1)/4 = 0.25 V
    assert dcsweep.sinc2_average(np.resize([1, 1, 1, -1], n), 0.5) == pytest.approx(0.25, abs=1e-6)
    # the first SKIP_DC samples do not count
    v = np.ones(n)
    v[:dcsweep.SKIP_DC] = -1
    assert dcsweep.sinc2_average(v, 0.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        dcsweep.sinc2_average(np.ones(n - 1), 0.5)
    with pytest.raises(ValueError):
        dcsweep.sinc2_average(np.r_[np.ones(n - 1), np.nan], 0.5)


def test_line_figures_known_answers():
    x = np.array([-0.2, 0.0, 0.2])
    # 1.02 x - 4 mV: +2 % gain, -4 mV offset, no INL
    y = 1.02 * x - 0.004
    assert dcsweep.offset_v(x, y) == pytest.approx(-0.004)
    assert dcsweep.gain_error_pct(x, y) == pytest.approx(2.0)
    assert dcsweep.inl_pct_fs(x, y, 0.5) == pytest.approx(0.0, abs=1e-9)
    assert dcsweep.gain_error_pct(x, 0.98 * x) == pytest.approx(-2.0)
    # the middle point 3 mV high: line x + 1 mV, residuals -1, +2, -1 mV: INL 0.4 % of 0.5 V
    y = x + np.array([0.0, 0.003, 0.0])
    assert dcsweep.offset_v(x, y) == pytest.approx(0.001)
    assert dcsweep.gain_error_pct(x, y) == pytest.approx(0.0, abs=1e-9)
    assert dcsweep.inl_pct_fs(x, y, 0.5) == pytest.approx(0.4)
    assert dcsweep.inl_pct_fs(x, x - np.array([0.0, 0.003, 0.0]), 0.5) == pytest.approx(0.4)
    for bad in ((x[:2], y[:2]), (x, y[:2]), (x, np.r_[y[:2], np.nan]), (np.zeros(3), y)):
        with pytest.raises(ValueError):
            dcsweep.gain_error_pct(*bad)


@pytest.mark.parametrize("peaks,ok", [((0.3, 0.6), True), ((1.2, 0.6), False), ((0.6, 1.2), False),
                                      ((0.6, 0.3), True)])
def test_stable_needs_both_states_bounded(peaks, ok):
    assert dcsweep.stable(Params(), 0.2, 0.2, *peaks, zero_average=0.0) is ok


def test_stable_needs_tracking():
    p = Params()
    assert dcsweep.stable(p, 0.2, 0.2049, 0.3, 0.3, zero_average=0.0)
    assert not dcsweep.stable(p, 0.2, 0.2051, 0.3, 0.3, zero_average=0.0)     # 1 % FS = 5 mV
    assert not dcsweep.stable(p, 0.2, 0.1949, 0.3, 0.3, zero_average=0.0)
    assert dcsweep.stable(p, 0.2, 0.2060, 0.3, 0.3, zero_average=0.003)       # offset taken out


def test_stable_mask_keeps_the_run_around_zero():
    sweep = {"input": np.array([-0.5, -0.25, 0.0, 0.25, 0.5]),
             "average": np.array([-0.5, -0.25, 0.0, 0.25, 0.5]),
             "y1_peak": np.full(5, 0.3), "y2_peak": np.array([0.3, 2.0, 0.3, 0.3, 0.3])}
    assert list(dcsweep.stable_mask(Params(), sweep)) == [False, False, True, True, True]
    sweep["input"] = sweep["input"][::-1]
    with pytest.raises(ValueError):
        dcsweep.stable_mask(Params(), sweep)


def test_ideal_loop_dc_transfer_and_range():
    sweep = dcsweep.dc_sweep(Params(), inputs=(-0.3, -0.1, 0.0, 0.1, 0.3), noise=False)
    assert np.allclose(sweep["average"], sweep["input"], atol=1e-6)
    assert np.all(sweep["y1_peak"] > 0.1)
    # a larger input takes y1 further (RV4: y1 passes 0.34 V above about 0.3 V DC)
    assert sweep["y1_peak"][-1] > sweep["y1_peak"][3] and sweep["y1_peak"][-1] > 0.34
    lo, hi = dcsweep.largest_stable_input(Params(), step_v=0.02, noise=False)
    # run at 5 mV steps: -0.46 / +0.44 V, where y2 passes 1 V
    assert -0.48 <= lo <= -0.40 and 0.40 <= hi <= 0.48
    lo2, hi2 = dcsweep.largest_stable_input(Params(), step_v=0.02, noise=False, state_limit_v=0.5)
    assert -lo2 < -lo and hi2 < hi


def test_input_offset_sets_the_sweep_offset():
    for off in (0.004, -0.004):
        sweep = dcsweep.dc_sweep(Params(offset1_v=off), inputs=(-0.2, 0.0, 0.2), noise=False)
        assert dcsweep.offset_v(sweep["input"], sweep["average"]) == pytest.approx(off, abs=2e-5)


def test_sndr_rises_with_amplitude_where_noise_dominates():
    # 20 uVrms white in the band: -6 dBFS gives ~78 dB; 14 dB less signal, ~14 dB less SNDR
    p = Params(n1_white_v2=128 * 20e-6 ** 2)
    s6, s20 = dcsweep.sndr_vs_amplitude(p, (-6.0, -20.0))
    assert 77.0 < s6 < 79.0
    assert s6 - s20 == pytest.approx(14.0, abs=1.0)


def test_sndr_spread_over_seeds_is_small():
    # the estimate's own spread with 20 uVrms in the band, 8 seeds (the recorded
    # run with 32 seeds: build/notes/modelloop.md)
    mean, std = dcsweep.sndr_spread(Params(n1_white_v2=128 * 20e-6 ** 2), range(1, 9))
    assert std < 0.3


def test_bad_sweep_input_fails():
    for inputs in ((), (0.1, float("nan"))):
        with pytest.raises(ParamsError):
            dcsweep.dc_sweep(Params(), inputs=inputs)
    with pytest.raises(ValueError):
        dcsweep.largest_stable_input(Params(), step_v=0.0)


def test_main_prints_name_number_lines(capsys):
    assert dcsweep.main([str(CASES / "model_params_ideal.json")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    figures = {}
    for line in lines:
        m = re.fullmatch(r"(\S+) = (\S+)", line)
        assert m, line
        figures[m.group(1)] = float(m.group(2))
    assert math.isfinite(figures["sndr_db"]) and figures["sndr_db"] > 80
    assert abs(figures["offset_mv"]) < 0.01
    assert figures["largest_stable_pos_v"] > 0.4 and figures["largest_stable_neg_v"] < -0.4


def test_main_fails_on_bad_file(tmp_path):
    with pytest.raises(ParamsError):
        dcsweep.main([str(tmp_path / "missing.json")])
    bad = tmp_path / "bad.json"
    bad.write_text('{"a1": -1}')
    with pytest.raises(ParamsError):
        dcsweep.main([str(bad)])
