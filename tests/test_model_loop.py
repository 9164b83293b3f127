"""Tests of the loop model (model/loop.py)."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import spectrum
from model.dcsweep import dc_point
from model.loop import (Params, ParamsError, flicker, gain_at, integrator_coefficients,
                        load_params, noise_sequences, simulate)

CASES = Path(__file__).resolve().parent / "cases"
OSR = 128
N = spectrum.N_RECORD
K = spectrum.coherent_bin(N, 2.56e6)


def inband_noise(params, amplitude_v, noise=False, seed=1):
    """(noise and distortion power in the band, V^2; v VR; y2) of a coherent sine."""
    v, _, y2 = simulate(params, spectrum.sine(params, amplitude_v, N), seed=seed, noise=noise)
    return spectrum.band_powers(v * params.vr, K)[1], v * params.vr, y2


# ---- the finite-gain integrator ----

def test_integrator_coefficients_known_answer():
    # A = 100, a = 0.25: p = 1.01 / 1.0125, g = 1 / 1.0125
    p, g = integrator_coefficients(100.0, 0.25)
    assert p == pytest.approx(1.01 / 1.0125, rel=1e-12)
    assert g == pytest.approx(1.0 / 1.0125, rel=1e-12)
    assert p < 1.0                                   # a leak, not a gain
    assert integrator_coefficients(math.inf, 0.25) == (1.0, 1.0)
    # the leak 1 - p is about a/A: doubling a doubles it
    assert (1 - integrator_coefficients(1e4, 0.5)[0]) / (1 - integrator_coefficients(1e4, 0.25)[0]) \
        == pytest.approx(2.0, rel=1e-3)


def test_gain_table_interpolates_and_holds_ends():
    table = ((0.0, 1000.0), (0.4, 100.0))
    assert gain_at(table, 0.2) == pytest.approx(550.0)
    assert gain_at(table, -0.2) == pytest.approx(550.0)     # |output|
    assert gain_at(table, 0.0) == 1000.0
    assert gain_at(table, 1.0) == 100.0                     # held beyond the table
    rising = ((0.0, 100.0), (0.4, 1000.0))
    assert gain_at(rising, 0.1) == pytest.approx(325.0)


# ---- the loop's equations and timing ----

def test_first_steps_follow_the_equations():
    # from reset y2 = 0 gives v = +1; int2 takes y1[n] (held in phase 1), not y1[n+1]
    v, y1, y2 = simulate(Params(), np.full(3, 0.2), noise=False)
    assert v[0] == 1
    assert y1[1] == pytest.approx(0.25 * (0.2 - 0.5))
    assert y2[1] == pytest.approx(0.5 * 0.0 - 0.25 * 0.5)          # -0.125, not -0.1625
    assert v[1] == -1
    assert y1[2] == pytest.approx(y1[1] + 0.25 * (0.2 + 0.5))
    assert y2[2] == pytest.approx(y2[1] + 0.5 * y1[1] + 0.25 * 0.5)


def test_first_step_with_finite_gain_and_settling():
    a = Params(gain1=((0.0, 50.0),), gain2=((0.0, 20.0),), settle1=0.01, settle2=0.02)
    _, y1, y2 = simulate(a, np.full(2, 0.2), noise=False)
    g1 = 1.0 / (1.0 + 1.25 / 50.0)             # int1: a = Cs1/Ci1 = 0.25
    g2 = 1.0 / (1.0 + 1.75 / 20.0)             # int2: a = (Cs2y + Cs2r)/Ci2 = 0.75
    assert y1[1] == pytest.approx(0.99 * g1 * 0.25 * (0.2 - 0.5), rel=1e-12)
    assert y2[1] == pytest.approx(0.98 * g2 * (-0.25 * 0.5), rel=1e-12)


def test_gain_is_taken_at_the_present_output():
    # y1[1] = -0.073 V; the second step leaks with A1(|y1[1]|) = 50 - 100 |y1[1]| = 42.7
    a = Params(gain1=((0.0, 50.0), (0.4, 10.0)))
    _, y1, _ = simulate(a, np.full(3, 0.2), noise=False)
    p0, g0 = integrator_coefficients(50.0, 0.25)
    assert y1[1] == pytest.approx(g0 * 0.25 * (0.2 - 0.5), rel=1e-12)
    p, g = integrator_coefficients(50.0 - 100.0 * abs(y1[1]), 0.25)
    assert y1[2] == pytest.approx(p * y1[1] + g * 0.25 * (0.2 + 0.5), rel=1e-12)


def test_dc_input_sign():
    for u in (0.25, -0.25):
        v, _, _ = simulate(Params(), np.full(4096, u), noise=False)
        assert v[256:].mean() * 0.5 == pytest.approx(u, abs=2e-3)


# ---- the ideal loop against the textbook ----

def test_ideal_loop_quantisation_noise_is_textbook():
    """Schreier and Temes, 'Understanding Delta-Sigma Data Converters', ch. 2 (MOD2)
    and ch. 4: a second-order loop with NTF = (1 - z^-1)^2 has in-band
    quantisation noise pi^4 / (5 OSR^5) * sigma_e^2. Linearised quantiser:
    v VR = k y2 + e. This loop's filter is (0.25 z^-1 - 0.125 z^-2)/(1 - z^-1)^2
    from v VR to -y2, so k = 8 V/V gives NTF = (1 - z^-1)^2 exactly. The two
    levels +-VR are a step Delta = 2 VR = 1 V apart: sigma_e^2 = Delta^2/12.
    The linear model holds best for small inputs: at -20 dBFS the textbook
    figure with Delta^2/12 (run: -0.1 dB); at -6 dBFS |k y2| reaches 2 V, e is
    no longer uniform, and the same formula with the measured variance of
    e = v VR - 8 y2 (run: +1.2 dB)."""
    textbook = math.pi ** 4 / (5 * OSR ** 5)
    noise, _, _ = inband_noise(Params(), 0.05)
    assert abs(10 * math.log10(noise / (textbook * 1.0 ** 2 / 12))) < 2.0
    noise, out, y2 = inband_noise(Params(), 0.25)
    e = out - 8.0 * y2
    assert abs(10 * math.log10(noise / (textbook * np.var(e)))) < 2.0
    assert 0.5 < math.sqrt(12 * np.var(e)) < 2.0       # the effective step stays near 2 VR


def test_finite_gain_raises_inband_noise():
    ideal, _, _ = inband_noise(Params(), 0.05)
    low = Params(gain1=((0.0, 31.6),), gain2=((0.0, 31.6),))         # 30 dB
    high = Params(gain1=((0.0, 1e4),), gain2=((0.0, 1e4),))          # 80 dB
    assert 10 * math.log10(inband_noise(low, 0.05)[0] / ideal) > 3.0  # run: +5.9 dB
    assert abs(10 * math.log10(inband_noise(high, 0.05)[0] / ideal)) < 0.5


def test_finite_gain_dc_error_is_mean_y1_over_a():
    # with A1 finite, the DC balance of int1 gives v VR = u - mean(y1)/A1 and
    # int2 (ideal) gives mean(y1) = (c2/b2) v VR: v VR = u / (1 + 0.5/A1)
    a = 1000.0
    for u in (0.25, -0.25):
        avg = dc_point(Params(gain1=((0.0, a),)), u, noise=False)[0]
        assert avg == pytest.approx(u / (1 + 0.5 / a), abs=5e-6)    # error 125 uV


def test_offsets_move_the_dc_transfer_as_theory_says():
    for off in (0.005, -0.005):
        for u in (0.1, -0.3):
            avg = dc_point(Params(offset1_v=off), u, noise=False)[0]
            assert avg - u == pytest.approx(off, abs=2e-5)      # input offset, sign included
    # a comparator offset is shaped by both integrators: only weakly seen at DC
    for c in (0.02, -0.02):
        avg = dc_point(Params(cmp_offset_v=c), 0.1, noise=False)[0]
        assert abs(avg - 0.1) < 5e-5


# ---- noise ----

def test_flicker_psd_is_k_over_f():
    # one-sided PSD K/f: each decade holds K ln 10 (within 1 dB), averaged over 8 seeds
    k_v2, fs, n = 1e-11, 2.56e6, 2 ** 17
    f = np.arange(n // 2 + 1) * fs / n
    psd = np.zeros(f.size)
    for seed in range(8):
        x = flicker(np.random.default_rng(seed), n, k_v2, fs)
        psd += 2.0 * np.abs(np.fft.rfft(x)) ** 2 / (n * fs) / 8
    for lo, hi in ((100.0, 1e3), (1e3, 1e4)):
        band = (f >= lo) & (f < hi)
        power = psd[band].sum() * fs / n
        assert abs(10 * math.log10(power / (k_v2 * math.log(10)))) < 1.0


def test_white_noise_enters_at_the_input_with_its_variance():
    # sigma^2 = 1e-6 V^2 a sample: sigma^2/OSR in the band, less the 5 bins
    # the measurement leaves out; quantisation noise added from the ideal run
    sigma2 = 1e-6
    q, _, _ = inband_noise(Params(), 0.25)
    noise, _, _ = inband_noise(Params(n1_white_v2=sigma2), 0.25, noise=True)
    band = N // (2 * OSR)
    expected = sigma2 * 2 * (band - 5) / N + q
    assert abs(10 * math.log10(noise / expected)) < 0.3
    # at int2's input the same noise, referred to u, is shaped by int1 as
    # (1 - z^-1)/a1: (pi/OSR)^2 / (3 a1^2) in the band, -25 dB (run: -26.6 dB)
    second, _, _ = inband_noise(Params(n2_white_v2=sigma2), 0.25, noise=True)
    assert 20 < 10 * math.log10((noise - q) / (second - q)) < 30


def test_noise_is_seeded():
    p = load_params(CASES / "model_params_realistic.json")
    u = spectrum.sine(p, 0.25, 8192)
    a = simulate(p, u, seed=3)[0]
    assert np.array_equal(a, simulate(p, u, seed=3)[0])
    assert not np.array_equal(a, simulate(p, u, seed=4)[0])
    n1, n2 = noise_sequences(p, 8192, seed=3)
    assert np.array_equal(n1, noise_sequences(p, 8192, seed=3)[0])
    assert np.std(n1) > 0 and np.std(n2) > 0


# ---- bad parameters and inputs ----

@pytest.mark.parametrize("fields", [
    {"a1": 0.0}, {"a1": -0.25}, {"b2": float("nan")}, {"vr": float("inf")},
    {"fs": 0.0}, {"gain1": ()}, {"gain1": ((0.0, float("nan")),)}, {"gain2": ((0.0, -10.0),)},
    {"gain1": ((0.2, 100.0), (0.1, 50.0))}, {"gain1": ((0.0, math.inf), (0.4, 100.0))},
    {"gain1": "high"}, {"gain1": ((0.0, "lots"),)}, {"n1_white_v2": -1e-9},
    {"n2_flicker_v2": -1e-12}, {"settle1": 1.0}, {"settle2": -0.1}, {"offset1_v": "2 mV"},
    {"cmp_offset_v": True},
])
def test_bad_params_fail(fields):
    with pytest.raises(ParamsError):
        Params(**fields)


def test_params_json(tmp_path):
    ideal = load_params(CASES / "model_params_ideal.json")
    assert ideal == Params()
    real = load_params(CASES / "model_params_realistic.json")
    assert 60 <= 20 * math.log10(real.gain1[0][1]) <= 75
    assert 20 * math.log10(real.gain1[0][1] / gain_at(real.gain1, 0.4)) == pytest.approx(10, abs=1)
    # n1: ~10 uVrms white in the band (sigma^2 / OSR), ~10 uVrms flicker in 100 Hz-10 kHz
    assert math.sqrt(real.n1_white_v2 / OSR) == pytest.approx(10e-6, rel=0.1)
    assert math.sqrt(real.n1_flicker_v2 * math.log(100)) == pytest.approx(10e-6, rel=0.1)
    bad = tmp_path / "bad.json"
    bad.write_text('{"a1": 0.25, "a_one": 0.3}')
    with pytest.raises(ParamsError, match="unknown"):
        load_params(bad)
    bad.write_text('{"a1": 0.25,')
    with pytest.raises(ParamsError, match="not JSON"):
        load_params(bad)
    bad.write_text('[0.25]')
    with pytest.raises(ParamsError):
        load_params(bad)
    with pytest.raises(ParamsError, match="no such"):
        load_params(tmp_path / "missing.json")


@pytest.mark.parametrize("u", [[], [0.1, float("nan")], [[0.1, 0.2]], ["a"], [math.inf]])
def test_bad_input_fails(u):
    with pytest.raises(ParamsError):
        simulate(Params(), u)


def test_params_must_be_params():
    with pytest.raises(ParamsError):
        simulate({"a1": 0.25}, np.zeros(10))
