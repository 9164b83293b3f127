"""wake: the command that runs benches/wake.sp on the whole macro.

A command bench of signoff: it takes the deck benches/wake.sp, puts
$SIGNOFF_HEADER (models and corner), the cells of $SIGNOFF_NETLIST and the
parents int1, int2 and mimbit in place of its `.include spice/mimbit.spice`,
replaces its gated PULSE clock by a PWL source with the same
edges (benches/clock.py), runs it through benches/ladder.py (another integration method where
ngspice stops with "timestep too small"), and prints the figures that the
deck's control section printed (wake_us, pd_ua, active_ma and the rest),
with the attempt that made them.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock  # noqa: E402
import ladder  # noqa: E402
from mod import parents_text  # noqa: E402

DECK = Path(__file__).resolve().parent / "wake.sp"
FIGURE = re.compile(r"(?m)^([a-z_]\w*) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$")


SCALE = {"n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parameter(text, name):
    found = re.search(rf"(?m)^\.param {name}=([\d.]+)([num]?)\s*$", text)
    if not found:
        raise ladder.LadderError(f"benches/wake.sp has no '.param {name}=' line")
    return float(found[1]) * SCALE[found[2]]


def with_clock(text):
    """The deck's gated PULSE clock (Vck, Vgate, Bclk) as one PWL source with the same edges (benches/clock.py)."""
    windows = [(0.0, parameter(text, "tstop")), (parameter(text, "tstart2"), parameter(text, "tend"))]
    pwl = clock.clock_pwl(windows, parameter(text, "tdel"))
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
    log, attempt = ladder.run(folder, "wake", lambda option, factor: deck(template, header, netlist, parents, option, factor))
    figures = FIGURE.findall(log)
    if not figures:
        raise ladder.LadderError("the wake deck printed no figure")
    print(f"attempt = {attempt}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ladder.LadderError as error:
        sys.exit(f"wake: {error}")
