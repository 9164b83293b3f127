"""Tests of the noise bench's post script (benches/noise_post.py)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise_post"
SCRIPT = ROOT / "benches" / "noise_post.py"


def run_script(run_dir, temp="105"):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(run_dir)}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True, check=False)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def copy_case(tmp_path):
    for name in ("noise_op.txt", "noise_wide.txt", "noise_band.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def test_known_answer():
    # Hand values for tests/cases/noise_post at 105 C, Cs1 = 1.35 pF, noise gain 1.25:
    #   kT/C   sqrt(4kT/(128*1.35p))                                   = 10.9934 uV
    #   OTA1   sqrt(150^2 - 30^2 - 40^2 - 20^2) uV / 1.25 / sqrt(128)   =  9.8995 uV
    #          (the flicker, "1/f" and igs sources leave; idid, igig, thermal stay)
    #   flick  sqrt(12^2 + 9^2) uV                                      = 15.0    uV
    #   gate   sqrt(2^2 + 1^2) uV (igd, igs)                            =  2.2361 uV
    #   int2   Cs2y 0.45 pF, Cs2r 0.225 pF, shaped by int1 over 10 kHz  =  1.3218 uV
    #   total                                                           = 21.2274 uV
    result = run_script(CASE)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["ktc_uvrms"] == pytest.approx(10.9934, rel=1e-4)
    assert got["ota1_thermal_uvrms"] == pytest.approx(9.8995, rel=1e-4)
    assert got["ota1_flicker_uvrms"] == pytest.approx(15.0, rel=1e-4)
    assert got["ota1_gate_uvrms"] == pytest.approx(2.2361, rel=1e-4)
    assert got["int2_uvrms"] == pytest.approx(1.3218, rel=1e-3)
    assert got["rest_uvrms"] == pytest.approx(2.5975, rel=1e-3)
    assert got["in_uvrms"] == pytest.approx(21.2274, rel=1e-4)
    assert got["ota1_cm_err_mv"] == pytest.approx(-0.4)


def test_kt_over_c_follows_temperature():
    # 4kT/(OSR Cs1) scales with absolute temperature: 27 C against 105 C
    hot = figures(run_script(CASE, "105").stdout)["ktc_uvrms"]
    room = figures(run_script(CASE, "27").stdout)["ktc_uvrms"]
    assert room / hot == pytest.approx((300.15 / 378.15) ** 0.5, rel=1e-6)
    # the architecture's figure: about 11 uVrms at 105 C with 1.35 pF (caps 0.9x)
    assert hot == pytest.approx(11.0, abs=0.1)


@pytest.mark.parametrize("a,b,worst", [(0.5, -3.0, -3.0), (-3.0, 0.5, -3.0),
                                       (4.0, 1.0, 4.0), (1.0, 4.0, 4.0)])
def test_worst_cm_error_both_orders(a, b, worst):
    assert noise_post.worst_cm_error(a, b) == worst


@pytest.mark.parametrize("a,b", [(6.0, 0.1), (0.1, 6.0), (-5.5, 0.0), (0.0, -5.5)])
def test_cm_error_beyond_5mv_gives_no_value(tmp_path, a, b):
    run_dir = copy_case(tmp_path)
    text = (CASE / "noise_op.txt").read_text()
    text = text.replace("cm_err_a_mv = 2.000000e-01", f"cm_err_a_mv = {a}")
    text = text.replace("cm_err_b_mv = -4.000000e-01", f"cm_err_b_mv = {b}")
    (run_dir / "noise_op.txt").write_text(text)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "in_uvrms" not in result.stdout
    assert "common mode" in result.stderr


def test_bias_not_started_gives_no_value(tmp_path):
    run_dir = copy_case(tmp_path)
    text = (CASE / "noise_op.txt").read_text().replace("ib1_b_ua = 1.600000e+01", "ib1_b_ua = 1e-4")
    (run_dir / "noise_op.txt").write_text(text)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "did not start" in result.stderr


@pytest.mark.parametrize("missing", ["noise_op.txt", "noise_wide.txt", "noise_band.txt"])
def test_missing_file_fails(tmp_path, missing):
    run_dir = copy_case(tmp_path)
    (run_dir / missing).unlink()
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "missing input file" in result.stderr
    assert "in_uvrms" not in result.stdout


def test_garbled_value_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    text = (CASE / "noise_wide.txt").read_text().replace("onoise_total = 1.500000e-04",
                                                         "onoise_total = 1.5e-04x")
    (run_dir / "noise_wide.txt").write_text(text)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_total_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    lines = (CASE / "noise_band.txt").read_text().splitlines()
    (run_dir / "noise_band.txt").write_text(
        "\n".join(l for l in lines if not l.startswith("inoise_total =")) + "\n")
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "inoise_total" in result.stderr


def test_sources_above_total_fail(tmp_path):
    # a summary whose flicker sources exceed its total is garbled, not a negative power
    run_dir = copy_case(tmp_path)
    text = (CASE / "noise_wide.txt").read_text().replace("onoise_total = 1.500000e-04",
                                                         "onoise_total = 4.000000e-05")
    (run_dir / "noise_wide.txt").write_text(text)
    result = run_script(run_dir)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_temperature_must_be_given(tmp_path):
    result = run_script(copy_case(tmp_path), temp=None)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_empty_file_fails(tmp_path):
    run_dir = copy_case(tmp_path)
    (run_dir / "noise_op.txt").write_text("")
    result = run_script(run_dir)
    assert result.returncode != 0
