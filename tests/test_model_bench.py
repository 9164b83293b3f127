"""Tests of model/bench.py: the parameter lines it prints and the tone figures."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, loop  # noqa: E402


def test_parameter_lines_every_field_and_gain_in_db():
    p = loop.Params(gain1=((0.0212, 5000.0), (0.4037, 1000.0)), gain2=((0.0, 100.0),), offset1_v=-2e-3)
    lines = bench.parameter_lines(p)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["gain1_db_at_21mv"]) == pytest.approx(20 * math.log10(5000))
    assert float(values["gain1_db_at_404mv"]) == pytest.approx(60.0)
    assert float(values["gain2_db_at_0mv"]) == pytest.approx(40.0)
    assert float(values["offset1_v"]) == pytest.approx(-2e-3)
    for field in ("a1", "b2", "c2", "vr", "fs", "settle1", "settle2", "n1_white_v2", "n1_flicker_v2",
                  "n2_white_v2", "n2_flicker_v2", "offset2_v", "cmp_offset_v"):
        assert field in values


def test_tone_figures_noise_lowers_sndr():
    ideal = bench.tone_figures(loop.Params(), seeds=(1,))
    # 40 uVrms of white noise in the band: SNR about 20 log(0.177 / 40e-6) = 72.9 dB
    noisy = bench.tone_figures(loop.Params(n1_white_v2=128 * 40e-6 ** 2), seeds=(1,))
    assert ideal[0][0] > 82
    assert noisy[0][0] == pytest.approx(72.9, abs=1.0)
    assert ideal[1][0] > 90
