"""model: the modulator's SNDR and SFDR from the behavioural model, fed by
block runs at the same corner and sample.

A command bench of signoff (signoff/mimbit.toml, bench "model"): once for
each corner and each mismatch sample it
1. runs the block decks of model/blocks.py in $SIGNOFF_DIR/blocks, with the
   corner's (and sample's) models from $SIGNOFF_HEADER and the blocks from
   $SIGNOFF_NETLIST (ota1 and int1 from their extraction), and reads the
   integrators' capacitors from that netlist;
2. prints each parameter it takes from them: every field of loop.Params
   (the OTAs' gain tables as gain1_db_at_<|output| in mV>mv and
   gain2_db_at_...) and,
   beside them, the same in the units of the block figures
   (model/blocks.parameters);
3. runs the loop (model/loop.py) on a -6 dBFS sine at the coherent bin
   nearest 1 kHz, N_RECORD samples, for each noise seed of SEEDS, and prints

       sndr_db     the mean over the seeds (10 kHz band, Hann window:
                   model/spectrum.py)
       sfdr_dbc    the least over the seeds
       sndr_spread_db, sndr_min_db, sndr_max_db beside them.

The noise sequences' seeds are fixed (SEEDS), the same at every corner and
sample: what differs between samples is what the block runs measured.
Exits non-zero, printing no sndr_db, when a block run fails or a figure is
missing, garbled or out of range.
"""

import dataclasses
import math
import os
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, loop, spectrum  # noqa: E402

AMPLITUDE_V = 0.25        # -6 dBFS: half of the 0.5 V full scale
F_TONE = 1e3
SEEDS = (1, 2, 3)


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_text = os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        raise blocks.BlockError(f"{missing} is not set (run by signoff)") from None
    temp_c = blocks.number(temp_text, "SIGNOFF_TEMP")
    return folder, header, netlist, temp_c


def corner_params(folder, header, netlist, temp_c, jobs=2):
    """Run the block decks and give (loop.Params, figures to print)."""
    results = blocks.measure(folder / "blocks", header, netlist, jobs=jobs)
    cj = blocks.cap_area_density(Path(header).read_text(errors="replace"))
    caps = blocks.netlist_caps(Path(netlist).read_text(errors="replace"), cj)
    fields, shown = blocks.parameters(results, caps, temp_c)
    return loop.Params(**fields), shown


def parameter_lines(params):
    """'name = number' lines of every field of the loop's parameters."""
    lines = []
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if field.name in ("gain1", "gain2"):
            lines += [f"{field.name}_db_at_{round(out * 1000)}mv = {20 * math.log10(gain):.4f}" for out, gain in value]
        else:
            lines.append(f"{field.name} = {value:.6g}")
    return lines


def tone_figures(params, seeds=SEEDS):
    """SNDR and SFDR of the -6 dBFS tone for each noise seed."""
    u = spectrum.sine(params, AMPLITUDE_V, spectrum.N_RECORD, F_TONE)
    k = spectrum.coherent_bin(spectrum.N_RECORD, params.fs, F_TONE)
    sndr, sfdr = [], []
    for seed in seeds:
        v, _, _ = loop.simulate(params, u, seed=seed)
        record = v * params.vr
        sndr.append(spectrum.sndr_db(record, k))
        sfdr.append(spectrum.sfdr_dbc(record, k))
    return sndr, sfdr


def main():
    start = time.monotonic()
    folder, header, netlist, temp_c = environment()
    params, shown = corner_params(folder, header, netlist, temp_c)
    print(f"model: block runs took {(time.monotonic() - start) / 60:.1f} min")
    for line in parameter_lines(params):
        print(line)
    printed = {field.name for field in dataclasses.fields(params)}
    for name, value in shown.items():
        if name not in printed:
            print(f"{name} = {value:.6g}")
    sndr, sfdr = tone_figures(params)
    print(f"record_samples = {spectrum.N_RECORD}")
    print(f"seeds = {len(SEEDS)}")
    print(f"sndr_min_db = {min(sndr):.3f}")
    print(f"sndr_max_db = {max(sndr):.3f}")
    print(f"sndr_spread_db = {statistics.stdev(sndr):.3f}")
    print(f"sfdr_dbc = {min(sfdr):.3f}")
    print(f"minutes = {(time.monotonic() - start) / 60:.1f}")
    print(f"sndr_db = {statistics.mean(sndr):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, loop.ParamsError, spectrum.SpectrumError, OSError) as error:
        sys.exit(f"model: {error}")
