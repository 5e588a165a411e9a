import math

import numpy as np
import pytest

from dormsar.measure import (RecordError, histogram_dnl, record_delay, sine_fit_record, sndr_db,
                             window_average, worst)
from dormsar.waves import pulses, read_bus, read_table, rising_edges


def quantized_sine(bits, length=4096, cycles=1021, amplitude_fraction=0.999):
    index = np.arange(length)
    full = 2 ** bits
    wave = (full / 2) * (1 + amplitude_fraction * np.sin(2 * math.pi * cycles * index / length + 0.3))
    return np.clip(np.floor(wave), 0, full - 1)


# sine fit
def test_fit_recovers_known_residual():
    index = np.arange(32)
    clean = 512 + 400 * np.sin(2 * math.pi * 13 * index / 32 + 0.1)
    error = np.where(index % 2 == 0, 0.5, -0.5)
    result = sine_fit_record(clean + error, 13)
    assert result["rms_error_lsb"] == pytest.approx(0.5, abs=0.02)
    assert result["amplitude_lsb"] == pytest.approx(400, abs=0.05)
    assert result["saturated"] == 0


def test_fit_error_doubles_with_doubled_error():
    index = np.arange(32)
    clean = 512 + 300 * np.cos(2 * math.pi * 13 * index / 32)
    error = np.where(index % 3 == 0, 1.0, -0.5)
    single = sine_fit_record(clean + error, 13)["rms_error_lsb"]
    double = sine_fit_record(clean + 2 * error, 13)["rms_error_lsb"]
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_fit_leaves_out_and_counts_saturated_codes():
    index = np.arange(32)
    codes = np.round(512 + 530 * np.sin(2 * math.pi * 13 * index / 32 + math.pi / 32))
    codes = np.clip(codes, 0, 1023)
    result = sine_fit_record(codes, 13)
    assert result["saturated"] == int(np.sum((codes == 0) | (codes == 1023)))
    assert result["saturated"] > 0
    assert result["rms_error_lsb"] < 0.5


def test_fit_offset_sign():
    index = np.arange(32)
    codes = 530 + 300 * np.sin(2 * math.pi * 13 * index / 32)
    assert sine_fit_record(codes, 13)["offset_lsb"] == pytest.approx(18, abs=1e-6)


@pytest.mark.parametrize("codes", [[], [512, 600], [0, 0, 1023, 1023, 0, 1023]])
def test_fit_refuses_empty_or_truncated(codes):
    with pytest.raises(RecordError):
        sine_fit_record(codes, 13)


def test_fit_refuses_garbled():
    codes = 512 + 300 * np.sin(2 * math.pi * 13 * np.arange(32) / 32)
    codes[5] = float("nan")
    with pytest.raises(RecordError):
        sine_fit_record(codes, 13)


# delay of the codes behind the source
@pytest.mark.parametrize("delay", [3.5e-9, -2e-9, 0.0])
def test_record_delay_of_a_delayed_sine(delay):
    frequency = 13 / 32 * 5e6
    first = 502e-9
    times = first + np.arange(32) / 5e6
    source_phase = -1.2
    codes = np.round(511.5 + 500 * np.sin(2 * math.pi * frequency * (times - delay) + source_phase))
    fit = sine_fit_record(codes, 13)
    assert record_delay(fit["phase_rad"], first, frequency, source_phase) == pytest.approx(delay, abs=0.05e-9)


def test_record_delay_refuses_misaligned_and_garbled():
    frequency = 13 / 32 * 5e6
    with pytest.raises(RecordError):
        record_delay(0.0, 0.0, frequency, math.pi / 2 + 2 * math.pi * frequency * 40e-9)
    with pytest.raises(RecordError):
        record_delay(float("nan"), 0.0, frequency, 0.0)
    with pytest.raises(RecordError):
        record_delay(0.0, 0.0, 0.0, 0.0)


# SNDR
def test_sndr_step_of_one_bit():
    ten = sndr_db(quantized_sine(10), 1021)
    nine = sndr_db(quantized_sine(9), 1021)
    assert ten == pytest.approx(61.96, abs=0.3)
    assert ten - nine == pytest.approx(6.02, abs=0.15)


@pytest.mark.parametrize("codes", [[], list(range(7))])
def test_sndr_refuses_short(codes):
    with pytest.raises(RecordError):
        sndr_db(codes, 1)


# DNL
def test_dnl_of_one_doubled_code():
    ramp = np.repeat(np.arange(1024), 16)
    ramp = np.concatenate([ramp, np.full(16, 700)])
    dnl, missing = histogram_dnl(ramp)
    assert dnl[700 - 1] == pytest.approx(1.0, abs=0.01)
    assert missing == 0


def test_dnl_counts_missing_code():
    ramp = np.repeat(np.arange(1024), 8)
    ramp = ramp[ramp != 300]
    dnl, missing = histogram_dnl(ramp)
    assert missing == 1
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("codes", [[], np.arange(100), np.full(2000, 5000)])
def test_dnl_refuses_bad_records(codes):
    with pytest.raises(RecordError):
        histogram_dnl(codes)


# worst-corner picker
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_largest_in_either_order(order):
    figures = {"a": 0.3, "b": 0.7}
    ordered = {name: figures[name] for name in order}
    assert worst(ordered, "max") == ("b", 0.7)
    assert worst(ordered, "min") == ("a", 0.3)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(RecordError):
        worst({}, "max")
    with pytest.raises(RecordError):
        worst({"tt": float("nan")}, "max")


# averages and waveforms
def test_window_average_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert window_average(time, 2 * time, 2, 4) == pytest.approx(6.0)


def test_window_average_refuses_outside_window():
    time = np.linspace(0, 10, 11)
    with pytest.raises(RecordError):
        window_average(time, time, 5, 12)


def test_edges_and_bus(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    clock = np.where((time % 4e-9) > 2e-9, 1.8, 0.0)
    table_file = tmp_path / "w.txt"
    rows = "\n".join(f"{t:.6e} {c:.3f} 1.8 0.0" for t, c in zip(time, clock))
    table_file.write_text("time clk d0 d1\n" + rows + "\n")
    table = read_table(table_file)
    edges = rising_edges(table["time"], table["clk"], 0.9)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(2e-9, abs=2e-11)
    assert list(read_bus(table, ["d0", "d1"], edges, 0.9)) == [1, 1]
    assert len(pulses(table["time"], table["clk"], 0.9)) == 2


def test_read_table_refuses_garbled(tmp_path):
    table_file = tmp_path / "w.txt"
    table_file.write_text("time clk\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(RecordError):
        read_table(table_file)
    with pytest.raises(RecordError):
        read_table(tmp_path / "absent.txt")
