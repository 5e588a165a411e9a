"""Signoff's corner settings and the ngspice runner for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from .measure import RecordError

FAILURES = ("Simulation interrupted", "doAnalyses", "Transient solution failed")


def corner_env():
    """The corner's settings from signoff's environment; a missing one stops the bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def run_deck(deck, limit_lines=40):
    """Run ngspice in the deck's folder and return its log; a failed run raises with the log's end."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = status != 0 or re.search(r"^\s*Error", text, re.M) is not None
    if failed or any(marker in text for marker in FAILURES):
        tail = "\n".join(text.splitlines()[-limit_lines:])
        raise RecordError(f"ngspice failed on {deck.name} (exit {status}), see {log}:\n{tail}")
    return log
