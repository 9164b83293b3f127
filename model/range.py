"""range: the modulator's DC transfer and usable input range from the model,
fed by block runs at the corner and sample (design review RV4).

A command bench of signoff/range/range.toml (`make range`; outside CI):
the same block runs as the model bench (model/blocks.py), then the model's
DC sweep (model/dcsweep.py) over +-0.5 V in 25 mV steps, each point the
sinc2 average of 32,767 cycles with the noise sequences on (seed 1). Prints

    offset_mv             the best-fit line's value at 0 V (untrimmed)
    gain_error_pct        its slope less 1
    inl_pct_fs            the largest distance from it, % of FS
    largest_stable_neg_v, largest_stable_pos_v, largest_stable_v
                          the stable input range, in 5 mV steps from 0 V
    y1_peak_stable_v, y2_peak_stable_v
                          the integrators' largest |output| over that range
    ota1_gain_at_y1_peak_db, ota1_gain_zero_db
                          ota1's measured gain at that y1 and at rest
    sndr_db[A dBFS]       SNDR against tone amplitude

Stable: the states stay within the swing over which the OTAs' gain was
measured (STATE_LIMIT_V: the block decks sweep the outputs to +-0.51 V and
their last step is centred on 0.489 V; the model holds the end gain beyond
it, so a state past it would be judged on a gain nobody measured), and the
average tracks the input within 1 % FS (model/dcsweep.stable).

It also writes range.json in $SIGNOFF_DIR: the parameters (loop.Params
fields), the sweep and the SNDR curve, which tools/plot_model.py and
tools/range_table.py read.
"""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, blocks, dcsweep, loop, spectrum  # noqa: E402

STATE_LIMIT_V = dcsweep.MEASURED_SWING_V


def main():
    start = time.monotonic()
    folder, header, netlist, temp_c = bench.environment()
    params, shown = bench.corner_params(folder, header, netlist, temp_c)
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    sweep = dcsweep.dc_sweep(params)
    ok = dcsweep.stable_mask(params, sweep, state_limit_v=STATE_LIMIT_V)
    if ok.sum() < 3:
        raise ValueError("fewer than 3 stable points in the DC sweep")
    x, y = sweep["input"][ok], sweep["average"][ok]
    low, high = dcsweep.largest_stable_input(params, state_limit_v=STATE_LIMIT_V)
    y1_peak = float(sweep["y1_peak"][ok].max())
    amplitudes = dcsweep.AMPLITUDES_DBFS
    sndr = dcsweep.sndr_vs_amplitude(params, amplitudes)
    figures = {
        "offset_mv": 1e3 * dcsweep.offset_v(x, y),
        "gain_error_pct": dcsweep.gain_error_pct(x, y),
        "inl_pct_fs": dcsweep.inl_pct_fs(x, y, params.vr),
        "fit_low_v": float(x.min()),
        "fit_high_v": float(x.max()),
        "largest_stable_neg_v": low,
        "largest_stable_pos_v": high,
        "largest_stable_v": min(-low, high),
        "y1_peak_stable_v": y1_peak,
        "y2_peak_stable_v": float(sweep["y2_peak"][ok].max()),
        "ota1_gain_at_y1_peak_db": 20 * np.log10(loop.gain_at(params.gain1, y1_peak)),
        "ota1_gain_zero_db": 20 * np.log10(loop.gain_at(params.gain1, 0.0)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for amplitude, value in zip(amplitudes, sndr):
        print(f"sndr_db[{amplitude:+.0f}dBFS] = {value:.2f}")
    fields = dataclasses.asdict(params)
    fields["comment"] = f"model parameters from the block runs at {os.environ.get('SIGNOFF_CORNER', '?')} (model/range.py, {folder})"
    record = {
        "params": fields,
        "figures": figures,
        "sweep": {key: [float(v) for v in value] for key, value in sweep.items()},
        "stable": [bool(v) for v in ok],
        "sndr": {"amplitude_dbfs": list(amplitudes), "sndr_db": [float(v) for v in sndr]},
    }
    (folder / "range.json").write_text(json.dumps(record, indent=1))
    (folder / "params.json").write_text(json.dumps(fields, indent=1))
    print(f"minutes = {(time.monotonic() - start) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, loop.ParamsError, spectrum.SpectrumError, ValueError, OSError) as error:
        sys.exit(f"range: {error}")
