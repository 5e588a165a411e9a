#!/usr/bin/env python3
"""Model of the converter at one corner and draw: SNDR, static linearity and offset."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError, histogram_dnl, sndr_db  # noqa: E402
from dormsar.model import LSB, BOLTZMANN, Converter, draw_seed, measure_parameters  # noqa: E402
from dormsar.runner import corner_env  # noqa: E402
from dormsar.topbench import PERIOD, main  # noqa: E402

COMMON_MODE = 0.4
RECORD = 4096
CYCLES = 2039
PHASE = 0.3
RAMP_SAMPLES = 1024 * 128
RAMP_MARGIN = 4 * LSB


def bench():
    env = corner_env()
    parameters = measure_parameters(env)
    offset = parameters.offset_at(COMMON_MODE)
    later = parameters.later_offset_at(COMMON_MODE / 2)

    # near-Nyquist sine at the converter's own full scale, less the larger offset and half an LSB
    amplitude = parameters.alpha * parameters.vref - max(abs(offset), abs(later)) - LSB / 2
    frequency = CYCLES / RECORD / PERIOD

    def driven(time):
        return amplitude * np.sin(2 * math.pi * frequency * time + PHASE)

    model = Converter(parameters, noise=True, seed=draw_seed())
    times = np.arange(RECORD) * PERIOD
    held = model.sample(lambda time: COMMON_MODE + driven(time) / 2,
                        lambda time: COMMON_MODE - driven(time) / 2, times)
    codes = model.convert(*held)
    sndr = sndr_db(codes, CYCLES)

    # static transfer from a slow ramp past both ends, without noise
    reach = parameters.alpha * parameters.vref + max(abs(offset), abs(later)) + RAMP_MARGIN
    ramp = np.linspace(-reach, reach, RAMP_SAMPLES)
    static = Converter(parameters, noise=False)
    ramp_codes = static.convert(COMMON_MODE + ramp / 2, COMMON_MODE - ramp / 2)
    dnl, missing = histogram_dnl(ramp_codes)
    inl = np.cumsum(dnl)

    with open(env["dir"] / "sndr_record.csv", "w") as handle:
        handle.write("index,input_v,code\n")
        for index, (level, code) in enumerate(zip(driven(times), codes)):
            handle.write(f"{index},{level:.6f},{code}\n")
    with open(env["dir"] / "transfer.csv", "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for code, (step, level) in enumerate(zip(dnl, inl), start=1):
            handle.write(f"{code},{step:.5f},{level:.5f}\n")

    kelvin = parameters.temperature
    figures = {
        "sndr_db": sndr,
        "amplitude_v": amplitude,
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "missing_codes": missing,
        "offset_lsb": offset / LSB,
        "offset_cm400_mv": offset * 1e3,
        "offset_cm000_mv": parameters.offset_at(0.0) * 1e3,
        "offset_later_cm200_mv": later * 1e3,
        "offset_later_cm000_mv": parameters.later_offset_at(0.0) * 1e3,
        "decision_shift_lsb": (offset - later) / LSB,
        "aperture_ns": parameters.aperture * 1e9,
        "held_gain_pct": parameters.held_gain * 100,
        "alpha": parameters.alpha,
        "alpha_p": parameters.alpha_p,
        "alpha_n": parameters.alpha_n,
        "noise_lsb": parameters.noise_at(0.4) / LSB,
        "noise_cm000_lsb": parameters.noise_at(0.0) / LSB,
        "ktc_lsb": math.sqrt(BOLTZMANN * kelvin / parameters.total_p
                             + BOLTZMANN * kelvin / parameters.total_n) / LSB,
        "settle_fraction": parameters.settle_fraction,
        "cs_pf": min(parameters.total_p, parameters.total_n) * 1e12,
        "ron_ohm": parameters.ron[1],
        "leak_na": parameters.leak * 1e9,
    }
    for name, number in figures.items():
        if not math.isfinite(number):
            raise RecordError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main(bench)
