"""Tests of the sequencer's logic bench (benches/seq.py with rtl/tb/): the
parser of a run's last line, N_WAKE read from the RTL, the RTL passing, and
wrong sequencers (tests/cases/seq_bench_*) that the bench and the reset test
must report; missing tools, broken sources, a crashed run and a time-out
must fail."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import seq  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_result_known_answers():
    assert seq.result("seq_tb: 91 wake-ups\nfailures = 0\n", "failures") == 0
    assert seq.result("x = 3\nfailures = 17\n\n", "failures") == 17
    assert seq.result("unknown_outputs = 522", "unknown_outputs") == 522


@pytest.mark.parametrize("output", [
    "",
    "seq_tb: 91 wake-ups\n",
    "failures = \n",
    "failures = x\n",
    "failures = 3 4\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures: 0\n",
    "unknown_outputs = 0\n",
    "failures = 0\nseq_tb: bench error\n",
])
def test_result_missing_or_garbled_fails(output):
    with pytest.raises(seq.SeqBenchError):
        seq.result(output, "failures")


def test_n_wake_read_from_the_parameter():
    assert seq.n_wake("module seq #(\n    parameter int N_WAKE = 24  // 9.4 us\n) (\n") == 24
    assert seq.n_wake("  parameter int N_WAKE = 7\n") == 7
    for text in ("module seq;\n", "parameter int N_WAKE = 0\n",
                 "parameter int N_WAKE = 4\nparameter int N_WAKE = 5\n"):
        with pytest.raises(seq.SeqBenchError):
            seq.n_wake(text)
    assert seq.n_wake((ROOT / "rtl/seq.sv").read_text()) >= 1


def test_rtl_passes(tmp_path):
    failures, unknown, summary = seq.rtl(tmp_path)
    assert (failures, unknown) == (0, 0)
    assert "wake-ups" in summary


@pytest.mark.parametrize("case, unknown_expected", [
    ("seq_bench_one_stage_sync.sv", False),   # READY one edge early
    ("seq_bench_rst_late.sv", False),         # rst_int one edge after READY
    ("seq_bench_sync_clear.sv", True),        # PD clears only at a clock edge
])
def test_wrong_sequencer_fails(tmp_path, case, unknown_expected):
    failures, unknown, _ = seq.rtl(tmp_path, CASES / case)
    assert failures > 0
    assert (unknown > 0) == unknown_expected


def test_wrong_netlist_fails(tmp_path):
    # READY stuck low on the Liberty's tie-cell models: READY misses every
    # wake-up, and both outputs are known
    failures, unknown, _ = seq.gates(tmp_path, netlist=CASES / "seq_bench_stuck.v")
    assert failures > 0
    assert unknown == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="make seq"):
        seq.gates(tmp_path, root=tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="no module seq"):
        seq.gates(tmp_path, netlist=CASES / "seq_bench_garbled.sv")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="Liberty"):
        seq.gates(tmp_path, netlist=CASES / "seq_bench_stuck.v", pdk_root=tmp_path / "nokit")


def test_source_that_does_not_compile_fails(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="iverilog"):
        seq.rtl(tmp_path, CASES / "seq_bench_garbled.sv")


def test_crashed_run_fails_despite_its_result_line(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="vvp"):
        seq.simulate(tmp_path, "fatal", "seq_tb", [CASES / "seq_bench_fatal_tb.sv"], 24)


def test_time_out_fails(tmp_path):
    with pytest.raises(seq.SeqBenchError, match="no end after"):
        seq.run(["sleep", "5"], tmp_path, "sleep", timeout=0.2)


def test_script_without_iverilog_prints_no_figure(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PATH"] = str(empty)
    done = subprocess.run([sys.executable, str(ROOT / "benches/seq.py"), str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert " = " not in done.stdout
