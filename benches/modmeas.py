"""Measurements of the whole-modulator conversion bench (benches/mod.py).

The macro's output is judged as the specification states it: a sinc2
average over 192 of the first 200 cycles after READY (a sinc2 of length
96, skipping 8 cycles), as a voltage, against the applied differential
input; the error is in % of full scale (0.5 V), and the worse of the
inputs is the figure.
"""

import numpy as np

FULL_SCALE = 0.5   # V, differential: +-0.5 V
VREF = 0.5         # V, VREFP - VREFN: one bit is worth +-VREF
SKIP = 8           # cycles after READY left out (the loop leaves reset)
LENGTH = 96        # length of each sinc1 section of the sinc2
CYCLES = 200       # the first 200 cycles after READY


class MeasureError(Exception):
    pass


def sinc2_weights(length=LENGTH):
    """Triangular weights of a sinc2 of the given section length (2*length - 1 taps)."""
    return np.convolve(np.ones(length), np.ones(length))


def bits_after_ready(times, dout, ready, samples, vddd):
    """The bits at the sample times (the end of each phase 1) from READY on.

    times, dout, ready: the simulated waveforms; samples: the times at which
    DOUT is read. A level that is neither within 10% of a rail nor a clean
    READY is an error, never a guess.
    """
    times, dout, ready = (np.asarray(a, float) for a in (times, dout, ready))
    if times.size < 2 or dout.shape != times.shape or ready.shape != times.shape:
        raise MeasureError("the waveforms are missing or of unequal length")
    if np.any(~np.isfinite(dout)) or np.any(~np.isfinite(ready)) or np.any(np.diff(times) <= 0):
        raise MeasureError("the waveforms hold a non-number or times that do not increase")
    samples = np.asarray(samples, float)
    if samples.size == 0 or samples[-1] > times[-1] or samples[0] < times[0]:
        raise MeasureError("the sample times lie outside the simulated time")
    level = np.interp(samples, times, dout) / vddd
    flag = np.interp(samples, times, ready) / vddd
    if np.any((flag > 0.1) & (flag < 0.9)):
        at = int(np.argmax((flag > 0.1) & (flag < 0.9)))
        raise MeasureError(f"READY is at {flag[at]:.2f} of VDDD at sample {at}: not a logic level")
    start = np.flatnonzero(flag >= 0.9)
    if start.size == 0:
        raise MeasureError("READY never rose")
    first = int(start[0])
    if np.any(flag[first:] < 0.9):
        raise MeasureError("READY fell again after it rose")
    level = level[first:]
    bad = (level > 0.1) & (level < 0.9)
    if np.any(bad):
        at = int(np.argmax(bad))
        raise MeasureError(f"DOUT is at {level[at]:.2f} of VDDD at bit {at} after READY: not a logic level")
    return (level >= 0.9).astype(int), first


def sinc2_average(bits, skip=SKIP, length=LENGTH, cycles=CYCLES):
    """The sinc2 average of the first `cycles` bits after READY, as a voltage."""
    bits = np.asarray(bits)
    if bits.size < cycles:
        raise MeasureError(f"only {bits.size} bits after READY; the average needs {cycles}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bit stream holds values other than 0 and 1")
    weights = sinc2_weights(length)
    if skip + weights.size > cycles:
        raise MeasureError("the sinc2 does not fit in the cycles given")
    signs = 2.0 * bits[skip:skip + weights.size] - 1.0
    return VREF * float(np.dot(weights, signs) / weights.sum())


def error_pct_fs(estimate, applied):
    """Conversion error in % of full scale, signed: estimate minus applied."""
    return 100.0 * (estimate - applied) / FULL_SCALE


def worst(errors):
    """The error of largest magnitude, with its sign, of {name: error}."""
    if not errors:
        raise MeasureError("no conversion to judge")
    values = list(errors.values())
    if any(not np.isfinite(value) for value in values):
        raise MeasureError("a conversion gave no number")
    return max(values, key=abs)
