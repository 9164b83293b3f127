"""SNDR and SFDR of a record (a bit stream, or v times VR) for a coherent sine,
in the band 0 .. fs/(2 OSR).

Window: Hann (periodic, length n). A coherent sine at bin k falls in bins
k-1, k, k+1 and nowhere else: those three bins are the signal.
Band: bins 3 .. n/(2 OSR). Bins 0-2 hold DC and the window's leakage of it
(an offset is not noise); for 2^19 points at 2.56 MHz they span 0-10 Hz.
Noise and distortion: every band bin but the signal's three.
Scale: P[k] = 2 |X[k]|^2 / (n sum w^2), so white noise of variance s^2 sums
to s^2 over bins 0 .. n/2 and a sine of amplitude A gives A^2/2 in its three
bins.
Record: N_RECORD = 2^19 samples (205 ms, bins of 4.88 Hz, 2048 in the band;
the sine at bin 205, 1000.98 Hz). The standard deviation of sndr_db over 32
noise seeds at -6 dBFS (`python -m model.dcsweep PARAMS --spread 32`, run
folder build/modelloop) is 0.18 dB for tests/cases/model_params_realistic.json
(14 uVrms in the band, half of it flicker), 0.23 dB for the same set with
20 uVrms, and 0.13 dB for the ideal loop with 20 uVrms of white noise. The
architecture's 2^17 points gave 0.38, 0.42 and 0.34 dB (16 seeds), and 2^18
points 0.33, 0.30 and 0.21 dB (32 seeds): over the 0.3 dB this record is
sized for.
"""

import numpy as np

N_RECORD = 2 ** 19
OSR = 128
DC_BINS = 3            # bins 0, 1, 2: DC and its Hann leakage
MIN_BAND_BINS = 32     # a band of fewer bins is too short a record to judge


class SpectrumError(ValueError):
    """A record or signal bin the spectrum cannot be measured on."""


def coherent_bin(n, fs, f_target=1e3):
    """The odd bin nearest f_target (odd: prime to a power-of-two n, so each
    period samples the sine at new phases)."""
    if n < 1 or fs <= 0 or not np.isfinite(f_target) or f_target <= 0:
        raise SpectrumError(f"no coherent bin for n={n}, fs={fs}, f_target={f_target}")
    k = int(2 * np.floor(f_target * n / fs / 2.0) + 1)
    if abs(k + 2 - f_target * n / fs) < abs(k - f_target * n / fs):
        k += 2
    return k


def sine(params, amplitude_v, n=N_RECORD, f_target=1e3):
    """A coherent sine input (differential V) of n samples at the clock
    params.fs: amplitude_v sin(2 pi k i / n), k = coherent_bin(n, fs, f_target)."""
    if not np.isfinite(amplitude_v):
        raise SpectrumError(f"amplitude must be finite, got {amplitude_v!r}")
    k = coherent_bin(n, params.fs, f_target)
    return amplitude_v * np.sin(2.0 * np.pi * k * np.arange(n) / n)


def _record(x, osr):
    """x as a finite 1-D float array long enough for a band of MIN_BAND_BINS bins."""
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record must be an array of numbers") from None
    if x.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, got shape {x.shape}")
    if x.size == 0:
        raise SpectrumError("the record is empty")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a non-finite value")
    if osr < 1:
        raise SpectrumError(f"OSR must be >= 1, got {osr}")
    if x.size // (2 * osr) < MIN_BAND_BINS:
        raise SpectrumError(f"record of {x.size} samples too short: the band needs >= "
                            f"{MIN_BAND_BINS} bins, i.e. >= {2 * osr * MIN_BAND_BINS} samples at OSR {osr}")
    return x


def power_spectrum(x):
    """P[k], k = 0 .. n/2, of the Hann-windowed record (scale in the module's docstring)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    w = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(n) / n)
    spec = np.fft.rfft(x * w)
    return 2.0 * np.abs(spec) ** 2 / (n * np.sum(w * w))


def _bins(x, signal_bin, osr):
    x = _record(x, osr)
    band = x.size // (2 * osr)
    if not isinstance(signal_bin, (int, np.integer)) or not DC_BINS + 1 <= signal_bin <= band - 1:
        raise SpectrumError(f"signal bin {signal_bin!r} must be an integer in {DC_BINS + 1} .. {band - 1}")
    return power_spectrum(x), band


def band_powers(x, signal_bin, osr=OSR):
    """(signal power, noise and distortion power) in the band, in units of x^2."""
    p, band = _bins(x, signal_bin, osr)
    signal = p[signal_bin - 1:signal_bin + 2].sum()
    rest = p[DC_BINS:signal_bin - 1].sum() + p[signal_bin + 2:band + 1].sum()
    return signal, rest


def sndr_db(x, signal_bin, osr=OSR):
    """Signal to noise and distortion in the band, dB."""
    signal, rest = band_powers(x, signal_bin, osr)
    if signal <= 0 or rest <= 0:
        raise SpectrumError(f"SNDR undefined: signal power {signal}, noise power {rest}")
    return 10.0 * np.log10(signal / rest)


def sfdr_dbc(x, signal_bin, osr=OSR):
    """Signal to the largest other component in the band, dBc. A component's
    power is the sum of three neighbouring bins (a coherent tone's Hann
    spread), with the signal's bins and DC left out."""
    p, band = _bins(x, signal_bin, osr)
    signal = p[signal_bin - 1:signal_bin + 2].sum()
    q = np.zeros_like(p)
    q[DC_BINS:band + 1] = p[DC_BINS:band + 1]
    q[signal_bin - 1:signal_bin + 2] = 0.0
    three = q[:-2] + q[1:-1] + q[2:]          # three[k - 1] = q[k-1] + q[k] + q[k+1]
    spur = three[DC_BINS - 1:band].max()      # centres k = DC_BINS .. band
    if signal <= 0 or spur <= 0:
        raise SpectrumError(f"SFDR undefined: signal power {signal}, largest spur {spur}")
    return 10.0 * np.log10(signal / spur)


def spectrum_dbfs(x, fs, full_scale_v):
    """(frequency in Hz, P in dBFS) of a record in V, full scale being a sine
    of amplitude full_scale_v (for plots). Zero bins are floored at -300 dBFS."""
    x = _record(x, 1)
    p = power_spectrum(x)
    f = np.arange(p.size) * fs / x.size
    return f, 10.0 * np.log10(np.maximum(p / (full_scale_v ** 2 / 2.0), 1e-30))
