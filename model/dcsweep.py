"""The model's DC transfer and range (design review RV4), its state peaks and
its SNDR against input amplitude, for one parameter set.

DC transfer: at each DC input u the loop runs N_DC cycles from reset; the
output is the sinc2 average (triangular weights, 2 L - 1 = 32,767 samples)
of v VR after the first SKIP_DC cycles. Every point uses the same noise seed,
so the noise moves every point alike (an offset) rather than adding to the
nonlinearity. Offset, gain error and INL come from the least-squares line
through the stable points; INL and errors are in % of full scale (VR, the
+-0.5 V full scale of the specification).

    python -m model.dcsweep PARAMS.json [--seed N] [--no-noise] [--spread N]

prints each figure as a "name = number" line.
"""

import argparse
import sys

import numpy as np

from model import spectrum
from model.loop import ParamsError, load_params, simulate

SKIP_DC = 256                         # cycles left out after reset
SINC2_L = 2 ** 14                     # sinc2 length: weights 1, 2, .., L, .., 2, 1
N_DC = SKIP_DC + 2 * SINC2_L - 1      # cycles a DC point runs
DC_INPUTS = tuple(np.round(np.linspace(-0.5, 0.5, 41), 6))   # 25 mV steps
STABLE_STEP_V = 5e-3
STATE_LIMIT_V = 1.0
# The swing over which the OTAs' gain is measured in the block runs
# (benches/ota1.sp, ota2.sp: the last 42.5 mV step of the sweep to +-0.51 V
# is centred on 0.489 V); the model holds the end gain beyond it. The range
# bench (model/range.py) and the datasheet's plot judge stability with it.
MEASURED_SWING_V = 0.489
TRACK_LIMIT_PCT_FS = 1.0
AMPLITUDES_DBFS = (-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, 0.0)


def sinc2_average(v, vr, skip=SKIP_DC, length=SINC2_L):
    """The sinc2 (triangular) average of v VR over 2 length - 1 samples after skip."""
    v = np.asarray(v, dtype=float)
    need = skip + 2 * length - 1
    if v.ndim != 1 or v.size < need or not np.all(np.isfinite(v)):
        raise ValueError(f"sinc2 average needs a finite record of >= {need} samples, got {v.size}")
    i = np.arange(2 * length - 1)
    w = np.minimum(i + 1, 2 * length - 1 - i).astype(float)
    return vr * float(np.sum(w * v[skip:need]) / w.sum())


def dc_point(params, u, seed=1, noise=True, n=N_DC):
    """(sinc2 average in V, peak |y1|, peak |y2|) of one DC input u (V) over n cycles from reset."""
    v, y1, y2 = simulate(params, np.full(n, float(u)), seed=seed, noise=noise)
    return sinc2_average(v, params.vr), float(np.abs(y1).max()), float(np.abs(y2).max())


def dc_sweep(params, inputs=DC_INPUTS, seed=1, noise=True):
    """The DC transfer and state peaks over the inputs: a dict of arrays
    input, average, y1_peak, y2_peak (V)."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ParamsError("DC inputs must be a non-empty list of finite voltages")
    rows = np.array([dc_point(params, u, seed, noise) for u in inputs])
    return {"input": inputs, "average": rows[:, 0], "y1_peak": rows[:, 1], "y2_peak": rows[:, 2]}


def _fit(inputs, averages):
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(averages, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"inputs and averages must be 1-D of one length, got {x.shape} and {y.shape}")
    if x.size < 3 or np.ptp(x) == 0:
        raise ValueError(f"a line fit needs >= 3 distinct inputs, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("inputs and averages must be finite")
    dx = x - x.mean()
    slope = np.sum(dx * (y - y.mean())) / np.sum(dx * dx)
    intercept = y.mean() - slope * x.mean()
    return slope, intercept, y - (slope * x + intercept)


def offset_v(inputs, averages):
    """The best-fit line's value at zero input, V."""
    return float(_fit(inputs, averages)[1])


def gain_error_pct(inputs, averages):
    """(slope of the best-fit line - 1) in %."""
    return float(100.0 * (_fit(inputs, averages)[0] - 1.0))


def inl_pct_fs(inputs, averages, full_scale_v):
    """The largest distance from the best-fit line, % of full scale."""
    if not full_scale_v > 0:
        raise ValueError(f"full scale must be > 0, got {full_scale_v!r}")
    return float(100.0 * np.abs(_fit(inputs, averages)[2]).max() / full_scale_v)


def stable(params, u, average, y1_peak, y2_peak, zero_average,
           state_limit_v=STATE_LIMIT_V, track_pct_fs=TRACK_LIMIT_PCT_FS):
    """A DC input u is stable when, over its N_DC cycles from reset,
    - the states stay bounded: peak |y1| and |y2| <= state_limit_v (1.0 V
      differential by default: +-0.5 V per side about the 0.6 V output
      common mode, which neither OTA holds at any corner; the model itself
      does not clip), and
    - the average tracks the input: |average - u - zero_average| <= track_pct_fs
      % of full scale (1 % FS = 5 mV by default), zero_average being the
      average at u = 0 (the offset)."""
    track = abs(average - u - zero_average) <= track_pct_fs / 100.0 * params.vr
    return bool(y1_peak <= state_limit_v and y2_peak <= state_limit_v and track)


def largest_stable_input(params, step_v=STABLE_STEP_V, seed=1, noise=True,
                         state_limit_v=STATE_LIMIT_V, track_pct_fs=TRACK_LIMIT_PCT_FS):
    """(most negative, most positive) DC input that is stable (see `stable`)
    with every grid input between it and zero stable too; the grid runs from
    0 in steps of step_v up to full scale (VR). Raises if zero itself is not stable."""
    if not 0 < step_v <= params.vr / 4:
        raise ValueError(f"step must be in (0, VR/4], got {step_v!r}")
    zero = dc_point(params, 0.0, seed, noise)
    if not stable(params, 0.0, *zero, zero_average=zero[0],
                  state_limit_v=state_limit_v, track_pct_fs=track_pct_fs):
        raise ValueError(f"the loop is not stable at zero input (peaks {zero[1]:.3g}, {zero[2]:.3g} V)")
    ends = []
    for sign in (-1.0, 1.0):
        last = 0.0
        for k in range(1, int(round(params.vr / step_v)) + 1):
            u = sign * k * step_v
            point = dc_point(params, u, seed, noise)
            if not stable(params, u, *point, zero_average=zero[0],
                          state_limit_v=state_limit_v, track_pct_fs=track_pct_fs):
                break
            last = u
        ends.append(last)
    return ends[0], ends[1]


def stable_mask(params, sweep, state_limit_v=STATE_LIMIT_V, track_pct_fs=TRACK_LIMIT_PCT_FS):
    """Which sweep points lie in the stable range: stable (as `stable`, with
    the average at 0 V) and every sweep input between them and 0 V stable too
    (a stable point beyond an unstable one, such as an input exactly at full
    scale, is left out). The sweep's inputs must increase and hold 0 V."""
    inputs = sweep["input"]
    zero = np.flatnonzero(inputs == 0.0)
    if zero.size != 1 or np.any(np.diff(inputs) <= 0):
        raise ValueError("the DC sweep's inputs must increase and hold 0 V once")
    z = sweep["average"][zero[0]]
    ok = np.array([stable(params, u, a, p1, p2, z, state_limit_v, track_pct_fs)
                   for u, a, p1, p2 in zip(inputs, sweep["average"],
                                           sweep["y1_peak"], sweep["y2_peak"])])
    run = np.zeros(ok.size, dtype=bool)
    for order in (range(zero[0], ok.size), range(zero[0], -1, -1)):
        for i in order:
            if not ok[i]:
                break
            run[i] = True
    return run


def tone(params, amplitude_dbfs, seed=1, noise=True, n=spectrum.N_RECORD):
    """(sndr_db, sfdr_dbc, peak |y1|, peak |y2|) of a coherent ~1 kHz sine at
    amplitude_dbfs (0 dBFS = amplitude VR)."""
    u = spectrum.sine(params, params.vr * 10 ** (amplitude_dbfs / 20.0), n)
    k = spectrum.coherent_bin(n, params.fs)
    v, y1, y2 = simulate(params, u, seed=seed, noise=noise)
    x = v * params.vr
    return (spectrum.sndr_db(x, k), spectrum.sfdr_dbc(x, k),
            float(np.abs(y1).max()), float(np.abs(y2).max()))


def sndr_vs_amplitude(params, amplitudes_dbfs=AMPLITUDES_DBFS, seed=1, noise=True):
    """SNDR (dB) at each amplitude (dBFS), one seed for all."""
    return np.array([tone(params, a, seed, noise)[0] for a in amplitudes_dbfs])


def sndr_spread(params, seeds, amplitude_dbfs=-6.0):
    """(mean, sample standard deviation) of SNDR over the noise seeds: the
    estimate's own spread."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise ValueError("a spread needs >= 2 seeds")
    values = np.array([tone(params, amplitude_dbfs, s)[0] for s in seeds])
    return float(values.mean()), float(values.std(ddof=1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="JSON file of Params fields")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--no-noise", action="store_true", help="leave out the noise sequences")
    ap.add_argument("--spread", type=int, default=0, metavar="N",
                    help="also the spread of the -6 dBFS SNDR over seeds 1..N")
    args = ap.parse_args(argv)
    params = load_params(args.params)
    noise = not args.no_noise

    sweep = dc_sweep(params, seed=args.seed, noise=noise)
    ok = stable_mask(params, sweep)
    x, y = sweep["input"][ok], sweep["average"][ok]
    lo, hi = largest_stable_input(params, seed=args.seed, noise=noise)
    print(f"dc_points = {sweep['input'].size}")
    print(f"dc_points_stable = {int(ok.sum())}")
    print(f"fit_low_v = {x.min():.4f}")
    print(f"fit_high_v = {x.max():.4f}")
    print(f"offset_mv = {1e3 * offset_v(x, y):.4f}")
    print(f"gain_error_pct = {gain_error_pct(x, y):.4f}")
    print(f"inl_pct_fs = {inl_pct_fs(x, y, params.vr):.5f}")
    print(f"largest_stable_neg_v = {lo:.4f}")
    print(f"largest_stable_pos_v = {hi:.4f}")
    print(f"largest_stable_v = {min(-lo, hi):.4f}")
    print(f"y1_peak_stable_v = {sweep['y1_peak'][ok].max():.4f}")
    print(f"y2_peak_stable_v = {sweep['y2_peak'][ok].max():.4f}")
    for u, a, p1, p2 in zip(sweep["input"], sweep["average"], sweep["y1_peak"], sweep["y2_peak"]):
        print(f"dc_error_pct_fs[{u:+.3f}] = {100.0 * (a - u) / params.vr:.5f}")
        print(f"y1_peak_v[{u:+.3f}] = {p1:.4f}")
        print(f"y2_peak_v[{u:+.3f}] = {p2:.4f}")
    for a, s in zip(AMPLITUDES_DBFS, sndr_vs_amplitude(params, seed=args.seed, noise=noise)):
        print(f"sndr_db[{a:+.0f}dBFS] = {s:.2f}")
    sndr, sfdr, p1, p2 = tone(params, -6.0, args.seed, noise)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"y1_peak_tone_v = {p1:.4f}")
    print(f"y2_peak_tone_v = {p2:.4f}")
    if args.spread:
        mean, std = sndr_spread(params, range(1, args.spread + 1))
        print(f"sndr_mean_db = {mean:.3f}")
        print(f"sndr_std_db = {std:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as err:
        print(f"dcsweep: {err}", file=sys.stderr)
        sys.exit(1)
