#!/usr/bin/env python3
"""Prints the codes of a sine run and plots them against their fit."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError, sine_fit_record  # noqa: E402

CYCLES = 13


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the sine bench")
    parser.add_argument("--plot", type=Path, help="PNG to write (default: RUN/sine.png)")
    arguments = parser.parse_args()

    table = arguments.run / "codes.csv"
    try:
        rows = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    except OSError:
        raise SystemExit(f"error: {table} is missing; run the sine bench first")
    if rows.shape[0] == 0:
        raise SystemExit(f"error: {table} holds no codes")
    times, inputs, codes = rows[:, 0], rows[:, 1], rows[:, 2].astype(int)
    try:
        result = sine_fit_record(codes, CYCLES)
    except RecordError as error:
        raise SystemExit(f"error: {error}")

    index = np.arange(codes.size)
    omega = 2 * np.pi * CYCLES / codes.size
    fitted = (result["amplitude_lsb"] * np.cos(omega * index + result["phase_rad"])
              + result["offset_lsb"] + 512)
    print(" sample   time/ns   input/LSB   code   error/LSB")
    for number in index:
        print(f"{number:7d} {times[number]:9.1f} {inputs[number]:11.2f} {codes[number]:6d} "
              f"{codes[number] - fitted[number]:11.2f}")
    print(f"rms error {result['rms_error_lsb']:.3f} LSB, amplitude {result['amplitude_lsb']:.1f} LSB, "
          f"offset {result['offset_lsb']:.2f} LSB, {result['saturated']} saturated codes left out")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    fine = np.linspace(0, codes.size - 1, 800)
    top.plot(fine, result["amplitude_lsb"] * np.cos(omega * fine + result["phase_rad"])
             + result["offset_lsb"] + 512, lw=0.8, color="grey", label="fit")
    top.plot(index, codes, "o", ms=3.5, label="code")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=8)
    used = ~np.isin(codes, (0, 1023))
    bottom.bar(index[used], (codes - fitted)[used], width=0.6)
    bottom.set_ylabel("error / LSB")
    bottom.set_xlabel("sample")
    figure.suptitle(f"32-sample sine, {arguments.run.name}: rms error {result['rms_error_lsb']:.3f} LSB",
                    fontsize=10)
    figure.tight_layout()
    plot = arguments.plot or arguments.run / "sine.png"
    figure.savefig(plot, dpi=80)
    print(f"plot written to {plot}")


if __name__ == "__main__":
    main()
