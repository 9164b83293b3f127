"""Tests of the co-simulated sequencer (benches/seqcosim.py): the instance it
replaces, and a known answer through Yosys, Icarus and ngspice's d_cosim
with a hand-written two-flip-flop netlist (tests/cases/seq_sync.v)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clock  # noqa: E402
import seqcosim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TOP = ".subckt top VDDD VSS clk_seq PD rst_int ready_i\nXseq VDDD VSS clk_seq PD rst_int ready_i seq\n.ends top\n"


def test_instance_replaced_by_bridges_and_cosim():
    text = seqcosim.replace_instance(TOP, "seq.vvp")
    assert "Xseq" not in text
    assert "Aseqin [clk_seq PD] [seq_clk_d seq_pd_d] seq_adc" in text
    assert "Aseqout [seq_rst_d seq_ready_d] [rst_int ready_i] seq_dac" in text
    assert 'sim_args=["seq.vvp"] delay=0.4n' in text and 'simulation="ivlng"' in text
    assert "rise_delay=1p fall_delay=1p" in text
    assert "in_low={vddd/2} in_high={vddd/2}" in text


def test_missing_or_repeated_instance_fails():
    with pytest.raises(seqcosim.CosimError):
        seqcosim.replace_instance(".subckt top a b\n.ends top\n", "seq.vvp")
    with pytest.raises(seqcosim.CosimError):
        seqcosim.replace_instance(TOP + TOP, "seq.vvp")


def test_control_line_keeps_the_factor():
    assert seqcosim.control_lines(20) == "set xtrtol=20"
    assert seqcosim.control_lines(7.0) == "set xtrtol=7"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seqcosim.CosimError, match="make seq"):
        seqcosim.build(tmp_path, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "build/seq").mkdir(parents=True)
    (tmp_path / "build/seq/seq_syn.v").write_text("module seq(clk, pd);\nendmodule\n")
    with pytest.raises(seqcosim.CosimError, match="no module seq"):
        seqcosim.build(tmp_path, tmp_path)


def test_ready_on_the_second_edge_after_the_release(tmp_path):
    # PD falls at 0.5 us; rising clock edges at 10 ns + k 390.625 ns, so the
    # second after the release starts at 1181.875 ns and is at half VDD 0.5 ns
    # later (a corner of the clock's PWL, so a time point); READY (the second
    # flip-flop) is at half VDD 1 ps (bridge) plus 0.4 ns (d_cosim) plus half
    # its 0.1 ns edge after that: 1182.826 ns; rst_int falls with it
    root = tmp_path / "root"
    (root / "build/seq").mkdir(parents=True)
    shutil.copy(CASES / "seq_sync.v", root / "build/seq/seq_syn.v")
    vvp = seqcosim.build(tmp_path, root)
    deck = f"""* seqcosim test
.param vddd=1.2
{seqcosim.replace_instance(TOP, vvp.name)}
Vddd vddd 0 1.2
Vclk clk 0 {clock.clock_pwl([(0, 2e-6)], 10e-9, "1.2", points=3)}
Vpd pd 0 PWL(0 1.2 0.5u 1.2 0.501u 0)
Xtop vddd 0 clk pd rst ready top
Rready ready 0 100k
Rrst rst 0 100k
.tran 1n 2u 0 10n
.control
{seqcosim.control_lines(20)}
run
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_rst when v(rst)=0.6 fall=1
meas tran early find v(ready) at=1.1u
.endc
.end
"""
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "Override trtol to 20" in log
    figures = {}
    for name in ("t_ready", "t_rst", "early"):
        line = next((line for line in log.splitlines() if line.strip().startswith(name)), None)
        assert line is not None, f"{name} not measured"
        figures[name] = float(line.split("=")[1].split()[0])
    assert figures["t_ready"] == pytest.approx(1182.826e-9, abs=0.03e-9)
    assert figures["t_rst"] == pytest.approx(1182.826e-9, abs=0.03e-9)
    assert figures["early"] < 0.01
