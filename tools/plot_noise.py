"""Datasheet plot of the input-referred noise terms at each corner.

Usage: python3 tools/plot_noise.py NOISE_RUNS OUT.png TITLE

NOISE_RUNS is a noise bench's run folder of signoff (e.g.
build/signoff/mimbit/spec/noise), holding one folder a corner with the
post.log that benches/noise_post.py wrote ("name = number" lines). Draws,
for tt, ss_cold and ff_hot, each term in uVrms over 100 Hz - 10 kHz and
their sum in quadrature against the 25 uVrms limit (an estimate from .noise
plus sampled kT/C, on the schematic with ota1 extracted, as the noise row
says). TITLE names the run. A missing corner or term is an error.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TERMS = (("ktc_uvrms", "kT/C (Cs1)"), ("ota1_thermal_uvrms", "ota1 thermal"),
         ("ota1_flicker_uvrms", "ota1 flicker"), ("ota1_gate_uvrms", "ota1 gate current"),
         ("int2_uvrms", "int2 kT/C"), ("in_uvrms", "total"))
LIMIT_UVRMS = 25.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class NoisePlotError(Exception):
    pass


def read_terms(path):
    path = Path(path)
    if not path.is_file():
        raise NoisePlotError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        found = LINE.match(line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise NoisePlotError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name, _ in TERMS if name not in values]
    if missing:
        raise NoisePlotError(f"{path}: no {', '.join(missing)}")
    return values


def plot(folder, out, title):
    terms = {corner: read_terms(Path(folder) / corner / "post.log") for corner in CORNERS}
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    width = 0.8 / len(CORNERS)
    for i, corner in enumerate(CORNERS):
        xs = [j + (i - 1) * width for j in range(len(TERMS))]
        ax.bar(xs, [terms[corner][name] for name, _ in TERMS], width, label=corner)
    ax.axhline(LIMIT_UVRMS, color="k", linestyle="--", linewidth=1, label="limit 25 uVrms")
    ax.set_xticks(range(len(TERMS)))
    ax.set_xticklabels([label for _, label in TERMS], rotation=20, ha="right", fontsize=8)
    ax.set_ylabel("input-referred, uVrms (100 Hz - 10 kHz)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=8)
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2], argv[3])
    except NoisePlotError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
