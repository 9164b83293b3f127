"""Tests of the wake bench's command (benches/wake.py): the figures it reads
from ngspice's output, and the deck it makes of benches/wake.sp."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ladder  # noqa: E402
import wake  # noqa: E402


def test_figures_with_either_exponent():
    # ngspice's echo writes 9.80766E-05; a figure with it was dropped before
    log = "bias_err1_pct = 9.80766E-05\nwake_us = 10.3147\npd_drift_ua = 6.72e-07\nt_bit1 =  1.231519e-05 from= 1\n"
    assert wake.FIGURE.findall(log) == [("bias_err1_pct", "9.80766E-05"), ("wake_us", "10.3147"), ("pd_drift_ua", "6.72e-07")]


def test_parameter_with_and_without_prefix():
    text = ".param tstop=20u\n.param tper=390.625n\n.param trel2=1021u\n.param k=3\n"
    assert wake.parameter(text, "tstop") == pytest.approx(20e-6)
    assert wake.parameter(text, "tper") == pytest.approx(390.625e-9)
    assert wake.parameter(text, "k") == 3
    with pytest.raises(ladder.LadderError):
        wake.parameter(text, "tend")


def test_deck_of_the_bench():
    template = wake.DECK.read_text()
    text = wake.deck(template, "h.spice", "n.spice", "p.spice", ".option reltol=1e-4 trtol=20 method=trap", 0.25)
    assert '.include "h.spice"' in text and ".include spice/mimbit.spice" not in text
    assert ".option reltol=1e-4 trtol=20 method=trap" in text
    assert "Vclk clk_s 0 PWL(" in text and "PULSE" not in text
    assert "{vddd*0.25}" in text and "{vddd*0.75}" in text      # corners inside the edges
    # the 2 us step limit of the power-down, scaled by the attempt's factor
    assert ".tran 1n {tend} 0 5e-07" in text
    # the clock stops at 20 us and restarts at 1022 us: no corner in between
    corners = [float(word) for word in text.split("Vclk clk_s 0 PWL(")[1].split(")")[0].split()[0::2]]
    assert not any(20e-6 < t < 1022e-6 for t in corners)


def test_deck_without_its_lines_fails():
    template = wake.DECK.read_text()
    with pytest.raises(ladder.LadderError):
        wake.deck(template.replace(".include spice/mimbit.spice", ""), "h", "n", "p", ".option x", 1.0)
    with pytest.raises(ladder.LadderError):
        wake.deck(template.replace(".option reltol=1e-4 trtol=20", ".option reltol=1e-3"), "h", "n", "p", ".option x", 1.0)
    with pytest.raises(ladder.LadderError):
        wake.with_clock(template.replace("Bclk", "Bclock"))
