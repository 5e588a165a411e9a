"""Reading ngspice wrdata tables and decoding the converter's digital outputs."""

import numpy as np

from .measure import RecordError


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"no waveform table: {error}") from None
    if len(lines) < 3:
        raise RecordError(f"{path}: waveform table is empty or truncated")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} columns, {len(names)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, interpolated."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def pulses(time, value, threshold):
    """(start, stop) of every complete high pulse."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    result = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            result.append((float(start), float(later[0])))
    return result


def read_bus(table, names, when, threshold):
    """Bus value (names from the least significant bit up) at each time in when."""
    time = table["time"]
    codes = np.zeros(len(when), dtype=int)
    for weight, name in enumerate(names):
        if name not in table:
            raise RecordError(f"waveform table lacks {name}")
        level = np.interp(when, time, table[name])
        codes += (level > threshold).astype(int) << weight
    return codes
