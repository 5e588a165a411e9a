#!/usr/bin/env python3
"""Least, median and worst of the model's and offset bench's figures over the draws at each corner."""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError  # noqa: E402
from dormsar.model import figure as printed_figure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# figure, bench, log, label, the worse direction
FIGURES = (
    ("noise_lsb", "model", "command.log", "comparator noise (LSB rms)", "high"),
    ("sndr_db", "model", "command.log", "SNDR (dB)", "low"),
    ("dnl_max_lsb", "model", "command.log", "largest DNL (LSB)", "high"),
    ("offset_lsb", "model", "command.log", "untrimmed offset (LSB)", "spread"),
    ("step_lsb", "offset", "run.log", "offset step (LSB)", "high"),
)


def read_log(log):
    """A bench log's text; a missing log stops the summary."""
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing")
    return log.read_text(errors="replace")


def printed(log, name):
    try:
        return printed_figure(read_log(log), name, log)
    except RecordError as error:
        raise SystemExit(f"error: {error}") from None


def draws(spec, bench, corner, log, figure):
    folders = sorted(spec.glob(f"{bench}/{corner}_sample_*"))
    values = []
    for folder in folders:
        values.append(printed(folder / log, figure))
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
        noise = printed(spec / f"noise/{corner}/command.log", "total_lsb")
        cells.append(f"{noise:.3g}")
    print("| noise estimate with kT/C, no mismatch (noise bench, LSB rms) | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
