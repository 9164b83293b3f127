"""wake: the command that runs benches/wake.sp on the whole macro.

A command bench of signoff: it takes the deck benches/wake.sp, puts
$SIGNOFF_HEADER (models and corner), the cells of $SIGNOFF_NETLIST (the drawn
int1 among them, from its extracted layout) and the parents int2 and mimbit
in place of its `.include spice/mimbit.spice`,
replaces its gated PULSE clock by a PWL source with the same edges and
three corners inside each (benches/clock.py), runs it through benches/ladder.py (ATTEMPTS below:
another integration method or step limit where ngspice stops with
"timestep too small"), and prints the figures that the deck's control
section printed (wake_us, pd_ua, active_ma and the rest), with the attempt
that made them and the minutes the run took (`minutes`).

Every block is transistors here, the sequencer too: rows 5-7 count its
current and edges. The deck's 2 us step limit lets the 1 ms of power-down
pass in large steps (benches/wake.sp says why that leaves the active parts
as they were).
"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock  # noqa: E402
import ladder  # noqa: E402
from mod import parents_text  # noqa: E402

DECK = Path(__file__).resolve().parent / "wake.sp"
# ngspice's echo writes exponents with a capital E (9.80766E-05)
FIGURE = re.compile(r"(?m)^([a-z_]\w*) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")


SCALE = {"n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# Corners inside each 1 ns clock edge (benches/clock.py), as in mod: each is
# a breakpoint, so the edge is crossed in steps of 0.25 ns or less. Without
# them three of the four wake runs that stopped (tt and ff_hot, working tree
# of the RV1/RV2 changes) stopped 0.30 to 0.49 ns into a rising clock edge,
# as the first inverters after CLK switched; the ff_hot run that stopped so
# at 1028.53 us with two step limits ran through with them (docs/failures.md).
EDGE_POINTS = 3
# The attempts (benches/ladder.py), all at a relative tolerance of 1e-4 and
# a truncation-error factor of 20: each changes the time steps from the
# start, so a run that stopped is a new run, not a repeat of the stop.
# (what, .option line, factor on the deck's 2 us step limit)
ATTEMPTS = [
    ("gear, 2 us step limit", ".option reltol=1e-4 trtol=20 method=gear", 1.0),
    ("trapezoidal, 2 us step limit", ".option reltol=1e-4 trtol=20 method=trap", 1.0),
    ("gear, 100 ns step limit", ".option reltol=1e-4 trtol=20 method=gear", 0.05),
]


def parameter(text, name):
    found = re.search(rf"(?m)^\.param {name}=([\d.]+)([num]?)\s*$", text)
    if not found:
        raise ladder.LadderError(f"benches/wake.sp has no '.param {name}=' line")
    return float(found[1]) * SCALE[found[2]]


def with_clock(text):
    """The deck's gated PULSE clock (Vck, Vgate, Bclk) as one PWL source with the same edges (benches/clock.py)."""
    windows = [(0.0, parameter(text, "tstop")), (parameter(text, "tstart2"), parameter(text, "tend"))]
    pwl = clock.clock_pwl(windows, parameter(text, "tdel"), points=EDGE_POINTS)
    text, found = re.subn(r"(?ms)^Vck .*?^Bclk [^\n]*$", f"Vclk clk_s 0 {pwl}", text)
    if found != 1:
        raise ladder.LadderError("benches/wake.sp must define its clock as Vck, Vgate and Bclk, in that order")
    return text


def deck(template, header, netlist, parents, option, factor):
    text, found = re.subn(r"(?m)^\.include spice/mimbit\.spice[ \t]*$",
                          f'.include "{header}"\n.include "{netlist}"\n.include "{parents}"', template)
    if found != 1:
        raise ladder.LadderError("benches/wake.sp must hold one '.include spice/mimbit.spice'")
    text, found = re.subn(r"(?m)^\.option reltol=1e-4 trtol=20[ \t]*$", option, text)
    if found != 1:
        raise ladder.LadderError("benches/wake.sp must hold one '.option reltol=1e-4 trtol=20'")
    return ladder.scale_step(with_clock(text), factor)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    parents = folder / "parents.spice"
    parents.write_text(parents_text())
    template = DECK.read_text()
    start = time.monotonic()
    log, attempt = ladder.run(folder, "wake", lambda option, factor: deck(template, header, netlist, parents, option, factor), ATTEMPTS)
    minutes = (time.monotonic() - start) / 60
    figures = FIGURE.findall(log)
    if not figures:
        raise ladder.LadderError("the wake deck printed no figure")
    print(f"attempt = {attempt}")
    print(f"minutes = {minutes:.1f}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ladder.LadderError as error:
        sys.exit(f"wake: {error}")
