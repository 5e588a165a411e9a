#!/usr/bin/env python3
"""DNL and INL of the model's worst mismatch draw."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dormsar.measure import FULL_CODE, RecordError, worst  # noqa: E402
from plot_spectrum import read_columns, read_figures, run_folders, run_label, save_plot  # noqa: E402

CODES = np.arange(1, FULL_CODE)


def read_transfer(folder):
    """DNL and INL in LSB for codes 1 to 1022, in order."""
    path = Path(folder) / "transfer.csv"
    table = read_columns(path, ("code", "dnl_lsb", "inl_lsb"))
    if not np.array_equal(table["code"], CODES):
        raise RecordError(f"{path}: codes must run 1 to {FULL_CODE - 1} in order, "
                          f"found {table['code'].size} rows")
    return table["dnl_lsb"], table["inl_lsb"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's folder with draws, build/signoff/NAME/spec/model")
    parser.add_argument("--plot", type=Path, default=Path("doc/model_transfer.png"))
    arguments = parser.parse_args()

    try:
        draws = {folder: read_figures(folder, ("dnl_max_lsb",))["dnl_max_lsb"]
                 for folder in run_folders(arguments.run, samples=True)}
        folder, dnl_max = worst(draws, "max")
        dnl, inl = read_transfer(folder)
    except RecordError as error:
        raise SystemExit(f"error: {error}")

    label = run_label(folder)
    missing = int(np.sum(dnl <= -1))
    for path, value in sorted(draws.items(), key=lambda item: item[1]):
        print(f"{path.name:>14}  dnl_max_lsb = {value:.4f}")
    print(f"worst draw {folder.name}: dnl_max_lsb {dnl_max:.4f} from the log, {np.abs(dnl).max():.4f} "
          f"from transfer.csv, largest INL {np.abs(inl).max():.4f} LSB, {missing} missing codes")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    top.plot(CODES, dnl, lw=0.6)
    top.set_ylabel("DNL / LSB")
    bottom.plot(CODES, inl, lw=0.6)
    bottom.set_ylabel("INL / LSB")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, FULL_CODE)
    figure.suptitle(f"Model transfer of the worst of {len(draws)} draws ({label}): "
                    f"DNL {dnl_max:.3f} LSB, INL {np.abs(inl).max():.3f} LSB, {missing} missing codes",
                    fontsize=10)
    figure.tight_layout()
    save_plot(figure, arguments.plot)


if __name__ == "__main__":
    main()
