"""Tests of the bench clock writer (benches/clock.py)."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clock  # noqa: E402


def corners(text):
    words = re.fullmatch(r"PWL\((.*)\)", text)[1].split()
    return [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]


def test_edges_of_a_free_running_clock():
    points = corners(clock.clock_pwl([(0, 1e-6)], delay=10e-9, level="1.2"))
    # three whole pulses fit in 1 us: rises at 10, 400.625 and 791.25 ns, each 1 ns, high for half a period
    assert [t for t, v in points[1:5]] == pytest.approx([10e-9, 11e-9, 205.3125e-9, 206.3125e-9])
    assert [v for t, v in points[1:5]] == ["0", "1.2", "1.2", "0"]
    assert points[5][0] == pytest.approx(400.625e-9)
    assert len(points) == 1 + 4 * 3


def test_stop_and_restart_leave_no_runt():
    points = corners(clock.clock_pwl([(0, 0.5e-6), (1.2e-6, 2e-6)], delay=10e-9, level="1"))
    rises = [t for (t, v), (t2, v2) in zip(points, points[1:]) if v == "0" and v2 == "1"]
    # the pulse rising at 400.625 ns would end after the stop at 0.5 us, the one at
    # 1.181875 us starts before the restart, and the one at 1.963125 us ends after 2 us
    assert rises == pytest.approx([10e-9, 1.5725e-6])


def test_times_increase():
    times = [t for t, v in corners(clock.clock_pwl([(0, 20e-6), (1022e-6, 1036e-6)]))]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_no_pulse_fails():
    with pytest.raises(ValueError):
        clock.clock_pwl([(0, 100e-9)])


def test_corners_inside_the_edges():
    points = corners(clock.clock_pwl([(0, 0.5e-6)], delay=10e-9, level="1.2", points=3))
    # rising edge 10-11 ns in quarters, on the ramp; the falling edge mirrors it
    assert [t for t, v in points[1:6]] == pytest.approx([10e-9, 10.25e-9, 10.5e-9, 10.75e-9, 11e-9])
    assert [float(v) for t, v in points[1:6]] == pytest.approx([0, 0.3, 0.6, 0.9, 1.2])
    assert [float(v) for t, v in points[6:11]] == pytest.approx([1.2, 0.9, 0.6, 0.3, 0])
    assert points[7][0] - points[6][0] == pytest.approx(0.25e-9)


def test_corners_inside_an_edge_of_a_parameter_level():
    text = clock.clock_pwl([(0, 0.5e-6)], delay=10e-9, points=1)
    assert "1.05e-08 {vddd*0.5}" in text


def test_negative_corner_count_fails():
    with pytest.raises(ValueError):
        clock.clock_pwl([(0, 1e-6)], points=-1)
