"""flow: the wake-up sequencer (rtl/seq.sv) through the stock
OpenROAD-flow-scripts flow on ihp-sg13g2, and the checks of its result.

A command bench of signoff (no corners: it times the kit's slow and fast
corners itself). In $SIGNOFF_DIR, or build/seqflow/ when run by hand from
the project's root, it runs:
1. the flow to 6_final: `make -f $FLOW_HOME/Makefile
   DESIGN_CONFIG=flow/config.mk WORK_HOME=<folder> finish` (flow/config.mk,
   flow/constraint.sdc; the flow's Yosys reads the RTL through read_slang);
2. OpenSTA (openroad, flow/sta.tcl) on 6_final.odb with the flow's
   6_final.sdc and 6_final.spef, one corner's Liberty loaded at a time:
   setup at the slow corner (1.08 V, 125 C), hold at the fast one (1.32 V,
   -40 C), both with the 5% derate, which must stand in 6_final.sdc;
3. the kit's KLayout DRC (run_drc.py, every table and the extra rules,
   with the antenna deck) on 6_final.gds, but for the density rules: they
   judge a finished tile with its fill, and the sequencer is a part of the
   macro (its own 140 um square holds 0.8% Metal2);
4. a formal equivalence check of the routed netlist (6_final.v) against
   build/seq/seq_syn.v, the netlist that benches/seqcosim.py co-simulates
   (`make seq`): both read by Yosys with the cells' functions from the
   kit's Liberty (fill, decap and antenna cells have no logic pins and
   vanish when flattened; tie cells give their constant, buffers pass),
   each turned into AIGER from the cleared state (every flip-flop at 0, as
   PD leaves it) with PD's clear as a synchronous one, and compared by
   yosys-abc's dsec, ports matched by name.

It prints "name = number": setup_slack_ns, hold_slack_ns (and the other
two corner/check pairs), flow_setup_ws_ns and flow_hold_ws_ns (the flow's
own worst slacks from 6_report.json, both corners in one session),
route_drc_errors and route_antenna_nets (the detailed router's final
figures, from 5_2_route.json), drc_errors (the kit's deck), violations (the
three summed), equivalent (1 when dsec proves the netlists equal; 0 when it
proves them different, and the script then fails), and minutes. A failed
tool, a missing or garbled report or metric, or an undecided proof prints
no figure and exits 1.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
           "typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
DERATE = {"early": 0.95, "late": 1.05}
SYNTH = "build/seq/seq_syn.v"
RESULTS = "results/ihp-sg13g2/seq/base"
LOGS = "logs/ihp-sg13g2/seq/base"
OWN = ["logs", "objects", "reports", "results", "sta", "drc", "equiv", "flow.log"]

FIGURE = r"(-?\d+\.\d+)"
ROW = re.compile(rf"^(\S.*?)\s+{FIGURE}\s+{FIGURE}\s+{FIGURE} \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
WORST = re.compile(rf"^worst slack (max|min) {FIGURE}$")


class FlowError(Exception):
    pass


def metric(metrics, key):
    """A number from the flow's JSON metrics (a dict); missing, boolean, text or non-finite fails."""
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def endpoint_slacks(text):
    """The endpoint slacks of `report_checks -format end`, as {"max": [...], "min": [...]}.

    Each row must have slack = required - actual (setup) or actual -
    required (hold) within the printed digits, and say VIOLATED exactly
    when the slack is negative.
    """
    found = {"max": [], "min": []}
    kind = None
    for line in text.splitlines():
        line = line.rstrip()
        header = HEADER.match(line)
        if header:
            kind = "max" if header[1].startswith("max") else "min"
            continue
        row = ROW.match(line)
        if not row:
            if re.search(r"\((MET|VIOLATED)", line):
                raise FlowError(f"unparsed endpoint row: {line!r}")
            continue
        if kind is None:
            raise FlowError(f"endpoint row before any path group: {line!r}")
        required, actual, slack = (float(row[i]) for i in (2, 3, 4))
        expected = required - actual if kind == "max" else actual - required
        if abs(expected - slack) > 2e-4:
            raise FlowError(f"slack does not match its required and actual times: {line!r}")
        if row[4].startswith("-") != (row[5] == "VIOLATED"):
            raise FlowError(f"slack sign and verdict disagree: {line!r}")
        found[kind].append(slack)
    return found


def worst_slack(text, kind):
    """Worst slack in ns of kind "max" (setup) or "min" (hold) from flow/sta.tcl's output."""
    if not re.search(r"(?m)^\s*time 1ns\s*$", text):
        raise FlowError("the report's time unit is not 1ns")
    slacks = endpoint_slacks(text)[kind]
    if not slacks:
        raise FlowError(f"no constrained endpoint for {kind} paths")
    worst = min(slacks)
    stated = [float(found[2]) for found in map(WORST.match, text.splitlines()) if found and found[1] == kind]
    if len(stated) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(stated)}")
    if abs(stated[0] - worst) > 1e-4:
        raise FlowError(f"worst {kind} slack {stated[0]} disagrees with the endpoints' {worst}")
    return worst


def derates(sdc_text):
    """The early and late derates that an SDC sets for everything."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if words[:1] == ["set_timing_derate"]:
            if len(words) != 3 or words[1] not in ("-early", "-late"):
                raise FlowError(f"unparsed derate: {line!r}")
            try:
                found[words[1][1:]] = float(words[2])
            except ValueError:
                raise FlowError(f"unparsed derate: {line!r}") from None
    return found


def drc_items(path):
    """Number of markers in a KLayout report database (.lyrdb)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} is no KLayout report database")
    return len(items.findall("item"))


def drc_verdict(log, items):
    """Check run_drc.py's own verdict against the count of markers."""
    if re.search(r"(?i)exception|traceback", log):
        raise FlowError("run_drc.py: a rule deck failed")
    passed = "KLayout DRC Check Passed" in log
    failed = "KLayout DRC Check Failed" in log
    if passed == failed or passed != (items == 0):
        raise FlowError(f"run_drc.py's verdict does not match its {items} markers")


def equivalence(text):
    """1 or 0 from dsec's verdict; no single verdict (or an undecided one) fails."""
    verdicts = [line.strip() for line in text.splitlines() if line.strip().startswith("Networks are")]
    if len(verdicts) != 1:
        raise FlowError(f"dsec gave {len(verdicts)} verdicts")
    if re.match(r"Networks are equivalent\b", verdicts[0]):
        return 1
    if re.match(r"Networks are NOT EQUIVALENT\b", verdicts[0], re.IGNORECASE):
        return 0
    raise FlowError(f"dsec: {verdicts[0]}")


def run(command, folder, log, env=None):
    """Run a command in folder with its output in log; a non-zero exit fails."""
    with open(log, "w") as stream:
        try:
            code = subprocess.call(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error}") from None
    text = Path(log).read_text(errors="replace")
    if code:
        raise FlowError(f"{command[0]} exited {code} (see {log}): {text.strip()[-400:]}")
    return text


def prove_equal(gold, gate, liberty, folder, env=None):
    """1 if dsec proves the two netlists of module seq equal from the cleared state, 0 if it proves them not.

    Each becomes AIGER with the cells' functions from the Liberty, PD's
    asynchronous clear made synchronous (async2sync) and every flip-flop
    starting at 0.
    """
    for netlist, out in ((gold, "gold.aig"), (gate, "gate.aig")):
        script = (f"read_liberty -ignore_miss_func {liberty}; read_verilog {netlist}; hierarchy -check -top seq; "
                  "flatten -noscopeinfo; async2sync; dffunmap; techmap; opt_clean; aigmap; "
                  f"setundef -zero -init; write_aiger -zinit -symbols {out}")
        run(["yosys", "-q", "-p", script], folder, Path(folder) / f"{Path(out).stem}.log", env)
    return equivalence(run(["yosys-abc", "-c", "dsec gold.aig gate.aig"], folder, Path(folder) / "dsec.log", env))


def main():
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/seqflow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in OWN:
        path = folder / name
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    env = {**os.environ, "TMPDIR": "/tmp", "PDK_ROOT": str(kit)}
    synth = ROOT / SYNTH
    if not synth.is_file():
        raise FlowError(f"{synth} is missing: run `make seq`")

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={folder}", "finish"], folder, folder / "flow.log", env)
    results = folder / RESULTS
    route = read_metrics(folder / LOGS / "5_2_route.json")
    figures = {"route_drc_errors": metric(route, "detailedroute__route__drc_errors"),
               "route_antenna_nets": metric(route, "detailedroute__antenna__violating__nets")}

    sdc = results / "6_final.sdc"
    if not sdc.is_file() or derates(sdc.read_text()) != DERATE:
        raise FlowError(f"{sdc} does not hold the derates {DERATE}")
    (folder / "sta").mkdir()
    slack = {}
    for corner in ("slow", "fast"):
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")],
                   folder / "sta", folder / "sta" / f"{corner}.log",
                   {**env, "STA_LIB": str(kit / STDCELL / LIBERTY[corner]), "STA_ODB": str(results / "6_final.odb"),
                    "STA_SDC": str(sdc), "STA_SPEF": str(results / "6_final.spef")})
        slack[corner] = {kind: worst_slack(text, kind) for kind in ("max", "min")}
    figures.update(setup_slack_ns=slack["slow"]["max"], hold_slack_ns=slack["fast"]["min"],
                   setup_slack_fast_ns=slack["fast"]["max"], hold_slack_slow_ns=slack["slow"]["min"])
    final = read_metrics(folder / LOGS / "6_report.json")
    figures.update(flow_setup_ws_ns=metric(final, "finish__timing__setup__ws"),
                   flow_hold_ws_ns=metric(final, "finish__timing__hold__ws"))

    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")
    (folder / "drc").mkdir()
    deck = kit / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    command = [sys.executable, str(deck), f"--path={gds}", f"--run_dir={folder / 'drc'}", "--mp=2",
               "--no_density", "--antenna", "--topcell=seq"]
    with open(folder / "drc" / "run_drc.log", "w") as stream:
        code = subprocess.call(command, cwd=folder / "drc", stdout=stream, stderr=subprocess.STDOUT, env=env)
    log = (folder / "drc" / "run_drc.log").read_text(errors="replace")
    reports = list((folder / "drc").glob("*.lyrdb"))
    if code not in (0, 1) or len(reports) != 1:
        raise FlowError(f"run_drc.py exited {code} with {len(reports)} report databases (see {folder / 'drc'})")
    figures["drc_errors"] = drc_items(reports[0])
    drc_verdict(log, figures["drc_errors"])
    figures["violations"] = figures["route_drc_errors"] + figures["route_antenna_nets"] + figures["drc_errors"]

    equiv = folder / "equiv"
    equiv.mkdir()
    figures["equivalent"] = prove_equal(synth, results / "6_final.v", kit / STDCELL / LIBERTY["typ"], equiv, env)
    if not figures["equivalent"]:
        print("equivalent = 0")
        raise FlowError(f"the routed netlist differs from {SYNTH} (see {equiv / 'dsec.log'})")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
