"""Tests of the conversion measurement (benches/modmeas.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modmeas  # noqa: E402


def ideal_loop(u, cycles=200):
    """The architecture's loop equations, stepped: the bits of an ideal Mimbit."""
    y1 = y2 = 0.0
    bits = []
    for _ in range(cycles):
        v = 1 if y2 >= 0 else -1
        bits.append((v + 1) // 2)
        y1, y2 = y1 + 0.25 * (u - v * 0.5), y2 + 0.5 * y1 - 0.125 * v
    return np.array(bits)


def test_known_average_of_ideal_loop():
    # +0.1 V: the sinc2 of the ideal loop's first 200 bits reads 0.10004 V
    assert modmeas.sinc2_average(ideal_loop(0.1)) == pytest.approx(0.1, abs=1e-4)
    assert modmeas.sinc2_average(ideal_loop(-0.1)) == pytest.approx(-0.1, abs=1e-4)


def test_all_ones_is_plus_vref_and_sign():
    ones = np.ones(200, int)
    assert modmeas.sinc2_average(ones) == pytest.approx(0.5)
    assert modmeas.sinc2_average(1 - ones) == pytest.approx(-0.5)
    # three ones in four: 0.5 * (3 - 1) / 4 = 0.25 V (a factor of 2 or a sign would show)
    pattern = np.tile([1, 1, 1, 0], 50)
    assert modmeas.sinc2_average(pattern) == pytest.approx(0.25, abs=0.002)
    assert modmeas.error_pct_fs(0.26, 0.25) == pytest.approx(2.0)
    assert modmeas.error_pct_fs(0.24, 0.25) == pytest.approx(-2.0)


def test_skip_leaves_out_the_first_bits():
    bits = np.ones(200, int)
    bits[:8] = 0
    assert modmeas.sinc2_average(bits) == pytest.approx(0.5)


def test_worst_in_both_orders():
    assert modmeas.worst({"pos": 0.1, "neg": -0.3}) == -0.3
    assert modmeas.worst({"neg": -0.3, "pos": 0.1}) == -0.3
    assert modmeas.worst({"pos": 0.4, "neg": -0.3}) == 0.4
    assert modmeas.worst({"neg": -0.3, "pos": 0.4}) == 0.4


def waves(bits, ready_at, vddd=1.2, period=100e-9):
    """Step waveforms: DOUT carries one bit a period, READY rises at bit ready_at."""
    times = np.arange(len(bits) * 10) * period / 10
    dout = np.repeat(np.asarray(bits, float) * vddd, 10)
    ready = np.repeat((np.arange(len(bits)) >= ready_at) * vddd, 10)
    samples = (np.arange(len(bits)) + 0.5) * period
    return times, dout, ready, samples


def test_bits_after_ready():
    bits = np.tile([1, 0, 0], 80)
    times, dout, ready, samples = waves(bits, 30)
    got, first = modmeas.bits_after_ready(times, dout, ready, samples, 1.2)
    assert first == 30
    assert list(got[:6]) == [1, 0, 0, 1, 0, 0]


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(modmeas.MeasureError):
        modmeas.sinc2_average(np.ones(150, int))          # too few bits
    with pytest.raises(modmeas.MeasureError):
        modmeas.sinc2_average(np.full(200, 2))            # not bits
    with pytest.raises(modmeas.MeasureError):
        modmeas.worst({})
    with pytest.raises(modmeas.MeasureError):
        modmeas.worst({"pos": float("nan")})
    times, dout, ready, samples = waves(np.ones(240, int), 10)
    with pytest.raises(modmeas.MeasureError):
        modmeas.bits_after_ready(times, dout, np.zeros_like(ready), samples, 1.2)   # READY never rose
    half = dout.copy()
    half[300:] = 0.6
    with pytest.raises(modmeas.MeasureError):
        modmeas.bits_after_ready(times, half, ready, samples, 1.2)                  # DOUT undecided
    with pytest.raises(modmeas.MeasureError):
        modmeas.bits_after_ready(times[:5], dout, ready, samples, 1.2)              # unequal lengths
    bad = dout.copy()
    bad[7] = np.nan
    with pytest.raises(modmeas.MeasureError):
        modmeas.bits_after_ready(times, bad, ready, samples, 1.2)                   # not a number
