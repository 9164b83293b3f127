"""Plot a whole-macro conversion run as a PNG.

Usage: python3 tools/plot_conversion.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a folder where benches/mod.py ran (it holds mod_pos.txt and
mod_neg.txt, the waveforms that mod.py had ngspice write). The PNG shows,
for each input, the differential states y1 and y2 and READY, from the
transistor-level (schematic) simulation.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, out, title):
    folder = Path(folder)
    figure, axes = plt.subplots(3, 2, figsize=(10, 6.4), sharex=True)
    for column, (name, label) in enumerate((("pos", "+0.25 V"), ("neg", "-0.25 V"))):
        path = folder / f"mod_{name}.txt"
        if not path.exists():
            sys.exit(f"plot_conversion: {path} is missing")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 12:
            sys.exit(f"plot_conversion: {path} has {data.shape[1]} columns, 12 expected")
        t = data[:, 0] * 1e6
        axes[0, column].plot(t, data[:, 5] - data[:, 7], lw=0.6)
        axes[0, column].set_title(f"input {label}")
        axes[1, column].plot(t, data[:, 9] - data[:, 11], lw=0.6, color="tab:orange")
        axes[2, column].plot(t, data[:, 3], lw=0.8, color="tab:green", label="READY")
        axes[2, column].plot(t, data[:, 1] * 0.5, lw=0.3, color="gray", label="DOUT / 2")
        axes[2, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("y1 (V, diff.)")
    axes[1, 0].set_ylabel("y2 (V, diff.)")
    axes[2, 0].set_ylabel("V")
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
