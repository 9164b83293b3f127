"""The bench clock as a PWL source: every edge a literal time.

ngspice's PULSE source finds its next corner by dividing the time by the
period; with a period of 390.625 ns, which no binary number holds exactly,
that sometimes lands a hair after the corner and gives a step of 1e-20 s:
"timestep too small" at the same instant whatever the integration method
(docs/failures.md). A PWL source lists its corners, so nothing is divided.

Each edge may carry corners inside it as well (`points`): every PWL corner
is a breakpoint, after which ngspice takes a short step, so the edge is
crossed in steps of a fraction of a nanosecond. The sequencer's flip-flops
need that at a loose tolerance: where one step spans a clock edge, a
flip-flop's master and slave are solved as open together and the count
races through (docs/failures.md).
"""

PERIOD = 1 / 2.56e6     # s
EDGE = 1e-9             # rise and fall time, s


def fraction(level, part):
    """The level times part, as PWL text: "{vddd*0.25}" for a parameter, a number for a number."""
    if level.startswith("{") and level.endswith("}"):
        return "{" + level[1:-1] + f"*{part:g}" + "}"
    return f"{float(level) * part:.6g}"


def clock_pwl(windows, delay=10e-9, level="{vddd}", period=PERIOD, edge=EDGE, points=0):
    """PWL(...) text of a clock that runs inside each (start, stop) window.

    The rising edges lie at delay + k period (the phase of a free-running
    clock); a pulse is kept only if it lies wholly inside a window, so a
    stop or a restart leaves no runt. The clock is low outside the windows.
    Each edge holds `points` corners evenly inside it, on the straight ramp.
    """
    if points < 0:
        raise ValueError("points inside an edge cannot be negative")
    inner = [(j / (points + 1)) for j in range(1, points + 1)]
    corners = ["0 0"]
    cycles = int(max(stop for _, stop in windows) / period) + 1
    for k in range(cycles):
        rise = delay + k * period
        fall_end = rise + period / 2 + edge
        if any(start <= rise and fall_end <= stop for start, stop in windows):
            fall = rise + period / 2
            pulse = [(rise, "0")] + [(rise + f * edge, fraction(level, f)) for f in inner] + [(rise + edge, level)]
            pulse += [(fall, level)] + [(fall + f * edge, fraction(level, 1 - f)) for f in inner] + [(fall_end, "0")]
            corners += [f"{time:.12g} {value}" for time, value in pulse]
    if len(corners) == 1:
        raise ValueError("no clock pulse lies inside the windows")
    return "PWL(" + " ".join(corners) + ")"
