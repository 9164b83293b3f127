"""Tests of the conversion bench's own arithmetic (benches/mod.py): where
READY must rise, and the deck's clock and options."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mod  # noqa: E402
import modmeas  # noqa: E402


def project(tmp_path, text):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/seq.sv").write_text(text)
    return tmp_path


def test_ready_sample_of_the_design(monkeypatch, tmp_path):
    # PD falls at 0.5 us; the first rising edge after it is edge 2 (791.25 ns);
    # edges 2 and 3 synchronise, edges 4 to 27 count 24: READY after edge 27
    monkeypatch.setattr(mod, "ROOT", project(tmp_path, "parameter int N_WAKE = 24  // x\n"))
    assert mod.n_wake() == 24
    assert mod.ready_sample() == 27


def test_ready_sample_follows_n_wake(monkeypatch, tmp_path):
    monkeypatch.setattr(mod, "ROOT", project(tmp_path, "  parameter int N_WAKE = 4\n"))
    assert mod.ready_sample() == 7


def test_no_n_wake_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mod, "ROOT", project(tmp_path, "parameter int N_WAIT = 24\n"))
    with pytest.raises(modmeas.MeasureError):
        mod.ready_sample()


def test_deck_has_edge_corners_and_no_interpolated_output(tmp_path):
    text = mod.deck(0.25, "h.spice", "n.spice", "p.spice", tmp_path / "o.txt", ".option reltol=1e-3 trtol=40", 1.0)
    assert ".options interp" not in text
    assert "{vddd*0.25}" in text and "{vddd*0.75}" in text
    assert ".option reltol=1e-3 trtol=40" in text
    assert "set xtrtol=40" in text
    assert f".tran 2n {mod.end_time()} 0 5e-08" in text


def rows(times):
    return "\n".join(" ".join(f"{t:g} {v:g}" for v in (1, 0, 0.7, 0.6, 0.65, 0.6)) for t in times) + "\n"


def test_read_waves_keeps_one_row_of_a_repeated_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(rows([0, 1e-9, 1e-9, 2e-9]))
    times, dout, ready, y1, y2 = mod.read_waves(path)
    assert list(times) == [0, 1e-9, 2e-9]
    assert y1 == pytest.approx([0.1] * 3)
    assert y2 == pytest.approx([0.05] * 3)


def test_read_waves_leaves_a_time_going_back_to_be_refused(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(rows([0, 2e-9, 1e-9]))
    times, dout, ready, y1, y2 = mod.read_waves(path)
    with pytest.raises(modmeas.MeasureError):
        modmeas.bits_after_ready(times, dout, ready, [0.5e-9], 1.0)


def test_read_waves_garbled_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 x\n")
    with pytest.raises(modmeas.MeasureError):
        mod.read_waves(path)


def test_truncation_factor_of_an_option_line():
    assert mod.trtol(".option reltol=1e-4 trtol=20 method=trap") == 20
    assert mod.trtol(".option reltol=1e-4 TRTOL=7.5") == 7.5
    assert mod.trtol(".option reltol=1e-4") == 7      # ngspice's default


def test_deck_keeps_its_factor_with_the_cosimulated_sequencer(tmp_path):
    # XSPICE would set trtol to 1 for the whole deck without `set xtrtol`
    text = mod.deck(0.25, "h.spice", "n.spice", "p.spice", tmp_path / "o.txt", mod.ATTEMPTS[0][1], mod.ATTEMPTS[0][2])
    assert "set xtrtol=20" in text
    assert text.index("set xtrtol=20") < text.index("\nrun\n")


def test_every_attempt_at_reltol_1e4():
    assert all("reltol=1e-4" in option for _, option, _ in mod.ATTEMPTS)
    assert "method=gear" in mod.ATTEMPTS[0][1] and "method=trap" in mod.ATTEMPTS[1][1]


def test_plot_of_a_missing_run_fails(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    import plot_conversion
    with pytest.raises(SystemExit, match="missing"):
        plot_conversion.main(tmp_path, tmp_path / "out.png", "t")
