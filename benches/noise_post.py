#!/usr/bin/env python3
"""Input-referred noise of the modulator from the noise bench's files.

Reads, from the run folder ($SIGNOFF_DIR, or the folder given as the first
argument), what benches/noise.sp wrote:

  noise_op.txt    cs1_f, gain_a, cm_err_a_mv, cm_err_b_mv, ib1_a_ua, ib1_b_ua
  noise_wide.txt  network A .noise summary, 100 Hz - 10 GHz (V rms per source)
  noise_band.txt  network B .noise summary, 100 Hz - 10 kHz (input-referred)

and the run's temperature from $SIGNOFF_TEMP (degrees C). Prints, as
"name = number", each term referred to the modulator's differential input
over the 10 kHz band, and their sum in quadrature, in_uvrms:

  ktc_uvrms           sampled kT/C of Cs1, both phases, both halves:
                      4kT / (OSR Cs1)
  ota1_thermal_uvrms  ota1's noise sampled at the end of p2: network A's
                      output noise over 100 Hz - 10 GHz less its flicker and
                      gate-current sources, divided by the noise gain, folded
                      into fs/2 (in-band share 1/OSR)
  ota1_flicker_uvrms  ota1's flicker noise 100 Hz - 10 kHz, referred to the
                      input with a factor of 1 (network B)
  ota1_gate_uvrms     gate-current noise into the summing nodes, referred as
                      i / (fs Cs1) (network B)
  int2_uvrms          int2's sampled kT/C (Cs2y = 2 and Cs2r = 1 units against
                      Cs1's 6), referred to the input through int1's in-band
                      gain a1 / |2 sin(pi f / fs)|, integrated over the band
  rest_uvrms          int2 and the gate-current term in quadrature
  in_uvrms            all of the above in quadrature

It is an estimate from .noise (ngspice has no periodic noise analysis). Not
included: ota2's noise (its netlist may be a port stub), the comparator's
(second-order shaped) and the references' (bench sources).

Exits non-zero, printing no in_uvrms, when a file or value is missing or
garbled, when either OTA instance's output common mode is more than 5 mV
from VCM (DR6), or when the bias block did not start.
"""

import math
import os
import re
import sys

K_BOLTZMANN = 1.380649e-23
FS = 2.56e6            # sampling clock, Hz
OSR = 128
F_BAND = FS / (2 * OSR)  # 10 kHz
A1 = 0.25              # Cs1 / Ci1
CS2Y_UNITS = 2         # int2's y1 capacitor, in 250 fF units (Cs1 has 6)
CS2R_UNITS = 1         # int2's DAC capacitor
CS1_UNITS = 6
CM_LIMIT_MV = 5.0
IB1_MIN_UA = 3.0

FLICKER = re.compile(r"flicker|1overf|1/f")
GATE = re.compile(r"_ig[sdb]$")
LINE = re.compile(r"^\s*([A-Za-z_][^=]*?)\s*=\s*(\S+)\s*$")


class NoiseInputError(Exception):
    """A missing, garbled or out-of-range input."""


def parse_values(path):
    """'name = number' lines of an ngspice print file, as a dict of floats."""
    if not os.path.isfile(path):
        raise NoiseInputError(f"missing input file: {path}")
    values = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.group(1), match.group(2)
            try:
                number = float(text)
            except ValueError as exc:
                raise NoiseInputError(f"{path}: value of {name!r} is not a number: {text!r}") from exc
            if not math.isfinite(number):
                raise NoiseInputError(f"{path}: value of {name!r} is not finite: {text!r}")
            values[name] = number
    if not values:
        raise NoiseInputError(f"{path}: no 'name = number' lines")
    return values


def need(values, name, path):
    if name not in values:
        raise NoiseInputError(f"{path}: no value for {name}")
    return values[name]


def sum_squares(values, prefix, pattern):
    """Sum of squares of the per-source entries PREFIX_<source> matching PATTERN."""
    total = 0.0
    for name, number in values.items():
        if name.startswith(prefix + "_") and pattern.search(name):
            total += number * number
    return total


def int2_referred_power(temp_k, cs1):
    """int2's sampled kT/C, both halves and phases, referred to the input, V^2."""
    cs2y = cs1 * CS2Y_UNITS / CS1_UNITS
    cs2r = cs1 * CS2R_UNITS / CS1_UNITS
    variance = 4 * K_BOLTZMANN * temp_k * (cs2y + cs2r) / cs2y**2
    # white over 0..fs/2, shaped by |2 sin(pi f/fs)|^2 / a1^2 on its way to the input
    x = 2 * math.pi * F_BAND / FS
    shaped = (FS / math.pi) * (x - math.sin(x))  # = integral of 4 sin^2(pi f/fs), 0..F_BAND
    return variance / (FS / 2) * shaped / A1**2


def terms(temp_c, cs1, gain, wide, band):
    """Input-referred noise terms in uV rms."""
    if not -60.0 <= temp_c <= 200.0:
        raise NoiseInputError(f"temperature {temp_c} C out of range")
    if not 0.5e-12 <= cs1 <= 5e-12:
        raise NoiseInputError(f"Cs1 = {cs1} F out of range (about 1.5 pF expected)")
    if not 1.0 <= gain <= 3.0:
        raise NoiseInputError(f"noise gain {gain} out of range (about 1.25 expected)")
    temp_k = temp_c + 273.15
    ktc = 4 * K_BOLTZMANN * temp_k / (OSR * cs1)

    wide_total = need(wide, "onoise_total", "noise_wide.txt")
    white_out = (wide_total**2
                 - sum_squares(wide, "onoise_total", FLICKER)
                 - sum_squares(wide, "onoise_total", GATE))
    if white_out < 0:
        raise NoiseInputError("noise_wide.txt: sources exceed the total (garbled summary)")
    thermal = white_out / gain**2 / OSR

    need(band, "inoise_total", "noise_band.txt")
    flicker = sum_squares(band, "inoise_total", FLICKER)
    gate = sum_squares(band, "inoise_total", GATE)
    if flicker + gate > band["inoise_total"] ** 2 * (1 + 1e-6):
        raise NoiseInputError("noise_band.txt: sources exceed the total (garbled summary)")

    int2 = int2_referred_power(temp_k, cs1)
    rest = int2 + gate
    total = ktc + thermal + flicker + rest
    uv = lambda power: 1e6 * math.sqrt(power)
    return {
        "ktc_uvrms": uv(ktc),
        "ota1_thermal_uvrms": uv(thermal),
        "ota1_flicker_uvrms": uv(flicker),
        "ota1_gate_uvrms": uv(gate),
        "int2_uvrms": uv(int2),
        "rest_uvrms": uv(rest),
        "in_uvrms": uv(total),
    }


def worst_cm_error(err_a, err_b):
    """The common-mode error of larger magnitude (signed)."""
    return err_a if abs(err_a) >= abs(err_b) else err_b


def evaluate(run_dir, temp_text):
    if temp_text is None or temp_text == "":
        raise NoiseInputError("SIGNOFF_TEMP is not set (the run's temperature, C)")
    try:
        temp_c = float(temp_text)
    except ValueError as exc:
        raise NoiseInputError(f"SIGNOFF_TEMP is not a number: {temp_text!r}") from exc
    op_path = os.path.join(run_dir, "noise_op.txt")
    op = parse_values(op_path)
    wide = parse_values(os.path.join(run_dir, "noise_wide.txt"))
    band = parse_values(os.path.join(run_dir, "noise_band.txt"))

    cm_err = worst_cm_error(need(op, "cm_err_a_mv", op_path), need(op, "cm_err_b_mv", op_path))
    ib1 = min(need(op, "ib1_a_ua", op_path), need(op, "ib1_b_ua", op_path))
    figures = {"ota1_cm_err_mv": cm_err}
    if abs(cm_err) > CM_LIMIT_MV:
        raise NoiseInputError(
            f"output common mode {cm_err:.3f} mV from VCM (limit {CM_LIMIT_MV} mV): no value")
    if ib1 < IB1_MIN_UA:
        raise NoiseInputError(f"ib1 = {ib1:.3f} uA: the bias block did not start: no value")
    cs1 = need(op, "cs1_f", op_path)
    gain = need(op, "gain_a", op_path)
    figures["noise_cs1_pf"] = cs1 * 1e12
    figures["noise_gain"] = gain
    figures["noise_temp_c"] = temp_c
    figures.update(terms(temp_c, cs1, gain, wide, band))
    return figures


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("noise_post: no run folder (SIGNOFF_DIR unset and no argument)", file=sys.stderr)
        return 2
    try:
        figures = evaluate(run_dir, os.environ.get("SIGNOFF_TEMP"))
    except NoiseInputError as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
