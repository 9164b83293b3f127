"""Datasheet plots of the behavioural model (model/) for one parameter set.

Usage: python3 tools/plot_model.py PARAMS.json TITLE [OUT_FOLDER] [--seed N]

TITLE names the run the parameters came from (it heads every plot).
OUT_FOLDER defaults to build/model/plots. Writes three PNGs (6 x 4 in,
100 dpi), every figure from the model:
  spectrum.png   the -6 dBFS ~1 kHz tone's spectrum (dBFS, Hann window,
                 2^19 points), the 10 kHz band marked, SNDR and SFDR
  sndr_amp.png   SNDR against input amplitude (dBFS)
  dc_error.png   the DC transfer error (sinc2 average - input) and the INL
                 (distance from the best-fit line), % FS, over +-0.5 V; stable
                 as model/range.py judges it (states within the swing over
                 which the OTAs' gain was measured, dcsweep.MEASURED_SWING_V)
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import dcsweep, spectrum  # noqa: E402
from model.loop import load_params, simulate  # noqa: E402

SIZE = (6, 4)
DPI = 100


def plot_spectrum(params, title, out, seed):
    n = spectrum.N_RECORD
    k = spectrum.coherent_bin(n, params.fs)
    u = spectrum.sine(params, params.vr * 10 ** (-6 / 20), n)
    v, _, _ = simulate(params, u, seed=seed)
    x = v * params.vr
    f, p = spectrum.spectrum_dbfs(x, params.fs, params.vr)
    band = params.fs / (2 * spectrum.OSR)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(f[1:], p[1:], lw=0.5, color="tab:blue")
    ax.axvspan(f[1], band, color="0.9", zorder=0, label="band, 10 kHz")
    ax.set_xlim(f[1], params.fs / 2)
    ax.set_ylim(-180, 0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power per bin (dBFS)")
    ax.set_title(f"{title}\n-6 dBFS at {k * params.fs / n:.1f} Hz: SNDR {spectrum.sndr_db(x, k):.1f} dB, "
                 f"SFDR {spectrum.sfdr_dbc(x, k):.1f} dBc (model)", fontsize=9)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png", dpi=DPI)
    plt.close(fig)


def plot_sndr(params, title, out, seed):
    amps = np.array(dcsweep.AMPLITUDES_DBFS)
    sndr = dcsweep.sndr_vs_amplitude(params, amps, seed=seed)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(amps, sndr, "o-", ms=3)
    ax.axhline(74, color="tab:red", lw=0.8, ls="--", label="74 dB at -6 dBFS (specification)")
    ax.set_xlabel("input amplitude (dBFS, 0 dBFS = +-0.5 V)")
    ax.set_ylabel("SNDR in 10 kHz (dB)")
    ax.set_title(f"{title}\nSNDR against amplitude, ~1 kHz tone (model)", fontsize=9)
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "sndr_amp.png", dpi=DPI)
    plt.close(fig)


def plot_dc(params, title, out, seed):
    sweep = dcsweep.dc_sweep(params, seed=seed)
    ok = dcsweep.stable_mask(params, sweep, state_limit_v=dcsweep.MEASURED_SWING_V)
    x, y = sweep["input"], sweep["average"]
    fs = params.vr
    error = 100 * (y - x) / fs
    slope = 1 + dcsweep.gain_error_pct(x[ok], y[ok]) / 100
    inl = 100 * (y - (slope * x + dcsweep.offset_v(x[ok], y[ok]))) / fs
    fig, (ax, bx) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    ax.plot(x[ok], error[ok], "o-", ms=3, label="sinc2 average - input")
    if np.any(~ok):
        ax.plot(x[~ok], error[~ok], "x", color="tab:red", label="outside the stable range")
    bx.plot(x[ok], inl[ok], "s-", ms=3, color="tab:orange", label="INL, from the best-fit line")
    ax.set_ylabel("error (% FS)")
    bx.set_ylabel("INL (% FS)")
    bx.set_xlabel("DC input (V, differential; FS = 0.5 V)")
    ax.set_title(f"{title}\nDC transfer, stable range {x[ok].min():+.3f} .. {x[ok].max():+.3f} V "
                 f"(model)", fontsize=9)
    for a in (ax, bx):
        a.legend(fontsize=7)
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out / "dc_error.png", dpi=DPI)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Datasheet plots of the behavioural model")
    ap.add_argument("params", help="JSON file of Params fields")
    ap.add_argument("title", help="names the run the parameters came from")
    ap.add_argument("out", nargs="?", default="build/model/plots")
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args(argv)
    params = load_params(args.params)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(params, args.title, out, args.seed)
    plot_sndr(params, args.title, out, args.seed)
    plot_dc(params, args.title, out, args.seed)
    print(f"plots in {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as err:
        print(f"plot_model: {err}", file=sys.stderr)
        sys.exit(1)
