"""The bench clock as a PWL source: every edge a literal time.

ngspice's PULSE source finds its next corner by dividing the time by the
period; with a period of 390.625 ns, which no binary number holds exactly,
that sometimes lands a hair after the corner and gives a step of 1e-20 s:
"timestep too small" at the same instant whatever the integration method
(docs/failures.md). A PWL source lists its corners, so nothing is divided.
"""

PERIOD = 1 / 2.56e6     # s
EDGE = 1e-9             # rise and fall time, s


def clock_pwl(windows, delay=10e-9, level="{vddd}", period=PERIOD, edge=EDGE):
    """PWL(...) text of a clock that runs inside each (start, stop) window.

    The rising edges lie at delay + k period (the phase of a free-running
    clock); a pulse is kept only if it lies wholly inside a window, so a
    stop or a restart leaves no runt. The clock is low outside the windows.
    """
    points = ["0 0"]
    cycles = int(max(stop for _, stop in windows) / period) + 1
    for k in range(cycles):
        rise = delay + k * period
        fall_end = rise + period / 2 + edge
        if any(start <= rise and fall_end <= stop for start, stop in windows):
            for time, value in ((rise, "0"), (rise + edge, level), (rise + period / 2, level), (fall_end, "0")):
                points.append(f"{time:.12g} {value}")
    if len(points) == 1:
        raise ValueError("no clock pulse lies inside the windows")
    return "PWL(" + " ".join(points) + ")"
