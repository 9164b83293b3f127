"""Tests of the flow bench's reading of its reports (benches/flow.py): OpenSTA's
endpoint slacks, the flow's JSON metrics, the SDC's derates, KLayout's
report database and run_drc.py's verdict, dsec's verdict, and the
equivalence check through Yosys and yosys-abc on small hand-written
netlists (tests/cases/flow_*)."""

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STA = (CASES / "flow_sta_slow.log").read_text()


def reversed_rows(text):
    """The same report with the rows of each path group in the opposite order."""
    out, rows = [], []
    for line in text.splitlines():
        if flow.ROW.match(line):
            rows.append(line)
            continue
        out.extend(reversed(rows))
        rows = []
        out.append(line)
    return "\n".join(out + rows[::-1]) + "\n"


def test_negative_setup_slack_read_as_negative():
    assert flow.worst_slack(STA, "max") == pytest.approx(-0.5939)
    assert flow.worst_slack(STA, "min") == pytest.approx(0.2956)


def test_worst_slack_in_either_order():
    other = reversed_rows(STA)
    assert other != STA
    assert flow.endpoint_slacks(other)["max"] == flow.endpoint_slacks(STA)["max"][::-1]
    assert flow.worst_slack(other, "max") == pytest.approx(-0.5939)
    assert flow.worst_slack(other, "min") == pytest.approx(0.2956)


def test_rows_sorted_by_group():
    slacks = flow.endpoint_slacks(STA)
    assert slacks["max"] == pytest.approx([-0.5939, -0.5395, 389.3350, 390.1514])
    assert slacks["min"] == pytest.approx([0.2956, 0.4355, 293.6940])


@pytest.mark.parametrize("old, new, why", [
    ("  -0.5939 (VIOLATED)", "   0.5939 (VIOLATED)", "required and actual"),   # sign lost
    ("  389.3350 (MET)", "  389.3350 (VIOLATED)", "sign and verdict"),
    ("    0.9064   -0.5939", "    0.9O64   -0.5939", "unparsed"),
    ("   0.2956 (MET)", "   0.2965 (MET)", "required and actual"),             # figure garbled
    ("  -0.5395 (VIOLATED)", "  -0.5395 (VIOLATED?)", "unparsed"),
    ("worst slack max -0.5939", "worst slack max -0.5395", "disagrees"),
    ("worst slack min 0.2956\n", "", "one 'worst slack min'"),
    (" time 1ns", " time 1ps", "time unit"),
])
def test_garbled_report_fails(old, new, why):
    assert old in STA
    with pytest.raises(flow.FlowError, match=why):
        flow.worst_slack(STA.replace(old, new), "max" if "min" not in old else "min")


def test_no_endpoint_fails():
    text = " time 1ns\nmax_delay/setup group clk\n\nworst slack max 1.0000\n"
    with pytest.raises(flow.FlowError, match="no constrained endpoint"):
        flow.worst_slack(text, "max")
    with pytest.raises(flow.FlowError, match="before any path group"):
        flow.endpoint_slacks("a (output)   1.0000   0.5000   0.5000 (MET)\n")


def test_metrics():
    metrics = flow.read_metrics(CASES / "flow_route.json")
    assert flow.metric(metrics, "detailedroute__route__drc_errors") == 3
    assert flow.metric(metrics, "detailedroute__antenna__violating__nets") == 0
    with pytest.raises(flow.FlowError, match="missing"):
        flow.metric(metrics, "detailedroute__route__drc_error")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.metric(metrics, "detailedroute__flow__warnings__count")
    for bad in (True, None, float("nan"), float("inf"), [1]):
        with pytest.raises(flow.FlowError):
            flow.metric({"x": bad}, "x")


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "5_2_route.json")
    (tmp_path / "cut.json").write_text((CASES / "flow_route.json").read_text()[:60])
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text(json.dumps([1, 2]))
    with pytest.raises(flow.FlowError, match="no metrics"):
        flow.read_metrics(tmp_path / "list.json")


def test_derates():
    sdc = "set_load -pin_load 0.0100 [get_ports {ready}]\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derates(sdc) == flow.DERATE
    assert flow.derates(sdc.replace("-late 1.0500", "-late 1.0000")) != flow.DERATE
    assert flow.derates("create_clock -period 390.625 [get_ports clk]\n") == {}
    with pytest.raises(flow.FlowError):
        flow.derates("set_timing_derate -early -cell_delay 0.95\n")
    with pytest.raises(flow.FlowError):
        flow.derates("set_timing_derate -late 1.o5\n")


def test_drc_markers_counted():
    assert flow.drc_items(CASES / "flow_drc_clean.lyrdb") == 0
    assert flow.drc_items(CASES / "flow_drc_markers.lyrdb") == 3


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_items(CASES / "flow_drc_garbled.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.drc_items(tmp_path / "none.lyrdb")
    (tmp_path / "other.xml").write_text("<report><items/></report>\n")
    with pytest.raises(flow.FlowError, match="no KLayout report"):
        flow.drc_items(tmp_path / "other.xml")


def test_drc_verdict_must_match_markers():
    passed = "INFO | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"
    failed = "ERROR | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌\n"
    flow.drc_verdict(passed, 0)
    flow.drc_verdict(failed, 3)
    for log, items in ((passed, 3), (failed, 0), ("", 0), (passed + failed, 0)):
        with pytest.raises(flow.FlowError):
            flow.drc_verdict(log, items)
    with pytest.raises(flow.FlowError, match="rule deck failed"):
        flow.drc_verdict("ERROR | antenna generated an exception: ...\n" + passed, 0)


def test_dsec_verdicts():
    assert flow.equivalence("======== ABC command line\nNetworks are equivalent.  Time =     0.01 sec\n") == 1
    assert flow.equivalence("Networks are equivalent after structural hashing.\n") == 1
    assert flow.equivalence("Networks are NOT EQUIVALENT.  Time =     0.07 sec\n") == 0
    assert flow.equivalence("Networks are NOT equivalent.\n") == 0
    for text in ("Networks are undecided (SAT solver timed out).\n", "", "Reading AIG from file has failed.\n",
                 "Networks are equivalent.\nNetworks are NOT EQUIVALENT.\n"):
        with pytest.raises(flow.FlowError):
            flow.equivalence(text)


def liberty():
    path = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / flow.STDCELL / flow.LIBERTY["typ"]
    assert path.is_file(), f"the kit's Liberty {path} is missing"
    return path


ENV = {**os.environ, "TMPDIR": "/tmp"}
# the synthesised form: the two-flip-flop synchroniser that the
# co-simulation's tests use too
SYNTH = CASES / "seq_sync.v"


def early_ready(tmp_path):
    """flow_equiv_routed.v with READY taken from the synchroniser's first
    flip-flop: it rises one clock edge early (a sequential difference: the
    outputs agree until the first rising edge after PD falls)."""
    routed = (CASES / "flow_equiv_routed.v").read_text()
    wrong = routed.replace("sg13g2_buf_1 output2 (.A(\\sync[1] ),", "sg13g2_buf_1 output2 (.A(\\sync[0] ),")
    assert wrong != routed
    path = tmp_path / "early_ready.v"
    path.write_text(wrong)
    return path


def test_routed_form_proved_equal(tmp_path):
    # other names, buffers, a NAND with a tie cell for an inverter, fill,
    # decap and antenna cells: the same function
    assert flow.prove_equal(SYNTH, CASES / "flow_equiv_routed.v", liberty(), tmp_path, ENV) == 1


def test_sequential_difference_found(tmp_path):
    # READY one clock edge early: equal outputs until the first edge
    wrong = early_ready(tmp_path)
    assert flow.prove_equal(SYNTH, wrong, liberty(), tmp_path, ENV) == 0
    assert flow.prove_equal(wrong, SYNTH, liberty(), tmp_path, ENV) == 0


def test_unknown_cell_or_missing_netlist_fails(tmp_path):
    text = (CASES / "flow_equiv_routed.v").read_text().replace("sg13g2_nand2_1", "sg13g2_nand2_9")
    (tmp_path / "bad.v").write_text(text)
    with pytest.raises(flow.FlowError, match="yosys"):
        flow.prove_equal(SYNTH, tmp_path / "bad.v", liberty(), tmp_path, ENV)
    with pytest.raises(flow.FlowError, match="yosys"):
        flow.prove_equal(SYNTH, tmp_path / "none.v", liberty(), tmp_path, ENV)
