"""Mimbit's loop, stepped sample by sample (README.md, docs/interfaces.md):

    y1[n+1] = y1[n] + a1 (u[n] - v[n] VR)
    y2[n+1] = y2[n] + b2 y1[n] - c2 v[n] VR
    v[n]    = sign(y2[n] + cmp_offset)          v = +1 (DOUT = 1) or -1

with each OTA's finite DC gain (a leaky integrator whose leak depends on the
output swing), incomplete settling, seeded input-referred noise and offsets.

Timing: in phase 1 of cycle n (CLK high) int1 samples u[n] on Cs1 and holds
y1[n]; int2 samples that held y1[n] on Cs2y and holds y2[n], from which the
comparator decides v[n]. In phase 2 both integrate. So int2 takes y1[n], not
y1[n+1].

All voltages are differential, in V. Parameters come from block runs at one
corner (another part of the project fills them); the defaults are the ideal
loop.
"""

import bisect
import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

INF = float("inf")


class ParamsError(ValueError):
    """A parameter or input the model cannot use."""


@dataclass(frozen=True)
class Params:
    """The loop's coefficients and non-idealities (defaults: the ideal loop)."""

    a1: float = 0.25         # Cs1/Ci1 = 6/24 units
    b2: float = 0.5          # Cs2y/Ci2 = 2/4
    c2: float = 0.25         # Cs2r/Ci2 = 1/4
    vr: float = 0.5          # VREFP - VREFN, V
    fs: float = 2.56e6       # clock, Hz
    # each OTA's DC gain: (|differential output| in V, gain in V/V) pairs,
    # interpolated linearly in the output, end values held beyond the table
    gain1: tuple = ((0.0, INF),)
    gain2: tuple = ((0.0, INF),)
    # share of each integration step not settled at the end of phase 2
    settle1: float = 0.0
    settle2: float = 0.0
    # input-referred noise: white as a variance per sample (V^2), flicker as
    # K in the one-sided differential PSD K/f (V^2)
    n1_white_v2: float = 0.0
    n1_flicker_v2: float = 0.0
    n2_white_v2: float = 0.0
    n2_flicker_v2: float = 0.0
    offset1_v: float = 0.0      # added to u
    offset2_v: float = 0.0      # added to int2's input (the sampled y1)
    cmp_offset_v: float = 0.0   # added to y2 at the comparator

    def __post_init__(self):
        for f in fields(self):
            if f.name in ("gain1", "gain2"):
                object.__setattr__(self, f.name, _gain_table(f.name, getattr(self, f.name)))
                continue
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamsError(f"{f.name} must be a number, got {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ParamsError(f"{f.name} must be finite, got {value!r}")
            object.__setattr__(self, f.name, value)
        for name in ("a1", "b2", "c2", "vr", "fs"):
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be > 0, got {getattr(self, name)!r}")
        for name in ("settle1", "settle2"):
            if not 0.0 <= getattr(self, name) < 1.0:
                raise ParamsError(f"{name} must be in [0, 1), got {getattr(self, name)!r}")
        for name in ("n1_white_v2", "n1_flicker_v2", "n2_white_v2", "n2_flicker_v2"):
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} is a variance and must be >= 0, got {getattr(self, name)!r}")


def _gain_table(name, table):
    """A gain table as a tuple of (output V >= 0, increasing; gain V/V > 0) pairs.
    An infinite gain is allowed only where every gain of the table is infinite."""
    try:
        rows = tuple((float(_number(name, out)), float(_number(name, gain))) for out, gain in table)
    except (TypeError, ValueError) as err:
        if isinstance(err, ParamsError):
            raise
        raise ParamsError(f"{name} must be a list of (output V, gain V/V) pairs, got {table!r}") from None
    if not rows:
        raise ParamsError(f"{name} is an empty gain table")
    outs = [r[0] for r in rows]
    gains = [r[1] for r in rows]
    if any(not math.isfinite(o) or o < 0 for o in outs):
        raise ParamsError(f"{name}: outputs must be finite and >= 0, got {outs}")
    if any(b <= a for a, b in zip(outs, outs[1:])):
        raise ParamsError(f"{name}: outputs must increase, got {outs}")
    if any(math.isnan(g) or g <= 0 for g in gains):
        raise ParamsError(f"{name}: gains must be > 0, got {gains}")
    if any(math.isinf(g) for g in gains) and not all(math.isinf(g) for g in gains):
        raise ParamsError(f"{name}: an infinite gain cannot be mixed with finite ones, got {gains}")
    return rows


def _number(name, value):
    """A number from a table cell: int, float, or the strings 'inf' / 'Infinity' (JSON has no inf)."""
    if isinstance(value, bool):
        raise ParamsError(f"{name}: {value!r} is not a number")
    if isinstance(value, str):
        if value.strip().lower() not in ("inf", "infinity", "+inf"):
            raise ParamsError(f"{name}: {value!r} is not a number")
        return INF
    if not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: {value!r} is not a number")
    return value


def load_params(path):
    """Params from a JSON object of Params fields and an optional "comment"
    (unknown fields, and a file that is not such an object, fail). A gain of
    "inf" (a string: JSON has no infinity) is an infinite gain."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such parameter file") from None
    except json.JSONDecodeError as err:
        raise ParamsError(f"{path}: not JSON ({err})") from None
    if not isinstance(data, dict):
        raise ParamsError(f"{path}: expected a JSON object of Params fields")
    data = {k: v for k, v in data.items() if k != "comment"}   # a file may say what it is
    known = {f.name for f in fields(Params)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ParamsError(f"{path}: unknown parameter(s) {unknown}")
    return Params(**data)


def integrator_coefficients(gain, a):
    """Pole p on the state and gain g on the input step of a parasitic-
    insensitive SC integrator whose OTA has DC gain `gain`:
    y[n+1] = p y[n] + g a x[n].

    Charge conservation on the summing node (one side; Ci from the summing
    node vx to the output y, the OTA forcing vx = -y/A; input capacitors
    Cs_i = a_i Ci with a = sum a_i; x_i the sampled input less the value its
    bottom plate takes in phase 2):
      end of phase 1:  Ci (vx - y) - sum Cs_i u_i = -Ci y (1 + 1/A) - sum Cs_i u_i
      end of phase 2:  Ci (vx' - y') + sum Cs_i (vx' - r_i)
                       = -Ci y' (1 + 1/A) - (sum Cs_i) y'/A - sum Cs_i r_i
    Equal charge, divided by Ci:
      y' (1 + (1 + a)/A) = y (1 + 1/A) + sum a_i x_i
      p = (1 + 1/A) / (1 + (1 + a)/A),   g = 1 / (1 + (1 + a)/A)
    As A -> inf both tend to 1 (the ideal integrator). The pair capacitance
    Cp (<= 0.4 Cs1 by the architecture) would add Cp/Ci to both 1/A terms;
    it is left out.
    """
    inv = 0.0 if math.isinf(gain) else 1.0 / gain
    den = 1.0 + (1.0 + a) * inv
    return (1.0 + inv) / den, 1.0 / den


def gain_at(table, out_v):
    """The table's gain at |out_v|: linear between points, end values held."""
    return _lookup(table)(out_v)


def _lookup(table):
    """gain_at for one table, with its break points unpacked once (the loop calls it every sample)."""
    outs = [r[0] for r in table]
    gains = [r[1] for r in table]
    first, last = outs[0], outs[-1]

    def at(out_v):
        out = abs(out_v)
        if out <= first:
            return gains[0]
        if out >= last:
            return gains[-1]
        i = bisect.bisect_right(outs, out)
        x0, x1 = outs[i - 1], outs[i]
        return gains[i - 1] + (gains[i] - gains[i - 1]) * (out - x0) / (x1 - x0)
    return at


def flicker(rng, n, k_v2, fs):
    """n samples of noise with one-sided PSD k_v2/f: white Gaussian noise
    shaped by 1/sqrt(f) over the record (circular; nothing below fs/n, and
    the DC bin is zero). White noise of unit variance has the one-sided PSD
    2/fs; multiplied by sqrt(k fs / (2 f)) its PSD becomes k/f."""
    white = rng.standard_normal(n)
    spec = np.fft.rfft(white)
    f = np.arange(spec.size) * fs / n
    shape = np.zeros(spec.size)
    shape[1:] = np.sqrt(k_v2 * fs / (2.0 * f[1:]))
    return np.fft.irfft(spec * shape, n)


def noise_sequences(params, n, seed=1):
    """The first and second integrators' input-referred noise (V), n samples
    each, from numpy.random.default_rng(seed). All four parts are always drawn
    in the same order (n1 white, n1 flicker, n2 white, n2 flicker), so one
    parameter set to zero leaves the others' sequences as they were."""
    rng = np.random.default_rng(seed)
    n1 = math.sqrt(params.n1_white_v2) * rng.standard_normal(n)
    n1 = n1 + flicker(rng, n, params.n1_flicker_v2, params.fs)
    n2 = math.sqrt(params.n2_white_v2) * rng.standard_normal(n)
    n2 = n2 + flicker(rng, n, params.n2_flicker_v2, params.fs)
    return n1, n2


def check_input(u):
    """u as a 1-D float array, non-empty and finite."""
    try:
        u = np.asarray(u, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError("the input must be an array of numbers (V)") from None
    if u.ndim != 1:
        raise ParamsError(f"the input must be one-dimensional, got shape {u.shape}")
    if u.size == 0:
        raise ParamsError("the input is empty")
    if not np.all(np.isfinite(u)):
        raise ParamsError("the input holds a non-finite value")
    return u


def simulate(params, u, seed=1, noise=True):
    """Step the loop over the input u (differential V, one value a cycle) from
    reset (y1 = y2 = 0). Returns (v, y1, y2): v[n] = +1 or -1 (int), and the
    states y1[n], y2[n] from which v[n] was decided."""
    if not isinstance(params, Params):
        raise ParamsError(f"params must be a Params, got {type(params).__name__}")
    u = check_input(u)
    n = u.size
    if noise:
        n1, n2 = noise_sequences(params, n, seed)
    else:
        n1 = n2 = np.zeros(n)
    x1 = (u + params.offset1_v + n1).tolist()
    x2 = (params.offset2_v + n2).tolist()

    a1, b2, c2, vr = params.a1, params.b2, params.c2, params.vr
    a2 = b2 + c2                      # Cs2y and Cs2r both meet int2's summing node in phase 2
    keep1, keep2 = 1.0 - params.settle1, 1.0 - params.settle2
    cmp_off = params.cmp_offset_v
    t1, t2 = params.gain1, params.gain2
    ideal1 = all(math.isinf(g) for _, g in t1)
    ideal2 = all(math.isinf(g) for _, g in t2)
    const1 = None if len(t1) > 1 else integrator_coefficients(t1[0][1], a1)
    const2 = None if len(t2) > 1 else integrator_coefficients(t2[0][1], a2)
    gain1, gain2 = _lookup(t1), _lookup(t2)

    v_out = [0] * n
    y1_out = [0.0] * n
    y2_out = [0.0] * n
    y1 = y2 = 0.0
    for i in range(n):
        v = 1 if y2 + cmp_off >= 0.0 else -1      # a tie at exactly 0 decides +1
        v_out[i] = v
        y1_out[i] = y1
        y2_out[i] = y2
        fb = v * vr
        # int1: y1 += a1 (u - v VR), leaky with A1(|y1|)
        if ideal1:
            target1 = y1 + a1 * (x1[i] - fb)
        else:
            p, g = const1 or integrator_coefficients(gain1(y1), a1)
            target1 = p * y1 + g * a1 * (x1[i] - fb)
        # int2: y2 += b2 y1[n] - c2 v VR, leaky with A2(|y2|)
        if ideal2:
            target2 = y2 + b2 * (y1 + x2[i]) - c2 * fb
        else:
            p, g = const2 or integrator_coefficients(gain2(y2), a2)
            target2 = p * y2 + g * (b2 * (y1 + x2[i]) - c2 * fb)
        y1 = y1 + keep1 * (target1 - y1)          # the step times (1 - settle)
        y2 = y2 + keep2 * (target2 - y2)
    return (np.array(v_out, dtype=int), np.array(y1_out), np.array(y2_out))
