#!/usr/bin/env python3
"""Time taken by each bench of a signoff run, from its run folders' file times."""

import argparse
import sys
from pathlib import Path


def span(start, end):
    """Seconds from one file's last write to another's."""
    return max(0.0, end.stat().st_mtime - start.stat().st_mtime)


def ngspice_seconds(folder):
    """Sum of the ngspice runs in folder, each a deck (.sp) and its log written when it ends.

    Every run is on one thread, so the sum is the CPU time of the runs.
    """
    total = 0.0
    for log in folder.rglob("*.log"):
        deck = log.with_suffix(".sp")
        if deck.is_file():
            total += span(deck, log)
    return total


def bench_times(spec):
    """Per bench: its runs (corners and draws), their summed wall time and ngspice time."""
    rows = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs, wall, cpu = 0, 0.0, 0.0
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            command = run / "command.log"
            deck = run / "run.log"
            if command.is_file():
                wall += span(run / "command.log.cmd", command)
                cpu += ngspice_seconds(run)
            elif deck.is_file():
                seconds = span(run / "run.log.cmd", deck)
                wall += seconds
                cpu += seconds
            else:
                raise SystemExit(f"error: {run} holds neither command.log nor run.log")
            runs += 1
        if runs == 0:
            raise SystemExit(f"error: {bench} holds no run")
        rows[bench.name] = (runs, wall, cpu)
    return rows


def fault_times(faults):
    rows = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        log = fault / "run.log"
        if not log.is_file():
            raise SystemExit(f"error: {fault} has no run.log")
        rows[fault.name] = (1, span(fault / "run.log.cmd", log), ngspice_seconds(fault))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder, for example build/signoff/dormsar")
    args = parser.parse_args()
    spec = args.run / "spec"
    if not spec.is_dir():
        raise SystemExit(f"error: {spec} is missing")

    rows = bench_times(spec)
    if (args.run / "faults").is_dir():
        rows.update({f"fault {name}": row for name, row in fault_times(args.run / "faults").items()})

    print("| Bench | Runs | Run seconds | ngspice CPU seconds |")
    print("|---|---|---|---|")
    for name, (runs, wall, cpu) in sorted(rows.items(), key=lambda item: -max(item[1][1], item[1][2])):
        print(f"| {name} | {runs} | {wall:.0f} | {cpu:.0f} |")
    total_cpu = sum(row[2] for row in rows.values())
    print(f"| all | {sum(row[0] for row in rows.values())} | {sum(row[1] for row in rows.values()):.0f} | {total_cpu:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
