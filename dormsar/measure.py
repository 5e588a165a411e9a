"""Figures from converter records: sine fit, SNDR, DNL, averages and corner pickers."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that is empty, truncated or garbled."""


FULL_CODE = 1023


def _as_codes(codes, least=4):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1:
        raise RecordError("a record is one row of codes")
    if values.size < least:
        raise RecordError(f"record of {values.size} codes, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds a value that is not a number")
    return values


def _fit(values, index, cycles, length):
    omega = 2 * math.pi * cycles / length
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones_like(index)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    amplitude = math.hypot(solution[0], solution[1])
    phase = math.atan2(-solution[1], solution[0])
    return amplitude, phase, solution[2], residual


def sine_fit_record(codes, cycles, saturated=(0, FULL_CODE)):
    """Fit a coherent sine record with saturated codes left out and counted.

    Returns a dict with rms_error_lsb, amplitude_lsb, offset_lsb, saturated and used.
    """
    values = _as_codes(codes)
    keep = ~np.isin(values, saturated)
    if keep.sum() < 4:
        raise RecordError("fewer than four unsaturated codes")
    index = np.arange(values.size, dtype=float)
    amplitude, phase, offset, residual = _fit(values[keep], index[keep], cycles, values.size)
    return {
        "rms_error_lsb": float(np.sqrt(np.mean(residual ** 2))),
        "amplitude_lsb": amplitude,
        "phase_rad": phase,
        "offset_lsb": offset - (FULL_CODE + 1) / 2,
        "saturated": int((~keep).sum()),
        "used": int(keep.sum()),
    }


def record_delay(phase_rad, first_time, frequency, source_phase, limit=10e-9):
    """Delay of a fitted record behind its source, A sin(2 pi f t + source_phase), in seconds.

    phase_rad is sine_fit_record's phase, for codes taken at first_time and every sampling
    period after it. The result is wrapped into half a source period either way, and a
    delay beyond limit raises RecordError, since the codes then can't be matched to the input.
    """
    if not all(map(math.isfinite, (phase_rad, first_time, frequency, source_phase))) or frequency <= 0:
        raise RecordError("record delay needs finite phases and a positive frequency")
    expected = 2 * math.pi * frequency * first_time + source_phase - math.pi / 2
    turn = (expected - phase_rad) / (2 * math.pi)
    delay = (turn - math.floor(turn + 0.5)) / frequency
    if abs(delay) > limit:
        raise RecordError(f"codes lie {delay * 1e9:.2f} ns off their input, beyond {limit * 1e9:.1f} ns")
    return delay


def sndr_db(codes, cycles):
    """SNDR of a coherent sine record from a three-parameter fit: signal power over residual power."""
    values = _as_codes(codes, least=8)
    index = np.arange(values.size, dtype=float)
    amplitude, _, _, residual = _fit(values, index, cycles, values.size)
    noise = float(np.mean(residual ** 2))
    if noise == 0.0:
        raise RecordError("record has no error at all, so SNDR is unbounded")
    return 10 * math.log10((amplitude ** 2 / 2) / noise)


def histogram_dnl(codes, bits=10):
    """DNL from a uniform-ramp histogram; end codes are left out.

    Returns (dnl array for codes 1 .. 2^bits - 2, count of missing codes).
    """
    values = _as_codes(codes, least=2 ** bits)
    if np.any(values != np.round(values)) or values.min() < 0 or values.max() > 2 ** bits - 1:
        raise RecordError("codes must be whole numbers within range")
    counts = np.bincount(values.astype(int), minlength=2 ** bits)[1:-1].astype(float)
    mean = counts.mean()
    if mean == 0:
        raise RecordError("no codes inside the end codes")
    dnl = counts / mean - 1
    return dnl, int(np.sum(counts == 0))


def window_average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise RecordError("waveform too short or columns of unequal length")
    if not (stop > start and time[0] <= start and time[-1] >= stop):
        raise RecordError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def worst(values, sense):
    """The worst entry of {name: figure}: the largest for sense 'max', the smallest for 'min'."""
    if sense not in ("max", "min"):
        raise ValueError("sense is 'max' or 'min'")
    if not values:
        raise RecordError("nothing to pick from")
    for name, figure in values.items():
        if not math.isfinite(figure):
            raise RecordError(f"{name} has no finite figure")
    pick = max if sense == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]
