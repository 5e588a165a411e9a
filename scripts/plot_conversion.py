#!/usr/bin/env python3
"""Top plates and control lines through one conversion of the sine record."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dormsar.measure import RecordError  # noqa: E402
from dormsar.waves import pulses, read_bus, read_table, rising_edges  # noqa: E402
from plot_spectrum import run_label, save_plot  # noqa: E402

COLUMNS = ["clk", "xdut.conv", "xdut.smp", "xdut.topp", "xdut.topn", "xdut.rdy"]
LOGIC = [("clk", "clk"), ("smp", "xdut.smp"), ("conv", "xdut.conv"), ("rdy", "xdut.rdy")]
MARGIN = 10e-9


def supply(folder):
    """The run's vdd from the header that signoff wrote beside the deck."""
    header = Path(folder) / "header.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise RecordError(f"no run header: {error}") from None
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
    if not match:
        raise RecordError(f"{header} sets no vdd")
    return float(match[1])


def middle_conversion(table, half):
    """The clk edge, conv pulse and code of the conversion in the middle of the record."""
    time = table["time"]
    conversions = pulses(time, table["xdut.conv"], half)
    if len(conversions) < 3:
        raise RecordError(f"{len(conversions)} conversions in the record, at least 3 needed")
    start, stop = conversions[len(conversions) // 2]
    edges = rising_edges(time, table["clk"], half)
    before = edges[edges <= start]
    after = edges[edges > stop]
    if before.size == 0 or after.size == 0:
        raise RecordError("no clk edge around the middle conversion")
    code = read_bus(table, [f"dout{bit}" for bit in range(10)], [after[0] - 2e-9], half)[0]
    return before[-1], start, stop, int(code)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the sine bench's corner folder, build/signoff/NAME/spec/sine/tt")
    parser.add_argument("--plot", type=Path, default=Path("doc/conversion_tt.png"))
    arguments = parser.parse_args()

    try:
        half = supply(arguments.run) / 2
        table = read_table(arguments.run / "sine.txt")
        missing = [name for name in COLUMNS if name not in table]
        if missing:
            raise RecordError(f"{arguments.run}/sine.txt lacks {', '.join(missing)}")
        edge, start, stop, code = middle_conversion(table, half)
    except RecordError as error:
        raise SystemExit(f"error: {error}")

    time = table["time"]
    window = (time >= edge - 2e-9) & (time <= stop + MARGIN)
    shown = (time[window] - edge) * 1e9
    start_ns, stop_ns = (start - edge) * 1e9, (stop - edge) * 1e9
    label = run_label(arguments.run)
    print(f"conversion from {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns ({stop_ns - start_ns:.2f} ns), "
          f"clk edge at {edge * 1e9:.2f} ns, code {code}")

    figure, (plates, logic) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    plates.plot(shown, table["xdut.topp"][window], lw=0.8, label="topp")
    plates.plot(shown, table["xdut.topn"][window], lw=0.8, label="topn")
    plates.set_ylabel("top plate / V")
    plates.legend(loc="upper center", fontsize=8)

    # logic traces, one above the other
    for level, (name, column) in enumerate(reversed(LOGIC)):
        logic.plot(shown, level * 1.5 + table[column][window] / (2 * half), lw=0.8, color="black")
    logic.set_yticks([level * 1.5 + 0.5 for level in range(len(LOGIC))],
                     [name for name, _ in reversed(LOGIC)])
    logic.set_xlabel("time after the clk edge / ns")

    for axes in (plates, logic):
        for mark in (start_ns, stop_ns):
            axes.axvline(mark, color="grey", lw=0.6, ls="--")
    logic.annotate("", xy=(start_ns, -0.35), xytext=(stop_ns, -0.35),
                   arrowprops={"arrowstyle": "<->", "lw": 0.8})
    logic.text((start_ns + stop_ns) / 2, -0.5, f"conversion {stop_ns - start_ns:.1f} ns",
               ha="center", va="top", fontsize=8)
    logic.set_ylim(-1.2, len(LOGIC) * 1.5)
    logic.set_xlim(shown[0], shown[-1])

    figure.suptitle(f"One conversion of the 32-sample sine ({label}), code {code}", fontsize=10)
    figure.tight_layout()
    save_plot(figure, arguments.plot)


if __name__ == "__main__":
    main()
