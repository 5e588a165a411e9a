#!/usr/bin/env python3
"""Least, median and worst of the model's and offset bench's figures over the draws at each corner."""

import argparse
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# figure, bench, log, label, the worse direction
FIGURES = (
    ("noise_lsb", "model", "command.log", "comparator noise (LSB rms)", "high"),
    ("sndr_db", "model", "command.log", "SNDR (dB)", "low"),
    ("dnl_max_lsb", "model", "command.log", "largest DNL (LSB)", "high"),
    ("offset_lsb", "model", "command.log", "untrimmed offset (LSB)", "spread"),
    ("step_lsb", "offset", "run.log", "offset step (LSB)", "high"),
)


def printed(log):
    """The name = value lines of a bench log; a missing log stops the summary."""
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def draws(spec, bench, corner, log, figure):
    folders = sorted(spec.glob(f"{bench}/{corner}_sample_*"))
    values = []
    for folder in folders:
        found = printed(folder / log)
        if figure not in found:
            raise SystemExit(f"error: {folder / log} prints no {figure}")
        values.append(found[figure])
    return values


def summary(values, worse):
    if worse == "spread":
        return f"{min(values):+.2f} to {max(values):+.2f}", f"{statistics.median(values):+.2f}"
    least, worst = (min(values), max(values)) if worse == "high" else (max(values), min(values))
    return f"{least:.3g} / {statistics.median(values):.3g} / {worst:.3g}", None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, for example build/signoff/dormsar")
    args = parser.parse_args()
    spec = args.run / "spec"

    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for figure, bench, log, label, worse in FIGURES:
        cells = []
        for corner in CORNERS:
            values = draws(spec, bench, corner, log, figure)
            if not values:
                raise SystemExit(f"error: no draws of {bench} at {corner} in {spec}")
            text, median = summary(values, worse)
            cells.append(text if median is None else f"{text}, median {median}")
        print(f"| {label} | " + " | ".join(cells) + " |")

    cells = []
    for corner in CORNERS:
        noise = printed(spec / f"noise/{corner}/command.log").get("total_lsb")
        if noise is None:
            raise SystemExit(f"error: the noise bench's {corner} run prints no total_lsb")
        cells.append(f"{noise:.3g}")
    print("| noise estimate with kT/C, no mismatch (noise bench, LSB rms) | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
