"""Tests of the spectrum measurement (model/spectrum.py)."""

import math

import numpy as np
import pytest

from model import spectrum
from model.loop import Params

N = spectrum.N_RECORD
BAND = N // (2 * spectrum.OSR)
K = spectrum.coherent_bin(N, 2.56e6)


def tone(amplitude, k=K, n=N):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n)


def test_coherent_bin_and_sine():
    assert spectrum.coherent_bin(2 ** 19, 2.56e6) == 205            # 1000.98 Hz
    assert spectrum.coherent_bin(2 ** 17, 2.56e6) == 51             # 996.1 Hz (the architecture's)
    assert spectrum.coherent_bin(2 ** 19, 2.56e6, 5e3) == 1025
    u = spectrum.sine(Params(), 0.25, 4096)
    assert u.max() == pytest.approx(0.25, rel=1e-3)
    assert np.argmax(np.abs(np.fft.rfft(u))) == spectrum.coherent_bin(4096, 2.56e6)


def test_sine_power_is_half_amplitude_squared():
    signal, rest = spectrum.band_powers(tone(0.25) + 1e-9 * np.cos(np.arange(N)), K)
    assert signal == pytest.approx(0.25 ** 2 / 2, rel=1e-9)


@pytest.mark.parametrize("sigma", [10e-6, 30e-6])
def test_sndr_of_sine_plus_white_noise(sigma):
    # white noise of variance s^2 puts 2 s^2/N in each bin; the band counts
    # bins 3 .. BAND less the signal's three
    x = tone(0.25) + sigma * np.random.default_rng(7).standard_normal(N)
    expected = 10 * math.log10((0.25 ** 2 / 2) / (sigma ** 2 * 2 * (BAND - 5) / N))
    assert spectrum.sndr_db(x, K) == pytest.approx(expected, abs=0.3)
    # a noise power twice as large is 3 dB off: caught
    assert abs(spectrum.sndr_db(x, K) - (expected - 3.01)) > 2.5


def test_dc_is_not_noise_and_scale_does_not_matter():
    x = tone(0.25) + 20e-6 * np.random.default_rng(3).standard_normal(N)
    base = spectrum.sndr_db(x, K)
    assert spectrum.sndr_db(x + 0.1, K) == pytest.approx(base, abs=0.01)
    assert spectrum.sndr_db(3 * x, K) == pytest.approx(base, abs=1e-9)


def test_harmonic_counts_in_sndr_and_sets_sfdr():
    x = tone(0.25) + tone(0.25e-4, 3 * K)                 # third harmonic at -80 dBc
    assert spectrum.sfdr_dbc(x, K) == pytest.approx(80.0, abs=0.01)
    assert spectrum.sndr_db(x, K) == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("second,third,expected", [(1e-3, 1e-4, 60.0), (1e-4, 1e-3, 60.0),
                                                   (10 ** -3.5, 1e-4, 70.0), (1e-4, 10 ** -3.5, 70.0)])
def test_sfdr_picks_the_larger_spur(second, third, expected):
    x = tone(1.0) + tone(second, 2 * K) + tone(third, 3 * K) \
        + 1e-7 * np.random.default_rng(1).standard_normal(N)
    assert spectrum.sfdr_dbc(x, K) == pytest.approx(expected, abs=0.05)


def test_out_of_band_tone_is_ignored():
    x = tone(0.25) + tone(0.01, BAND + 50) + 1e-6 * np.random.default_rng(2).standard_normal(N)
    clean = tone(0.25) + 1e-6 * np.random.default_rng(2).standard_normal(N)
    assert spectrum.sfdr_dbc(x, K) == pytest.approx(spectrum.sfdr_dbc(clean, K), abs=0.1)


@pytest.mark.parametrize("record", [[], [0.1] * 8192 + [float("nan")], [0.0] * 8191 + [math.inf],
                                    np.ones(4095), np.ones((2, 8192)), ["x"] * 8192])
def test_bad_record_fails(record):
    for f in (spectrum.sndr_db, spectrum.sfdr_dbc):
        with pytest.raises(spectrum.SpectrumError):
            f(record, 5)


@pytest.mark.parametrize("k", [0, 3, BAND, BAND + 10, 51.0])
def test_signal_bin_outside_the_band_fails(k):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(0.25), k)


def test_no_signal_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(N), K)
