"""Run an ngspice deck, and run it again with other integration settings
where ngspice stops with "timestep too small".

Whole-macro transients with a PULSE clock stopped at clock edges with
"timestep too small"; the clock is now a PWL source (benches/clock.py),
which ran past those instants (docs/failures.md). Should a run still stop
so, it is run again with another integration method or step limit: the
bench's attempts are tried in order, at most once each; any other ngspice
error, or the last attempt failing, is a failure. The attempt that made the
figures is printed.
"""

import re
import subprocess
import threading
from pathlib import Path

TIMESTEP = re.compile(r"(?i)timestep too small[^\n]*")
ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*singular matrix.*|fatal.*)$")


class LadderError(Exception):
    pass


def run(folder, stem, make_deck, attempts, stop=None):
    """Run make_deck(option_line, step_factor, ...) in folder until one attempt passes.

    attempts: (what it is, the .option line, the factor on the step limit,
    and any more fields) for each attempt, in order; make_deck gets every
    field but the first.

    Returns (log text, attempt number from 1). Raises LadderError otherwise,
    and also as soon as the event stop is set (another run of the same bench
    has failed, so this one's figures can no longer count).
    """
    folder = Path(folder)
    stop = stop or threading.Event()
    seen = []
    for number, (what, *settings) in enumerate(attempts, 1):
        deck = folder / f"{stem}.sp"
        log = folder / f"{stem}.log"
        deck.write_text(make_deck(*settings))
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            while True:
                try:
                    code = process.wait(timeout=5)
                    break
                except subprocess.TimeoutExpired:
                    if stop.is_set():
                        process.kill()
                        process.wait()
                        raise LadderError(f"{stem}: stopped, as another run of the bench failed") from None
        # ngspice's progress lines end in a carriage return, and a message can
        # follow one on the same line: read them as lines of their own
        text = log.read_text(errors="replace").replace("\r", "\n")
        stopped = TIMESTEP.search(text)
        if stopped:
            seen.append(f"attempt {number} ({what}): {stopped[0].strip()}")
            (folder / f"{stem}.attempt{number}.log").write_text(text)
            continue
        # "Error: measure ... failed" lines are a measure's own miss, judged by the figures
        errors = [line for line in ERRORS.findall(text) if "measure" not in line.lower() and "no such vector" not in line.lower()]
        if code or errors:
            raise LadderError(f"{stem}: ngspice failed on attempt {number} ({what}), exit {code}: {errors[0].strip() if errors else 'see its log'}")
        return text, number
    raise LadderError(f"{stem}: every attempt stopped: " + "; ".join(seen))


SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    """A SPICE time such as 2u, 100n or 1e-07, in seconds."""
    found = re.fullmatch(r"(?i)([0-9.]+(?:e[-+]?[0-9]+)?)([pnum]?)s?", text)
    if not found:
        raise LadderError(f"{text!r} is not a time")
    return float(found[1]) * SCALE[found[2].lower()]


def scale_step(text, factor):
    """The deck's .tran line with its step limit (the fourth number) times factor."""
    def scaled(match):
        return f"{match[1]}{seconds(match[2]) * factor:.4g}"
    out, count = re.subn(r"(?im)^(\.tran[ \t]+\S+[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$", scaled, text)
    if count != 1:
        raise LadderError("the deck needs one .tran line with a step limit")
    return out
