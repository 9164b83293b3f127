"""Plot a whole-macro conversion run as a PNG.

Usage: python3 tools/plot_conversion.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a folder where benches/mod.py ran (it holds mod_pos.txt and
mod_neg.txt, the waveforms that mod.py had ngspice write). For each input
the PNG shows, one point a cycle, the differential states y1 and y2 at the
end of phase 2 and the bits read from DOUT, with READY; and the sinc2
average of the 192 bits that the conversion error is taken from, against
the applied input. Everything comes from the transistor-level simulation.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mod  # noqa: E402
import modmeas  # noqa: E402


def cycles(path, vin, vddd=1.2):
    """Per-cycle states, bits and the sinc2 average of one run."""
    times, dout, ready, y1, y2 = mod.read_waves(path)
    period = mod.PERIOD
    samples = mod.sample_times(mod.end_time())
    samples = samples[samples < times[-1]]
    bits, first = modmeas.bits_after_ready(times, dout, ready, samples, vddd)
    ends = mod.DELAY + period * np.arange(1, samples.size) - 3e-9   # ends of phase 2
    average = modmeas.sinc2_average(bits)
    return {
        "t": ends * 1e6, "y1": np.interp(ends, times, y1), "y2": np.interp(ends, times, y2),
        "ready": samples[first] * 1e6, "bit_t": samples[first:] * 1e6, "bits": bits,
        "average": average, "error": modmeas.error_pct_fs(average, vin),
    }


def main(folder, out, title):
    folder = Path(folder)
    figure, axes = plt.subplots(3, 2, figsize=(10, 6.4), sharex=True)
    for column, (name, vin) in enumerate(mod.INPUTS.items()):
        path = folder / f"mod_{name}.txt"
        if not path.exists():
            sys.exit(f"plot_conversion: {path} is missing")
        try:
            run = cycles(path, vin)
        except modmeas.MeasureError as error:
            sys.exit(f"plot_conversion: {path}: {error}")
        axes[0, column].plot(run["t"], run["y1"], ".-", ms=2, lw=0.5)
        axes[0, column].set_title(f"input {vin:+.2f} V: sinc2 average {run['average']:+.5f} V, error {run['error']:+.4f} % FS", fontsize=9)
        axes[1, column].plot(run["t"], run["y2"], ".-", ms=2, lw=0.5, color="tab:orange")
        axes[2, column].step(run["bit_t"], run["bits"], where="post", lw=0.5, color="gray", label="bit (DOUT)")
        axes[2, column].axvline(run["ready"], color="tab:green", lw=1, label="READY rises")
        for axis in axes[:, column]:
            axis.axvline(run["ready"], color="tab:green", lw=0.6, alpha=0.5)
        axes[2, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("y1 at end of p2 (V)")
    axes[1, 0].set_ylabel("y2 at end of p2 (V)")
    axes[2, 0].set_ylabel("bit")
    axes[2, 0].legend(loc="center right", fontsize=7)
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "Mimbit conversion (schematic)")
