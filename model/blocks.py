"""Block runs that give the model its parameters, at one corner and sample.

The model (model/bench.py) and the conversion bench's comparison with it
(benches/mod.py) call `measure(folder, header, netlist)`: it runs the
project's block decks in `folder`, each with the corner's (and sample's)
models from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, reads
what each printed, and returns the figures. Nothing is cached and nothing
is read from another bench's run.

    deck                 what the model takes from it
    benches/ota1.sp      ota1's DC gain at each 42.5 mV step of a DC sweep of
                         its differential output to +-0.51 V ('gain_curve'
                         lines): int1's leak, as a function of y1
    benches/ota2.sp      the same for ota2: int2's leak, as a function of y2
    benches/int1.sp      settle_pct: the share of a 0.5 V step not settled 175
                         ns into the integration phase (the drawn int1)
    benches/noise.sp     with benches/noise_post.py: the input-referred noise
                         terms of the first integrator over the 10 kHz band
                         (sampled kT/C, ota1's thermal, flicker and gate
                         noise); int2's kT/C comes from its capacitors below
    benches/ota1off.sp   ota1's input offset (mismatch, in a sample run)
    benches/cmpoff.sp    the comparator's input offset
    benches/capratio.sp  a1 = Cs1/Ci1, b2 = Cs2y/Ci2, c2 = Cs2r/Ci2 of each
                         side, with the sample's capacitor mismatch

The capacitors' design values are also read from the netlist (the drawn
int1's extraction, sc2's schematic) with the kit's cap_cmim equation
(C = CJ w l + CJSW 2 (w + l), CJ of the corner's cap library): kT/C takes
its capacitances from there, and a ratio that capratio measures more than
2% away from the netlist's is an error (a deck that measured something
else), never a parameter.

Not run, and so not in the model: ota2's offset and noise (shaped by the
first integrator, as in the noise row), int2's settling (taken as complete),
slewing (the settling figure is of the largest step, linear).
"""

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
K_BOLTZMANN = 1.380649e-23
FS = 2.56e6
OSR = 128
F_LOW = 100.0            # the noise row's band: 100 Hz to 10 kHz
F_BAND = FS / (2 * OSR)

# deck, its post script, and the figures each must print
BLOCKS = {
    "ota1": ("benches/ota1.sp", None, ["gain_db", "gain0_db"]),
    "ota2": ("benches/ota2.sp", None, ["gain_db", "gain0_db"]),
    "int1": ("benches/int1.sp", None, ["settle_pct"]),
    "noise": ("benches/noise.sp", "benches/noise_post.py",
              ["ktc_uvrms", "ota1_thermal_uvrms", "ota1_flicker_uvrms", "ota1_gate_uvrms", "in_uvrms"]),
    "ota1off": ("benches/ota1off.sp", None, ["offset_mv"]),
    "cmpoff": ("benches/cmpoff.sp", None, ["offset_mv"]),
    "capratio": ("benches/capratio.sp", None,
                 ["cs1p_ff", "cs1n_ff", "ci1p_ff", "ci1n_ff", "cs2yp_ff", "cs2yn_ff",
                  "cs2rp_ff", "cs2rn_ff", "ci2p_ff", "ci2n_ff"]),
}
# the long one first, so that the others run beside it
ORDER = ["int1", "ota1", "ota2", "noise", "ota1off", "cmpoff", "capratio"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CURVE = re.compile(r"^\s*gain_curve\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*singular matrix.*|fatal.*|.*timestep too small.*)$")
INCLUDE = re.compile(r"(?i)^\s*\.include\s+\"?([^\s\"]+)\"?\s*$")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


class BlockError(Exception):
    """A block run that failed, or printed a missing or garbled figure."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{what}: {text!r} is not finite")
    return value


def subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def prepare(deck_text, header, netlist, root=ROOT):
    """The deck as signoff would run it: its title, the corner's header and
    the cells' netlist, and its own lines; an .include of a project file
    whose subcircuits the netlist already holds is dropped (the netlist's
    copy, e.g. the drawn int1's extraction, is the one simulated), any other
    is made absolute."""
    lines = deck_text.splitlines()
    if not lines:
        raise BlockError("empty deck")
    cells_text = Path(netlist).read_text(errors="replace")
    have = subckts(cells_text)
    lines = flat_probes(lines, cells_text)
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found:
            path = Path(found[1])
            path = path if path.is_absolute() else Path(root) / path
            if not path.is_file():
                raise BlockError(f"{found[1]}: no such file")
            defined = subckts(path.read_text(errors="replace"))
            if defined and defined <= have:
                out.append(f"* {line.strip()}: from the netlist")
                continue
            out.append(f'.include "{path}"')
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def subckt_bodies(text):
    """{name: body text} of each subcircuit."""
    bodies = {}
    for found in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text):
        bodies[found[1].lower()] = found[2]
    return bodies


def flat_probes(lines, cells_text):
    """A probe into a block that the netlist holds flat (an extraction) names
    the inner net as the extraction does: v(xdut.xsc.tp) becomes
    v(xdut.xsc_tp) where the cell instantiated as xdut has a net xsc_tp (as
    signoff does for its own decks); a hierarchical cell is left alone."""
    bodies = subckt_bodies(cells_text)
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and not line.lstrip().startswith("*"):
            names = [w for w in words[1:] if "=" not in w]
            if names and names[-1].lower() in bodies:
                instances[words[0].lower()] = bodies[names[-1].lower()]
    if not instances:
        return lines
    probe = re.compile(r"(?i)\b(x\w+)((?:\.\w+){2,})")

    def rename(found):
        body = instances.get(found[1].lower())
        if body is None:
            return found[0]
        parts = found[2].lstrip(".").split(".")
        joined = "_".join(parts)
        if re.search(rf"(?i)(?<![\w.]){re.escape(joined)}(?![\w.])", body):
            return f"{found[1]}.{joined}"
        return found[0]

    return [line if line.lstrip().startswith("*") else probe.sub(rename, line) for line in lines]


def parse_figures(text):
    """'name = number' lines (ngspice's print and echo, a post script's
    output): the last value of each name."""
    figures = {}
    for line in text.replace("\r", "\n").splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue     # 'name = text' lines of ngspice's own
    return figures


def parse_curve(text, what):
    """The 'gain_curve <output V> <gain V/V> <CM error mV>' lines of an OTA
    deck, as sorted (output, gain) pairs."""
    points = []
    for line in text.splitlines():
        if line.strip().startswith("gain_curve"):
            found = CURVE.match(line)
            if not found:
                raise BlockError(f"{what}: garbled gain_curve line {line.strip()!r}")
            out = number(found[1], what)
            gain = number(found[2], what)
            if gain <= 0:
                raise BlockError(f"{what}: gain {gain} at {out} V is not positive")
            points.append((out, gain))
    if len(points) < 4:
        raise BlockError(f"{what}: {len(points)} gain_curve points (at least 4 expected)")
    points.sort()
    outs = [p[0] for p in points]
    if len(set(outs)) != len(outs):
        raise BlockError(f"{what}: the gain curve repeats an output voltage")
    return tuple(points)


def fold(curve):
    """A signed gain curve as the loop takes it, against |output|: the mean
    of the gains at +y and -y (the OTA is fully differential; the two sides'
    steps fall at the same |y|, to 1 uV)."""
    folded = {}
    for out, gain in curve:
        folded.setdefault(round(abs(out), 6), []).append(gain)
    return tuple((out, sum(gains) / len(gains)) for out, gains in sorted(folded.items()))


def run_block(name, folder, header, netlist, env=None, root=ROOT):
    """Run one block deck (and its post script) in folder/name; its figures."""
    deck, post, needed = BLOCKS[name]
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(prepare((Path(root) / deck).read_text(), header, netlist, root))
    env = {**os.environ, **(env or {}), "SIGNOFF_DIR": str(where)}
    with open(where / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (where / "run.log").read_text(errors="replace").replace("\r", "\n")
    errors = ERROR.findall(text)
    if code or errors:
        raise BlockError(f"{name}: ngspice failed (exit {code}): {errors[0].strip() if errors else 'see ' + str(where / 'run.log')}")
    figures = parse_figures(text)
    if post:
        done = subprocess.run(["python3", str(Path(root) / post), str(where)], cwd=root, capture_output=True, text=True, env=env)
        (where / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise BlockError(f"{name}: {post} failed: {(done.stderr or done.stdout).strip()[-300:]}")
        figures.update(parse_figures(done.stdout))
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} in {where / 'run.log'}")
    if name in ("ota1", "ota2"):
        figures["curve"] = parse_curve(text, name)
    return figures


def measure(folder, header, netlist, jobs=2, blocks=ORDER, env=None, root=ROOT, stop=None):
    """Run the block decks, `jobs` at a time (one ngspice thread each); a
    dict of each block's figures. The first failure is raised."""
    folder = Path(folder)
    stop = stop or threading.Event()

    def one(name):
        if stop.is_set():
            raise BlockError(f"{name}: not run, another block failed")
        try:
            return run_block(name, folder, header, netlist, env, root)
        except BlockError:
            stop.set()
            raise

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(blocks, pool.map(one, blocks)))
    return results


# ---- the capacitors' design values, from the netlist ----

def cap_area_density(header_text, kit_root=None):
    """CJ (F/um^2) of the corner's cap library named in the header."""
    found = re.search(r"(?im)^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text)
    if not found:
        raise BlockError("the header names no cornerCAP.lib section")
    lib, section = Path(found[1]), found[2]
    if not lib.is_file():
        raise BlockError(f"{lib}: no such file")
    body = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", lib.read_text())
    if not body:
        raise BlockError(f"{lib}: no section {section}")
    value = re.search(r"(?im)^\s*\.param\s+cap_carea(?:_norm)?\s*=\s*([0-9.eE*+-]+)", body[1])
    if not value:
        raise BlockError(f"{lib} {section}: no cap_carea")
    factors = value[1].split("*")
    try:
        density = math.prod(float(f) for f in factors)
    except ValueError:
        raise BlockError(f"{lib} {section}: cap_carea {value[1]!r} unread") from None
    # cap_cmim scales w and l to micrometres (sf = 1e-6): CJ is per um^2
    return density


CJSW = 40e-18                   # F/um of perimeter (cmim_core, capacitors_mod.lib)
PAIRS = {
    # (cell, plus node, minus node): name; the drawn int1 is flat, its sc1
    # nodes prefixed xsc_
    ("int1", "xsc_tp", "xsc_bp"): "cs1p", ("int1", "xsc_tn", "xsc_bn"): "cs1n",
    ("int1", "sump", "outp"): "ci1p", ("int1", "sumn", "outn"): "ci1n",
    ("sc2", "tp", "byp"): "cs2yp", ("sc2", "tn", "byn"): "cs2yn",
    ("sc2", "tp", "brp"): "cs2rp", ("sc2", "tn", "brn"): "cs2rn",
    ("sc2", "sump", "outp"): "ci2p", ("sc2", "sumn", "outn"): "ci2n",
}
CMIM = re.compile(r"(?i)^\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$")
PARAM = re.compile(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)(u?)")


def netlist_caps(netlist_text, cj_per_um2):
    """The design capacitances (F) of the integrators' arrays: every
    cap_cmim of int1 and sc2 between the named nodes, summed."""
    caps = {name: 0.0 for name in PAIRS.values()}
    cell = None
    for line in netlist_text.splitlines():
        head = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if head:
            cell = head[1].lower()
            continue
        if re.match(r"(?i)^\s*\.ends", line):
            cell = None
            continue
        found = CMIM.match(line)
        if not found or cell not in ("int1", "sc2"):
            continue
        name = PAIRS.get((cell, found[1].lower(), found[2].lower()))
        if not name:
            continue
        size = {}
        for key, value, micro in PARAM.findall(found[3]):
            size[key.lower()] = float(value) * (1.0 if micro else 1e6)
        if set(size) != {"w", "l"}:
            raise BlockError(f"cap_cmim without w and l: {line.strip()!r}")
        caps[name] += cj_per_um2 * size["w"] * size["l"] + CJSW * 2 * (size["w"] + size["l"])
    empty = [name for name, value in caps.items() if value == 0]
    if empty:
        raise BlockError(f"the netlist holds no cap_cmim for {', '.join(empty)}")
    return caps


# ---- the model's parameters ----

def parameters(results, caps, temp_c):
    """The loop's parameters and the figures to print (see _parameters);
    a block or figure missing from results is an error."""
    try:
        return _parameters(results, caps, temp_c)
    except KeyError as missing:
        raise BlockError(f"no block figure {missing}") from None


def _parameters(results, caps, temp_c):
    """The loop's parameters (fields of model.loop.Params) from the block
    runs and the netlist's capacitors, and the figures to print beside them.

    a1, b2, c2: the mean of the two sides' measured ratios (capratio).
    gain1, gain2: each OTA's gain curve, V/V against |differential output| (fold).
    settle1: int1's settling error at 175 ns; settle2 = 0 (not run).
    n1_white_v2: the white terms of the noise row (sampled kT/C, ota1's
    thermal noise folded into fs/2, gate-current noise), each an in-band
    power that is 1/OSR of a per-sample variance: variance = OSR x power.
    n1_flicker_v2: ota1's flicker power over 100 Hz - 10 kHz as K in K/f:
    K = power / ln(10 kHz / 100 Hz).
    n2_white_v2: int2's sampled kT/C at its input, both halves and phases,
    4 kT (Cs2y + Cs2r) / Cs2y^2 (as in benches/noise_post.py).
    offset1_v: ota1's input offset; cmp_offset_v: the comparator's.
    """
    cap = results["capratio"]
    for name in ("cs1p", "cs1n", "ci1p", "ci1n", "cs2yp", "cs2yn", "cs2rp", "cs2rn", "ci2p", "ci2n"):
        if cap[name + "_ff"] <= 0:
            raise BlockError(f"capratio: {name}_ff = {cap[name + '_ff']} is not positive")
    ratio = lambda a, b: cap[a + "_ff"] / cap[b + "_ff"]
    a1 = (ratio("cs1p", "ci1p") + ratio("cs1n", "ci1n")) / 2
    b2 = (ratio("cs2yp", "ci2p") + ratio("cs2yn", "ci2n")) / 2
    c2 = (ratio("cs2rp", "ci2p") + ratio("cs2rn", "ci2n")) / 2
    design = {
        "a1": (caps["cs1p"] / caps["ci1p"] + caps["cs1n"] / caps["ci1n"]) / 2,
        "b2": (caps["cs2yp"] / caps["ci2p"] + caps["cs2yn"] / caps["ci2n"]) / 2,
        "c2": (caps["cs2rp"] / caps["ci2p"] + caps["cs2rn"] / caps["ci2n"]) / 2,
    }
    for name, value in (("a1", a1), ("b2", b2), ("c2", c2)):
        if abs(value / design[name] - 1) > 0.02:
            raise BlockError(f"{name}: capratio measured {value:.5f}, the netlist's capacitors give {design[name]:.5f}")
    noise = results["noise"]
    uv2 = lambda name: (noise[name] * 1e-6) ** 2
    white1 = uv2("ktc_uvrms") + uv2("ota1_thermal_uvrms") + uv2("ota1_gate_uvrms")
    flicker1 = uv2("ota1_flicker_uvrms")
    temp_k = temp_c + 273.15
    cs2y = (caps["cs2yp"] + caps["cs2yn"]) / 2
    cs2r = (caps["cs2rp"] + caps["cs2rn"]) / 2
    settle = results["int1"]["settle_pct"] / 100
    if not 0 <= settle < 0.5:
        raise BlockError(f"int1: settle_pct {settle * 100} out of range")
    params = {
        "a1": a1, "b2": b2, "c2": c2,
        "gain1": fold(results["ota1"]["curve"]),
        "gain2": fold(results["ota2"]["curve"]),
        "settle1": settle,
        "settle2": 0.0,
        "n1_white_v2": OSR * white1,
        "n1_flicker_v2": flicker1 / math.log(F_BAND / F_LOW),
        "n2_white_v2": 4 * K_BOLTZMANN * temp_k * (cs2y + cs2r) / cs2y ** 2,
        "n2_flicker_v2": 0.0,
        "offset1_v": results["ota1off"]["offset_mv"] * 1e-3,
        "offset2_v": 0.0,
        "cmp_offset_v": results["cmpoff"]["offset_mv"] * 1e-3,
    }
    shown = {
        "a1": a1, "b2": b2, "c2": c2,
        "a1_design": design["a1"], "b2_design": design["b2"], "c2_design": design["c2"],
        "cs1_pf": (caps["cs1p"] + caps["cs1n"]) / 2 * 1e12,
        "gain1_least_db": 20 * math.log10(min(g for _, g in params["gain1"])),
        "gain1_zero_db": results["ota1"]["gain0_db"],
        "gain2_least_db": 20 * math.log10(min(g for _, g in params["gain2"])),
        "settle1_pct": settle * 100,
        "n1_white_uvrms": 1e6 * math.sqrt(white1),
        "n1_flicker_uvrms": 1e6 * math.sqrt(flicker1),
        "n2_white_uv_per_sample": 1e6 * math.sqrt(params["n2_white_v2"]),
        "noise_row_uvrms": noise["in_uvrms"],
        "offset1_mv": params["offset1_v"] * 1e3,
        "cmp_offset_mv": params["cmp_offset_v"] * 1e3,
    }
    return params, shown
