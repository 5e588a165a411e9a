#!/usr/bin/env python3
"""Spectrum of the model's near-Nyquist sine record at its worst corner."""

import argparse
import io
import math
import re
import sys
import warnings
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import FULL_CODE, RecordError, worst  # noqa: E402

SAMPLE_RATE = 5e6
FULL_SCALE = (FULL_CODE + 1) / 2
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


# run folders
def run_label(folder):
    """'run NAME, CORNER' for a signoff folder build/signoff/NAME/spec/BENCH/CORNER."""
    parts = Path(folder).resolve().parts
    corner = parts[-1]
    sample = SAMPLE_FOLDER.match(corner)
    if sample:
        corner = f"{sample[1]} draw {sample[2]}"
    if len(parts) >= 4 and parts[-3] == "spec":
        return f"run {parts[-4]}, {corner}"
    return f"run {Path(folder).name}"


def read_figures(folder, names):
    """The figures a bench printed as 'name = number' in its command.log or run.log."""
    logs = [Path(folder) / name for name in ("command.log", "run.log")]
    logs = [log for log in logs if log.is_file()]
    if not logs:
        raise RecordError(f"{folder}: no command.log or run.log")
    printed = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                printed[match[1]] = (match[2], log)
    figures = {}
    for name in names:
        if name not in printed:
            raise RecordError(f"{folder}: the bench printed no {name}")
        text, log = printed[name]
        try:
            figures[name] = float(text)
        except ValueError:
            raise RecordError(f"{log}: {name} = {text} is not a number") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{log}: {name} = {text} is not finite")
    return figures


def run_folders(bench_folder, samples):
    """Corner folders of a bench run, or with samples its mismatch draws (CORNER_sample_N)."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder} is not a run folder")
    folders = [path for path in sorted(bench_folder.iterdir())
               if path.is_dir() and bool(SAMPLE_FOLDER.match(path.name)) == samples]
    if not folders:
        kind = "mismatch draws" if samples else "corners"
        raise RecordError(f"{bench_folder} holds no {kind}")
    return folders


def read_columns(path, columns):
    """Columns of a CSV table with a header line, as float arrays; every row must be complete."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.atleast_1d(np.genfromtxt(path, delimiter=",", names=True, invalid_raise=True))
    except OSError as error:
        raise RecordError(f"no table: {error}") from None
    except (ValueError, UserWarning) as error:
        raise RecordError(f"{path}: {error}") from None
    missing = [name for name in columns if name not in (table.dtype.names or ())]
    if missing:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    result = {name: np.asarray(table[name], dtype=float) for name in columns}
    if table.size == 0:
        raise RecordError(f"{path} holds no rows")
    if not all(np.all(np.isfinite(values)) for values in result.values()):
        raise RecordError(f"{path} holds a field that is not a number")
    return result


def save_plot(figure, path):
    """Write a figure as a 64-colour PNG, which keeps a line plot near a quarter of its size."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    print(f"plot written to {path}")


# spectrum
def spectrum(codes):
    """Frequency bins of a coherent code record and their level in dB below a full-scale sine.

    DC is removed first. A full-scale sine spans 1024 codes from peak to peak.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise RecordError(f"a spectrum needs one row of at least 64 codes, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds a value that is not a number")
    bins = np.fft.rfft(values - values.mean())
    amplitude = np.abs(bins) * 2 / values.size
    if values.size % 2 == 0:
        amplitude[-1] /= 2
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / FULL_SCALE)
    return np.arange(bins.size), level


def spectrum_sndr(codes):
    """SNDR in dB from the spectrum (the largest bin against every other bin but DC), and that bin."""
    bins, level = spectrum(codes)
    values = np.asarray(codes, dtype=float)
    signal_bin = int(np.argmax(level[1:])) + 1
    if signal_bin == bins[-1] and values.size % 2 == 0:
        raise RecordError("the largest tone sits at Nyquist, so the record holds no usable sine")
    signal = (FULL_SCALE * 10 ** (level[signal_bin] / 20)) ** 2 / 2
    noise = np.mean((values - values.mean()) ** 2) - signal
    if noise <= signal * 1e-15:
        raise RecordError("record has no error at all, so SNDR is unbounded")
    return 10 * math.log10(signal / noise), signal_bin


def enob(sndr):
    return (sndr - 1.76) / 6.02


def read_record(folder):
    """Codes and inputs of the model's sine record, indexed 0 to N-1 in order."""
    table = read_columns(Path(folder) / "sndr_record.csv", ("index", "input_v", "code"))
    index, codes = table["index"], table["code"]
    if not np.array_equal(index, np.arange(index.size)):
        raise RecordError(f"{folder}/sndr_record.csv: index does not run 0 to {index.size - 1}")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > FULL_CODE:
        raise RecordError(f"{folder}/sndr_record.csv: codes must be whole numbers from 0 to {FULL_CODE}")
    return table["input_v"], codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's folder, build/signoff/NAME/spec/model")
    parser.add_argument("--plot", type=Path, default=Path("doc/model_spectrum.png"))
    arguments = parser.parse_args()

    try:
        figures = {folder: read_figures(folder, ("sndr_db", "amplitude_v", "alpha"))
                   for folder in run_folders(arguments.run, samples=False)}
        folder, bench_sndr = worst({path: values["sndr_db"] for path, values in figures.items()}, "min")
        inputs, codes = read_record(folder)
        sndr, signal_bin = spectrum_sndr(codes)
        input_bin = int(np.argmax(np.abs(np.fft.rfft(inputs - inputs.mean()))[1:])) + 1
        if input_bin != signal_bin:
            raise RecordError(f"{folder}: the codes peak in bin {signal_bin}, the inputs in bin {input_bin}")
    except RecordError as error:
        raise SystemExit(f"error: {error}")

    bins, level = spectrum(codes)
    frequency = bins * SAMPLE_RATE / codes.size
    label = run_label(folder)
    for path, values in figures.items():
        print(f"{path.name:>10}  sndr_db = {values['sndr_db']:.2f}")
    print(f"worst corner {folder.name}: bench {bench_sndr:.2f} dB, spectrum {sndr:.2f} dB "
          f"({sndr - bench_sndr:+.2f} dB), ENOB {enob(bench_sndr):.2f} bit, "
          f"input {frequency[signal_bin] / 1e6:.4f} MHz in bin {signal_bin} of {codes.size} codes")

    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.plot(frequency / 1e6, np.maximum(level, -160), lw=0.6,
              label=f"fin {frequency[signal_bin] / 1e6:.4g} MHz\n"
                    f"SNDR {bench_sndr:.1f} dB (spectrum {sndr:.1f} dB)\nENOB {enob(bench_sndr):.2f} bit")
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(max(-160, np.floor(np.min(level[1:]) / 10) * 10), 5)
    axes.set_xlabel("frequency / MHz")
    axes.set_ylabel("level / dBFS")
    axes.legend(loc="upper left", fontsize=8, handlelength=0, handletextpad=0)
    axes.set_title(f"Model spectrum at the worst corner ({label}), {codes.size} codes at 5 MS/s",
                   fontsize=10)
    figure.text(0.01, 0.01, f"differential input amplitude {figures[folder]['amplitude_v']:.4g} V, "
                f"alpha {figures[folder]['alpha']:.5f}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_plot(figure, arguments.plot)


if __name__ == "__main__":
    main()
