"""mod: the whole Mimbit macro converts +0.25 V and -0.25 V DC: every analog
block and clkgen as transistors, the wake-up sequencer co-simulated.

A command bench of signoff: it writes one ngspice deck per input into
$SIGNOFF_DIR, each holding $SIGNOFF_HEADER (models and corner), the cells of
$SIGNOFF_NETLIST (the drawn int1 among them, from its extracted layout) and
the parents int2 and mimbit, runs the two decks in parallel (one ngspice
thread each), and prints

    err_pct_fs = N      the worse conversion error of the two, % of FS

with the error of each input, the READY time, the attempt that made it and
the minutes each run took (minutes_pos, minutes_neg) beside it, and

    agree_pct_fs = N    the model against the transistors on +0.25 V, % of FS

While the two conversions run, the model's block runs (model/blocks.py)
are made in $SIGNOFF_DIR/model at the same corner, from the same netlist;
the model (model/loop.py) then converts +0.25 V from reset with those
parameters, its noise sequences off (ngspice's devices are silent in a
transient, so the transistors' conversion has no noise either), and its
first 200 bits go through the same sinc2 average (benches/modmeas.py). The macro
starts in power-down; PD falls at 0.5 us; after READY the first 200 bits
are kept, and their sinc2 average (benches/modmeas.py) is the converted
value.

The sequencer is not transistors here: its synthesised netlist
(build/seq/seq_syn.v, `make seq`) runs in Icarus Verilog inside ngspice
(XSPICE d_cosim), between bridges into the transistor buffers that mimbit
has around it (Xbclk, Xbrst, Xirst, Xbrdy); benches/seqcosim.py says how.
It acts only at the wake-up, and its transistors were 60% of the device
evaluation of every time point. The wake bench keeps them (its rows count
the sequencer's current and edges). The bench prints `seq_cosim = 1` and
says so on its first line.

Sources: inputs through 1 kOhm per side with 0.5 pF at each pin,
references and VCM through 100 Ohm with 2 pF, CLK (2.56 MHz) and PD
through 50 Ohm with 1 ns edges and 50 fF.

Simulation: a relative tolerance of 1e-4 (ATTEMPTS below), with three
corners inside each 1 ns clock edge (benches/clock.py); the bench checks
that READY rose on the edge the sequencer's count gives, and gives no
figure otherwise. Output is written at ngspice's own time points
(`.options interp` wrote values of tens of volts between them:
docs/failures.md).
"""

import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import clock  # noqa: E402
import ladder  # noqa: E402
import modmeas  # noqa: E402
import seqcosim  # noqa: E402
from model import bench as model_bench, blocks as model_blocks, loop as model_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = clock.PERIOD
DELAY = 10e-9           # first CLK rising edge
PD_RELEASE = 0.5e-6
INPUTS = {"pos": 0.25, "neg": -0.25}
AGREE_INPUT = "pos"     # the model is compared with the transistors on +0.25 V
# The sources' own capacitance at the macro's pins: the routing from the
# input pads (INP, INN), the local decoupling of the reference and VCM
# buffers (VREFP, VREFN, VCM) and the routing of the digital inputs.
C_IN, C_REF, C_PIN = "0.5p", "2p", "50f"
# the undrawn parents; int1 is drawn, and signoff supplies it as a cell (its extraction)
PARENTS = ["spice/int2.spice", "spice/mimbit.spice"]
EDGE_POINTS = 3         # corners inside each clock edge: steps of 0.25 ns across it
STEP_LIMIT = 50e-9      # s, between the clock edges
# The conversion's attempts (benches/ladder.py): where ngspice stops with
# "timestep too small", the deck is run again with other settings, each of
# which changes the time steps from the start. Every attempt is at a
# relative tolerance of 1e-4 and a truncation-error factor of 20: looser
# truncation errors (reltol 1e-3 with factors 7 and 20, reltol 1e-4 with
# 70) stopped tt conversions within 6 to 28 us, and one that ran through fed
# the DAC another bit than DOUT twice (docs/failures.md). Gear first: of
# six tt conversions (+-0.1, +-0.2, +-0.25 V) each ran through with gear;
# the trapezoidal method took a quarter less time but stopped one of the six.
# cshunt puts 0.01 fF on every node.
# (what, .option line, factor on the 50 ns step limit)
ATTEMPTS = [
    ("gear, reltol 1e-4, factor 20, 20 ns step limit", ".option reltol=1e-4 trtol=20 method=gear cshunt=1e-17", 0.4),
    ("trapezoidal, reltol 1e-4, factor 20, 20 ns step limit", ".option reltol=1e-4 trtol=20 method=trap cshunt=1e-17", 0.4),
    ("gear, reltol 1e-4, factor 10, 10 ns step limit", ".option reltol=1e-4 trtol=10 method=gear cshunt=1e-17", 0.2),
]


def n_wake():
    """The sequencer's wait, N_WAKE, as rtl/seq.sv sets it."""
    match = re.search(r"parameter\s+int\s+N_WAKE\s*=\s*(\d+)", (ROOT / "rtl/seq.sv").read_text())
    if not match:
        raise modmeas.MeasureError("rtl/seq.sv sets no N_WAKE")
    return int(match[1])


def ready_sample():
    """Index of the first sample that READY must be high at: READY rises on the
    (2 + N_WAKE)th rising CLK edge after the PD release (two synchroniser
    edges, then N_WAKE counted ones), and sample k follows rising edge k."""
    first_edge = int(np.ceil((PD_RELEASE - DELAY) / PERIOD))
    return first_edge + 2 + n_wake() - 1


def parents_text():
    """The parent subcircuits, without their .include lines: the cells come from signoff's netlist."""
    kept = []
    for name in PARENTS:
        text = (ROOT / name).read_text()
        kept.append(f"* ---- {name} ----")
        kept += [line for line in text.splitlines() if not re.match(r"(?i)\s*\.inc", line)]
    return "\n".join(kept) + "\n"


def end_time():
    # 2 synchroniser cycles and N_WAKE before READY, 200 bits after it, and margin
    return PD_RELEASE + (2 + n_wake() + 2 + modmeas.CYCLES + 6) * PERIOD


def sample_times(t_end):
    """The times at which DOUT and READY are read: 5 ns before each falling CLK edge."""
    return DELAY + PERIOD / 2 - 5e-9 + PERIOD * np.arange(int(t_end / PERIOD))


def trtol(option):
    """The truncation-error factor that an .option line sets (ngspice's default 7 if none)."""
    found = re.search(r"(?i)\btrtol=([0-9.eE+-]+)", option)
    return float(found[1]) if found else 7.0


def deck(vin, header, netlist, parents, out, option, factor):
    t_end = end_time()
    return f"""* mod: whole macro converting {vin:+g} V
.include "{header}"
.include "{netlist}"
.include "{parents}"
* conversion runs: the tolerance, method and step limit of this attempt
* (ATTEMPTS in benches/mod.py), the default sparse solver (KLU stopped a
* run: docs/failures.md); the clock's corners inside each edge are
* breakpoints, so every edge is crossed in steps of 0.25 ns or less
{option}
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vinp inp_s 0 {0.6 + vin / 2}
Rinp inp_s inp 1k
Cinp inp 0 {C_IN}
Vinn inn_s 0 {0.6 - vin / 2}
Rinn inn_s inn 1k
Cinn inn 0 {C_IN}
Vrefp vrefp_s 0 0.85
Rrefp vrefp_s vrefp 100
Crefp vrefp 0 {C_REF}
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 100
Crefn vrefn 0 {C_REF}
Vvcm vcm_s 0 0.6
Rvcm vcm_s vcm 100
Cvcm vcm 0 {C_REF}
Vclk clk_s 0 {clock.clock_pwl([(0, t_end)], DELAY, points=EDGE_POINTS)}
Rclk clk_s clk 50
Cclk clk 0 {C_PIN}
Vpd pd_s 0 PWL(0 {{vddd}} {PD_RELEASE} {{vddd}} {PD_RELEASE + 1e-9} 0)
Rpd pd_s pd 50
Cpd pd 0 {C_PIN}
Xdut vdda vddd 0 inp inn vrefp vrefn vcm clk pd dout ready mimbit
* pin loads of the next stage (a digital filter's input and wiring)
Cdout dout 0 20f
Cready ready 0 20f
.tran 2n {t_end} 0 {STEP_LIMIT * factor:.4g}
.control
{seqcosim.control_lines(trtol(option))}
save v(dout) v(ready) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
rusage all
wrdata {out} v(dout) v(ready) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
"""


def read_waves(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise modmeas.MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 12:
        raise modmeas.MeasureError(f"{path}: {data.shape[1]} columns, 12 expected")
    # ngspice writes some breakpoints twice, at the same time: keep the last
    # row of each such pair; a time that goes back is left for modmeas to refuse
    repeated = np.flatnonzero(np.diff(data[:, 0]) == 0)
    data = np.delete(data, repeated, axis=0)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5] - data[:, 7], data[:, 9] - data[:, 11]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    parents = folder / "parents.spice"
    vvp = seqcosim.build(folder)
    parents.write_text(seqcosim.replace_instance(parents_text(), vvp.name))

    stop = threading.Event()

    def convert(name):
        out = folder / f"mod_{name}.txt"
        start = time.monotonic()
        try:
            log, attempt = ladder.run(folder, f"mod_{name}", lambda option, factor: deck(INPUTS[name], header, netlist, parents, out, option, factor), ATTEMPTS, stop)
            return log, attempt, (time.monotonic() - start) / 60
        except ladder.LadderError:
            stop.set()     # the other input's figures can no longer count: end its run
            raise

    def model_params():
        try:
            return model_bench.corner_params(folder / "model", header, netlist, float(os.environ["SIGNOFF_TEMP"]), jobs=1)
        except model_blocks.BlockError:
            stop.set()
            raise

    print("mod: the sequencer is co-simulated from build/seq/seq_syn.v (Icarus, d_cosim); every other block is transistors")
    with ThreadPoolExecutor(len(INPUTS) + 1) as pool:
        model_run = pool.submit(model_params)
        done = dict(zip(INPUTS, pool.map(convert, INPUTS)))
        params, shown = model_run.result()
    samples = sample_times(end_time())
    errors, averages = {}, {}
    for name, vin in INPUTS.items():
        times, dout, ready, y1, y2 = read_waves(folder / f"mod_{name}.txt")
        usable = samples[samples < times[-1]]
        bits, first = modmeas.bits_after_ready(times, dout, ready, usable, vddd)
        if first != ready_sample():
            raise modmeas.MeasureError(f"{name}: READY rose after rising edge {first}, not {ready_sample()} as N_WAKE = {n_wake()} gives: the sequencer miscounted (docs/failures.md)")
        average = modmeas.sinc2_average(bits)
        errors[name] = modmeas.error_pct_fs(average, vin)
        averages[name] = average
        after = times >= usable[first]
        print(f"vin_{name}_v = {vin}")
        print(f"attempt_{name} = {done[name][1]}")
        print(f"minutes_{name} = {done[name][2]:.1f}")
        print(f"avg_{name}_v = {average:.6f}")
        print(f"err_{name}_pct_fs = {errors[name]:.4f}")
        print(f"ready_{name}_us = {(usable[first] - PD_RELEASE) * 1e6:.3f}")
        print(f"ones_{name} = {bits[:modmeas.CYCLES].mean():.4f}")
        print(f"y1_peak_{name}_v = {np.max(np.abs(y1[after])):.4f}")
        print(f"y2_peak_{name}_v = {np.max(np.abs(y2[after])):.4f}")
    # the model on the same input, from reset, noise off
    u = np.full(modmeas.CYCLES, INPUTS[AGREE_INPUT])
    v, _, _ = model_loop.simulate(params, u, noise=False)
    model_average = modmeas.sinc2_average((v > 0).astype(int))
    transistor_average = averages[AGREE_INPUT]
    for name in ("a1", "b2", "c2", "gain1_least_db", "gain2_least_db", "settle1_pct", "offset1_mv", "cmp_offset_mv"):
        print(f"model_{name} = {shown[name]:.6g}")
    print(f"model_avg_{AGREE_INPUT}_v = {model_average:.6f}")
    print(f"agree_pct_fs = {100 * abs(model_average - transistor_average) / modmeas.FULL_SCALE:.4f}")
    print("seq_cosim = 1")
    print(f"err_pct_fs = {abs(modmeas.worst(errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (modmeas.MeasureError, ladder.LadderError, seqcosim.CosimError, model_blocks.BlockError, model_loop.ParamsError, KeyError, ValueError) as error:
        sys.exit(f"mod: {error}")
