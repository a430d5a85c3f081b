"""A small ngspice runner shared by the verbs that simulate.

Each deck runs in its own folder with a .spiceinit that matches the sign-off
command for sky130 (one thread, no model check, HSPICE compatibility so that
W is the total width over nf fingers). The figures a deck prints as
``name = number`` lines (from meas, print or echo) come back as a dict.
"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

from bridgesizer.errors import SimulationError
from bridgesizer.kits import require_tool

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# Runs are bounded by count (points, periods), not by wall time, so none has a
# time-out unless its caller sets one. A time-out, when set, is an error.
DEFAULT_TIMEOUT_S = None

# `name = value [more text]` at the start of a line. The name may carry the
# brackets and parentheses that print uses for vectors (i(vd), v(out)).
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]():#]*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# ngspice's ways of saying that something went wrong without a non-zero exit.
_ERROR = re.compile(
    r"^\s*(error\b|\*\*\*\s*error|fatal|.*\berror:|.*simulation\(s\) aborted|.*simulation interrupted"
    r"|.*timestep too small|.*singular matrix|.*no such vector|.*\bmeas(ure)?\b.*\bfailed"
    r"|.*could not find|.*unknown subckt|.*unable to find definition)",
    re.IGNORECASE,
)
# Lines that match the above but are harmless.
_BENIGN = re.compile(r"^\s*(warning|note)\b", re.IGNORECASE)


class Figures(dict):
    """The figures of one run: name -> float, or a list if printed twice.

    Also carries where the run was (deck, log) and how long ngspice took."""

    deck: Path = None
    log: Path = None
    seconds: float = 0.0


def _number(text):
    if not _NUMBER.match(text):
        return None
    value = float(text)
    if not math.isfinite(value):
        return None
    return value


def parse(output, expect=(), deck="deck", log="log"):
    """Figures printed as `name = number` in ngspice output.

    A name printed twice keeps all its values as a list. Raises
    SimulationError on an ngspice error line, on an expected figure that is
    missing or on an expected figure whose value does not parse."""
    figures = Figures()
    garbled = {}
    for line in output.splitlines():
        if _ERROR.match(line) and not _BENIGN.match(line):
            raise SimulationError(f"{deck}: ngspice reported an error: {line.strip()!r} (log {log})")
        match = _FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        value = _number(text)
        if value is None:
            garbled.setdefault(name, text)
            continue
        if name in figures:
            old = figures[name]
            figures[name] = (old if isinstance(old, list) else [old]) + [value]
        else:
            figures[name] = value
    for name in expect:
        key = name.lower()
        if key in figures:
            continue
        if key in garbled:
            raise SimulationError(
                f"{deck}: figure {name} printed as {garbled[key]!r}, not a number (log {log})")
        raise SimulationError(f"{deck}: figure {name} missing from the output (log {log})")
    return figures


def run(deck_text, run_dir, name, expect=(), timeout_s=DEFAULT_TIMEOUT_S):
    """Run one deck with `ngspice -b` in run_dir/name and return its figures.

    expect: the figure names the deck must print. timeout_s: None for no
    limit; a time-out raises SimulationError, it never passes."""
    ngspice = require_tool("ngspice")
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    env["OMP_NUM_THREADS"] = "1"
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            proc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env,
                                  stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish within {timeout_s:.0f} s (log {log})") from None
    seconds = time.monotonic() - start
    output = log.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise SimulationError(f"{deck}: ngspice exited with {proc.returncode} (log {log}):\n{tail}")
    figures = parse(output, expect, deck=deck, log=log)
    figures.deck, figures.log, figures.seconds = deck, log, seconds
    return figures
