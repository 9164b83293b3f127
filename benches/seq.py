"""The wake-up sequencer's logic bench: its self-checking bench
(rtl/tb/seq_tb.sv, the sequencer beside its reference model
rtl/tb/seq_model.sv) and its reset test (rtl/tb/seq_reset_tb.sv), compiled
with Icarus Verilog and run with vvp, on the RTL (rtl/seq.sv) and on the
synthesised netlist (build/seq/seq_syn.v, `make seq`) with functional models
of the kit's standard cells that Yosys writes from the kit's Liberty, as
benches/seqcosim.py does (Icarus does not compile the kit's own cell models).

Prints `failures = N`, the bench's mismatches (RTL plus netlist), and
`unknown_outputs = N`, the reset test's unknown outputs (RTL plus netlist).
N_WAKE is read from rtl/seq.sv and given to the benches with -P; the netlist
has it built in, so a netlist synthesised with another N_WAKE fails.

Works in $SIGNOFF_DIR, or in the folder given as its argument when run by
hand (python3 benches/seq.py build/seqbench/run). Exits non-zero and prints
no figure when iverilog, vvp, yosys, the netlist or the Liberty is missing,
when a compilation fails, when a simulation stops with an error or runs past
its time-out, or when a run's last line is not its result. The benches limit
themselves by a count of clock edges; the time-out here is only a backstop.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import seqcosim  # noqa: E402  (the same netlist and Liberty as the co-simulation)
from seqcosim import NETLIST  # noqa: E402

RTL = "rtl/seq.sv"
BENCH = ["rtl/tb/seq_tb.sv", "rtl/tb/seq_model.sv"]
RESET = ["rtl/tb/seq_reset_tb.sv"]
TIMEOUT = 300           # s for one compilation or simulation; a run takes well under 1 s
N_WAKE = re.compile(r"(?m)^\s*parameter\s+int\s+N_WAKE\s*=\s*(\d+)\b")


class SeqBenchError(Exception):
    pass


def n_wake(text):
    """N_WAKE as rtl/seq.sv sets it."""
    found = N_WAKE.findall(text)
    if len(found) != 1:
        raise SeqBenchError(f"{RTL}: expected one 'parameter int N_WAKE = <number>', found {len(found)}")
    value = int(found[0])
    if value < 1:
        raise SeqBenchError(f"{RTL}: N_WAKE = {value}")
    return value


def result(output, name):
    """The number on a run's last line, which must be exactly 'name = N'."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise SeqBenchError(f"no output, expected a last line '{name} = N'")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise SeqBenchError(f"last line {lines[-1]!r} is not '{name} = N'")
    return int(match.group(1))


def run(command, folder, what, timeout=TIMEOUT):
    if shutil.which(command[0]) is None:
        raise SeqBenchError(f"{command[0]} is not on PATH ({what})")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "TMPDIR": "/tmp"})
    except subprocess.TimeoutExpired:
        raise SeqBenchError(f"{what}: no end after {timeout} s") from None
    except OSError as error:
        raise SeqBenchError(f"{what}: {error}") from None
    if done.returncode:
        raise SeqBenchError(f"{what} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-800:]}")
    return done.stdout


def simulate(folder, name, top, sources, n, defines=()):
    """Compile sources with top and N_WAKE = n, run it, keep its output in NAME.log; returns the output."""
    vvp = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, f"-P{top}.N_WAKE={n}", "-o", vvp]
    command += [f"-D{define}" for define in defines] + [str(Path(source).resolve()) for source in sources]
    run(command, folder, f"iverilog ({name})")
    output = run(["vvp", "-n", vvp], folder, f"vvp ({name})")
    (Path(folder) / f"{name}.log").write_text(output)
    return output


def both(folder, tag, dut, n, defines=(), root=ROOT):
    """(failures, unknown outputs, the bench's summary) of the bench and the reset test on one DUT source."""
    root = Path(root)
    bench = simulate(folder, f"{tag}_bench", "seq_tb", [root / f for f in BENCH] + [dut], n, defines)
    reset = simulate(folder, f"{tag}_reset", "seq_reset_tb", [root / f for f in RESET] + [dut], n, defines)
    summary = next((line for line in bench.splitlines() if line.startswith("seq_tb: ") and "wake-ups" in line), "")
    return result(bench, "failures"), result(reset, "unknown_outputs"), summary


def rtl(folder, dut=None, root=ROOT):
    """The bench and the reset test on the RTL (or on another source of module seq, for tests)."""
    root = Path(root)
    dut = Path(dut) if dut else root / RTL
    if not dut.is_file():
        raise SeqBenchError(f"{dut} is missing")
    return both(folder, "rtl", dut, n_wake((root / RTL).read_text()), root=root)


def gates(folder, root=ROOT, netlist=None, pdk_root=None):
    """The bench and the reset test on the synthesised netlist with the Liberty's functional cell models."""
    folder, root = Path(folder), Path(root)
    netlist = Path(netlist) if netlist else root / NETLIST
    try:
        source = seqcosim.gate_source(folder, netlist, "seq_gates.v", "benches/seq.py", pdk_root)
    except seqcosim.CosimError as error:
        raise SeqBenchError(str(error)) from None
    return both(folder, "gates", source, n_wake((root / RTL).read_text()), defines=["GATES"], root=root)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        print("seq: give a run folder (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rtl_fail, rtl_unknown, rtl_summary = rtl(folder)
        gate_fail, gate_unknown, gate_summary = gates(folder)
    except SeqBenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    print(f"seq: RTL {RTL}: bench failures {rtl_fail}, reset test unknown outputs {rtl_unknown} ({rtl_summary})")
    print(f"seq: netlist {NETLIST}: bench failures {gate_fail}, reset test unknown outputs {gate_unknown} "
          f"({gate_summary})")
    print(f"failures = {rtl_fail + gate_fail}")
    print(f"unknown_outputs = {rtl_unknown + gate_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
