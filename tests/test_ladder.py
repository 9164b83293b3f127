"""Tests of the retry ladder for whole-macro runs (benches/ladder.py), with a
stand-in ngspice on PATH that stops or passes as each case needs."""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ladder  # noqa: E402


def fake_ngspice(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}"}


def deck(option, factor):
    return f"* t\n{option}\n.tran 2n 1u 0 {20e-9 * factor:.4g}\n.end\n"


# gear, then the trapezoidal method, then gear at a quarter of the step limit
ATTEMPTS = [
    ("gear", ".option reltol=1e-4 trtol=20", 1.0),
    ("trapezoidal", ".option reltol=1e-4 trtol=20 method=trap", 1.0),
    ("gear, a quarter of the step limit", ".option reltol=1e-4 trtol=20", 0.25),
]


def test_second_attempt_after_a_timestep_stop(tmp_path, monkeypatch):
    # the stand-in stops on the gear decks and passes the trapezoidal one
    env = fake_ngspice(tmp_path, 'if grep -q trap "$2"; then echo "x = 1"; else echo "doAnalyses: TRAN:  Timestep too small; time = 1e-6"; fi\n')
    monkeypatch.setenv("PATH", env["PATH"])
    text, number = ladder.run(tmp_path, "d", deck, ATTEMPTS)
    assert number == 2
    assert "x = 1" in text
    assert (tmp_path / "d.attempt1.log").exists()


def test_every_attempt_stopping_fails(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, 'echo "Timestep too small; time = 2e-6"\n')
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(ladder.LadderError, match="every attempt"):
        ladder.run(tmp_path, "d", deck, ATTEMPTS)


def test_other_error_is_not_retried(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, 'echo "Error: unknown subckt"; exit 1\n')
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(ladder.LadderError, match="attempt 1"):
        ladder.run(tmp_path, "d", deck, ATTEMPTS)


def test_a_failed_measure_is_no_ngspice_error(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, 'echo "Error: measure  t1  when(WHEN) : out of interval"; echo "y = 2"\n')
    monkeypatch.setenv("PATH", env["PATH"])
    text, number = ladder.run(tmp_path, "d", deck, ATTEMPTS)
    assert number == 1


def test_scale_step():
    assert ladder.scale_step(".tran 2n 90u 0 20n\n", 0.25) == ".tran 2n 90u 0 5e-09\n"
    assert ladder.scale_step(".tran 1n {tend} 0 100n", 1.0) == ".tran 1n {tend} 0 1e-07"
    assert ladder.scale_step(".tran 1n {tend} 0 2u", 0.25) == ".tran 1n {tend} 0 5e-07"
    assert ladder.scale_step(".tran 1n {tend} 0 3e-6", 2.0) == ".tran 1n {tend} 0 6e-06"
    with pytest.raises(ladder.LadderError):
        ladder.scale_step(".tran 1n {tend} 0 2x", 1.0)      # garbled limit
    with pytest.raises(ladder.LadderError):
        ladder.scale_step(".tran 2n 90u\n", 1.0)      # no step limit
    with pytest.raises(ladder.LadderError):
        ladder.scale_step("* no analysis\n", 1.0)


def test_stop_ends_a_running_attempt(tmp_path, monkeypatch):
    import threading
    env = fake_ngspice(tmp_path, 'sleep 30; echo "x = 1"\n')
    monkeypatch.setenv("PATH", env["PATH"])
    stop = threading.Event()
    stop.set()
    with pytest.raises(ladder.LadderError, match="stopped"):
        ladder.run(tmp_path, "d", deck, ATTEMPTS, stop)


def test_a_bench_gives_its_own_attempts(tmp_path, monkeypatch):
    # the stand-in stops on every deck at 1e-3 and passes the one at 1e-4
    env = fake_ngspice(tmp_path, 'if grep -q "reltol=1e-4" "$2"; then echo "x = 3"; else echo "Timestep too small; time = 3e-6"; fi\n')
    monkeypatch.setenv("PATH", env["PATH"])
    attempts = [("a", ".option reltol=1e-3 trtol=40", 1.0), ("b", ".option reltol=1e-3 trtol=20", 0.4), ("c", ".option reltol=1e-4 trtol=20", 0.4)]
    text, number = ladder.run(tmp_path, "d", deck, attempts)
    assert number == 3
    assert (tmp_path / "d.attempt2.log").exists()


def test_more_fields_reach_the_deck(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, 'echo "x = 4"\n')
    monkeypatch.setenv("PATH", env["PATH"])
    seen = []
    ladder.run(tmp_path, "d", lambda option, factor, grid: seen.append(grid) or deck(option, factor), attempts=[("a", ".option reltol=1e-3", 1.0, True)])
    assert seen == [True]


def test_error_behind_a_progress_line_is_seen(tmp_path, monkeypatch):
    # ngspice writes its progress with carriage returns; an error right after
    # one shares its line
    env = fake_ngspice(tmp_path, 'printf " Reference value :  1.0e-05\\rError: time reversal in Icarus Shim VPI!\\n"\n')
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(ladder.LadderError, match="time reversal"):
        ladder.run(tmp_path, "d", deck, ATTEMPTS)
