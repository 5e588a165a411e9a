#!/usr/bin/env python3
"""Sine record of the whole converter: 32 codes at 13/32 of the sampling rate."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dormsar.measure import RecordError, record_delay, sine_fit_record  # noqa: E402
from dormsar.model import Converter, measure_parameters  # noqa: E402
from dormsar.runner import corner_env, run_deck  # noqa: E402
from dormsar.topbench import PERIOD, fixture, main, write_deck  # noqa: E402
from dormsar.waves import falling_edges, pulses, read_bus, read_table, rising_edges  # noqa: E402

SAMPLES = 32
CYCLES = 13
FREQUENCY = CYCLES / SAMPLES / PERIOD
AMPLITUDE = 0.4
COMMON_MODE = 0.4
LSB = 1.6 / 1024
FIRST_EDGE = 100e-9
ENABLE_AT = 50e-9

# The sampler opens about 2.1 ns after the clock edge at the pin, and the source impedance with the
# top-plate capacitance delays the input by about 3.5 ns (sine run at tt), so a code holds the source
# as it was 1.4 ns before the edge. We set the phase so that every sample falls half a step
# (5.6 degrees) away from the crests.
SAMPLE_DELAY = 2.1e-9 - 3.5e-9
PHASE = math.pi / SAMPLES - 2 * math.pi * FREQUENCY * (FIRST_EDGE + SAMPLE_DELAY)


def driven(time):
    """Differential input at the source, in volts."""
    return 2 * AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * np.asarray(time) + PHASE)


def bench():
    env = corner_env()
    phase_deg = math.degrees(PHASE)
    sources = [
        f"Vinp inp_source 0 sin({COMMON_MODE} {AMPLITUDE} {FREQUENCY:.9g} 0 0 {phase_deg:.6f})",
        f"Vinn inn_source 0 sin({COMMON_MODE} {-AMPLITUDE} {FREQUENCY:.9g} 0 0 {phase_deg:.6f})",
    ]
    enable = f"0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + 0.5e-9:.4g} {{vdd}}"
    # Wake takes E1 and E2, then 32 samples, each read one period later.
    tstop = FIRST_EDGE + (SAMPLES + 3) * PERIOD + 20e-9
    saves = ["clk", "valid", *[f"dout{bit}" for bit in range(10)], "xdut.conv", "xdut.smp",
             "xdut.topp", "xdut.topn", "xdut.rdy"]
    deck = write_deck(env, "sine", fixture(enable, sources, FIRST_EDGE), tstop, saves)
    run_deck(deck)

    table = read_table(env["dir"] / "sine.txt")
    half = env["vdd"] / 2
    time = table["time"]
    edges = rising_edges(time, table["clk"], half)
    opens = falling_edges(time, table["xdut.smp"], half)
    codes = read_bus(table, [f"dout{bit}" for bit in range(10)], edges - 2e-9, half)
    valid = read_bus(table, ["valid"], edges - 2e-9, half)

    # The code read at an edge belongs to the sample taken at the edge before.
    record = []
    for index in range(1, len(edges)):
        if not valid[index]:
            continue
        after = opens[(opens > edges[index - 1]) & (opens < edges[index - 1] + 20e-9)]
        if after.size == 0:
            raise RecordError(f"no sampling instant after the edge at {edges[index - 1] * 1e9:.1f} ns")
        record.append((index - 1, after[0], codes[index]))
    if len(record) < SAMPLES:
        raise RecordError(f"only {len(record)} valid codes, {SAMPLES} expected")
    record = record[:SAMPLES]
    if record[-1][0] - record[0][0] != SAMPLES - 1:
        raise RecordError("valid codes are not consecutive")

    sample_times = np.array([entry[1] for entry in record])
    values = np.array([entry[2] for entry in record])
    result = sine_fit_record(values, CYCLES)

    # Each code is judged against the driven input at the instant the input network delays it to,
    # taken from the fit, since the delay moves a near-crest sample by up to 2 LSB.
    delay = record_delay(result["phase_rad"], sample_times[0], FREQUENCY, PHASE)
    inputs = driven(sample_times - delay) / LSB
    clipped = np.isin(values, (0, 1023))
    inside = clipped & (np.abs(inputs) < 512 - 3)
    conversions = [stop - start for start, stop in pulses(time, table["xdut.conv"], half)]
    if not conversions:
        raise RecordError("no conversion pulse seen")

    with open(env["dir"] / "codes.csv", "w") as handle:
        handle.write("sample_time_ns,input_lsb,code\n")
        for when, level, code in zip(sample_times, inputs, values):
            handle.write(f"{when * 1e9:.3f},{level:.3f},{code}\n")

    # noiseless model on the same sampling instants, from this corner's block runs
    model = Converter(measure_parameters(env), noise=False)
    model_codes = model.convert(*model.sample(lambda when: COMMON_MODE + driven(when) / 2,
                                              lambda when: COMMON_MODE - driven(when) / 2, sample_times))
    with open(env["dir"] / "model_codes.csv", "w") as handle:
        handle.write("sample_time_ns,code,model_code\n")
        for when, code, modelled in zip(sample_times, values, model_codes):
            handle.write(f"{when * 1e9:.3f},{code},{modelled}\n")
    model_result = sine_fit_record(model_codes, CYCLES)
    difference = math.sqrt(np.mean((model_codes - values) ** 2))

    print(f"rms_error_lsb = {result['rms_error_lsb']:.4f}")
    print(f"model_rms_error_lsb = {model_result['rms_error_lsb']:.4f}")
    print(f"rms_gap_lsb = {abs(model_result['rms_error_lsb'] - result['rms_error_lsb']):.4f}")
    print(f"rms_code_difference_lsb = {difference:.4f}")
    print(f"tconv_max_ns = {max(conversions) * 1e9:.3f}")
    print(f"codes = {len(values)}")
    print(f"saturated = {result['saturated']}")
    print(f"saturated_inside = {int(inside.sum())}")
    print(f"amplitude_lsb = {result['amplitude_lsb']:.3f}")
    print(f"offset_lsb = {result['offset_lsb']:.3f}")
    print(f"input_delay_ns = {delay * 1e9:.3f}")


if __name__ == "__main__":
    main(bench)
