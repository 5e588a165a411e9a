import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dormsar.measure import RecordError, histogram_dnl, sine_fit_record
from dormsar.runner import check_stopped_log
from dormsar.model import (HELD_SINE_CREST, HELD_SINE_FREQUENCY, LATER_DECISION_EDITS, LSB, Converter,
                           Parameters, crest_phase_deg, held_gain, read_offsets, read_parameters,
                           write_parameters)
CASES = Path(__file__).parent / "cases"
UNIT = 34.4e-15


def ideal(**changes):
    """Equal units, alpha of 1, no offset, noise, settling error, on resistance, leakage or aperture."""
    weights = [UNIT * 2 ** bit for bit in range(9)]
    parameters = Parameters(
        vref=0.8, temperature=300.0, weights_p=list(weights), weights_n=list(weights),
        dummy_p=UNIT, dummy_n=UNIT, total_p=512 * UNIT, total_n=512 * UNIT,
        offset_common_modes=[0.4, 0.0], offsets=[0.0, 0.0], later_offsets=[0.0, 0.0],
        noise_common_modes=[0.4, 0.0], noise_sigmas=[0.0, 0.0],
        settle_fraction=0.0, ron_levels=[0.0, 0.4, 0.8], ron=[0.0, 0.0, 0.0], leak=0.0,
        aperture=0.0, held_gain=0.0)
    return replace(parameters, **changes)


def ramp_codes(parameters, per_code=64, reach=520):
    # samples half a step off the code edges, so every ideal code gets exactly per_code
    differential = ((np.arange(2 * reach * per_code) + 0.5) / per_code - reach) * LSB
    codes = Converter(parameters, noise=False).convert(0.4 + differential / 2, 0.4 - differential / 2)
    return differential, codes


def sine_codes(parameters, noise=False, seed=0, length=4096, cycles=2039):
    amplitude = 500 * LSB
    index = np.arange(length)
    differential = amplitude * np.sin(2 * math.pi * cycles * index / length + 0.3)
    converter = Converter(parameters, noise=noise, seed=seed)
    return converter.convert(0.4 + differential / 2, 0.4 - differential / 2)


# ideal converter
def test_ideal_ramp_has_no_dnl():
    differential, codes = ramp_codes(ideal())
    dnl, missing = histogram_dnl(codes)
    assert missing == 0
    assert np.max(np.abs(dnl)) < 0.01
    assert np.array_equal(codes, np.clip(np.floor(differential / LSB) + 512, 0, 1023))


def test_ideal_sine_error_is_quantization():
    result = sine_fit_record(sine_codes(ideal()), 2039)
    assert result["rms_error_lsb"] == pytest.approx(1 / math.sqrt(12), abs=0.01)


def test_first_decision_sets_msb_when_p_is_higher():
    codes = Converter(ideal(), noise=False).convert([0.5, 0.3], [0.3, 0.5])
    assert codes[0] >= 512 > codes[1]


# static errors
def test_bit7_one_unit_short_misses_codes():
    weights = [UNIT * 2 ** bit for bit in range(9)]
    weights[7] = 127 * UNIT
    _, codes = ramp_codes(ideal(weights_p=weights, dummy_p=2 * UNIT))
    dnl, missing = histogram_dnl(codes)
    # With bit 8 set the residue is read 1 LSB high, so codes 256 and 768 are skipped and
    # code 511 takes their width. dnl[i] belongs to code i + 1.
    assert missing == 2
    assert dnl[255] == pytest.approx(-1, abs=0.02)
    assert dnl[767] == pytest.approx(-1, abs=0.02)
    assert dnl[510] == pytest.approx(1, abs=0.02)


def test_positive_offset_moves_codes_down():
    shift = 3 * LSB
    differential, plain = ramp_codes(ideal())
    _, shifted = ramp_codes(ideal(offsets=[shift, shift], later_offsets=[shift, shift]))
    inside = np.abs(differential) < 500 * LSB
    assert np.array_equal(shifted[inside], plain[inside] - 3)


def test_offset_follows_each_decisions_common_mode():
    _, flat = ramp_codes(ideal(offsets=[LSB, LSB], later_offsets=[LSB, LSB]))
    _, falling = ramp_codes(ideal(offsets=[0.0, LSB], later_offsets=[0.0, LSB]))
    assert np.max(np.abs(histogram_dnl(flat)[0])) < 0.01
    assert np.max(np.abs(histogram_dnl(falling)[0])) > 0.3


def test_first_decision_offset_sets_the_middle_codes_alone():
    # the first decision flips 0.3 LSB above the later ones, so code 511 takes 0.3 LSB of 512
    _, codes = ramp_codes(ideal(offsets=[0.3 * LSB, 0.3 * LSB]))
    dnl, missing = histogram_dnl(codes)
    assert missing == 0
    assert dnl[510] == pytest.approx(0.3, abs=0.02)
    assert dnl[511] == pytest.approx(-0.3, abs=0.02)
    others = np.delete(dnl, [510, 511])
    assert np.max(np.abs(others)) < 0.02


def test_later_decision_offset_moves_every_other_transition():
    _, plain = ramp_codes(ideal())
    differential, shifted = ramp_codes(ideal(later_offsets=[-0.5 * LSB, -0.5 * LSB]))
    dnl, _ = histogram_dnl(shifted)
    # code 511 now starts 0.5 LSB lower and still ends where the first decision flips
    assert dnl[510] == pytest.approx(0.5, abs=0.02)
    assert dnl[511] == pytest.approx(-0.5, abs=0.02)
    # below the middle the later decisions alone move the codes up
    lower = (differential < -2 * LSB) & (differential > -500 * LSB)
    assert np.mean(shifted[lower] - plain[lower]) == pytest.approx(0.5, abs=0.02)


def test_msb_settling_error_moves_its_transitions():
    # 1/512 of the 0.4 V MSB step is 0.5 LSB, left on whichever side stepped
    _, codes = ramp_codes(ideal(settle_fraction=1 / 512))
    dnl, _ = histogram_dnl(codes)
    assert dnl[766] == pytest.approx(-0.5, abs=0.05)
    assert dnl[767] == pytest.approx(0.5, abs=0.05)
    assert dnl[254] == pytest.approx(0.5, abs=0.05)
    assert dnl[255] == pytest.approx(-0.5, abs=0.05)


# noise
def noise_part(sigma_lsb):
    clean = sine_fit_record(sine_codes(ideal()), 2039)["rms_error_lsb"]
    noisy = sine_fit_record(sine_codes(ideal(noise_sigmas=[sigma_lsb * LSB] * 2), noise=True, seed=5),
                            2039)["rms_error_lsb"]
    return math.sqrt(noisy ** 2 - clean ** 2)


def test_doubled_comparator_noise_doubles_the_noise_part():
    single = noise_part(0.5)
    assert single == pytest.approx(0.5, rel=0.2)
    assert noise_part(1.0) / single == pytest.approx(2, rel=0.1)


def test_ktc_of_the_sampled_capacitance():
    parameters = ideal(total_p=1e-15, total_n=1e-15, temperature=300.0)
    converter = Converter(parameters, noise=True, seed=3)
    top_p, top_n = converter.sample(lambda time: 0 * time + 0.4, lambda time: 0 * time + 0.4,
                                    np.zeros(20000))
    expected = math.sqrt(1.380649e-23 * 300.0 / 1e-15)
    assert np.std(top_p) == pytest.approx(expected, rel=0.03)
    assert np.std(top_p - top_n) == pytest.approx(math.sqrt(2) * expected, rel=0.03)


def test_tracking_delay_follows_on_resistance():
    parameters = ideal(ron=[50.0, 100.0, 150.0])
    converter = Converter(parameters, noise=False)
    times = np.array([1e-6])
    top_p, _ = converter.sample(lambda time: 0.8 + 0 * time + 1e6 * (time - 1e-6),
                                lambda time: 0 * time, times)
    # 1 V/us ramp, held (100 + 150) ohm times 512 units earlier
    assert top_p[0] == pytest.approx(0.8 - 1e6 * 250 * 512 * UNIT, rel=1e-6)


def test_aperture_moves_the_sampling_instant():
    parameters = ideal(ron=[50.0, 100.0, 150.0], aperture=0.3e-9)
    converter = Converter(parameters, noise=False)
    top_p, _ = converter.sample(lambda time: 0.8 + 0 * time + 1e6 * (time - 1e-6),
                                lambda time: 0 * time, np.array([1e-6]))
    assert top_p[0] == pytest.approx(0.8 + 1e6 * (0.3e-9 - 250 * 512 * UNIT), rel=1e-6)


def test_tracking_of_a_sine_is_first_order():
    # 100 ohm with 512 units is 1.76 ns; at 20 MHz the top plate loses 1/sqrt(1 + (w tau)^2)
    # of the amplitude and lags by atan(w tau)/w
    parameters = ideal(ron=[0.0, 0.0, 0.0])
    tau = 100 * 512 * UNIT
    omega = 2 * math.pi * 20e6
    times = np.linspace(1e-6, 1.05e-6, 4001)
    top_p, _ = Converter(parameters, noise=False).sample(
        lambda time: 0.4 + 0.3 * np.sin(omega * time), lambda time: 0 * time + 0.4, times)
    fitted = np.linalg.lstsq(np.column_stack([np.sin(omega * times), np.cos(omega * times),
                                              np.ones_like(times)]), top_p, rcond=None)[0]
    assert math.hypot(fitted[0], fitted[1]) == pytest.approx(0.3 / math.sqrt(1 + (omega * tau) ** 2),
                                                             rel=1e-4)
    assert math.atan2(-fitted[1], fitted[0]) == pytest.approx(math.atan(omega * tau), rel=1e-3)


def test_held_gain_scales_the_difference_alone():
    converter = Converter(ideal(held_gain=0.002), noise=False)
    top_p, top_n = converter.sample(lambda time: 0 * time + 0.6, lambda time: 0 * time + 0.2, np.zeros(1))
    assert top_p[0] - top_n[0] == pytest.approx(0.4 * 1.002, rel=1e-9)
    assert (top_p[0] + top_n[0]) / 2 == pytest.approx(0.4, rel=1e-9)


def test_held_gain_is_read_against_the_models_tracking():
    parameters = ideal(ron=[80.0, 100.0, 120.0], aperture=0.2e-9)
    opens = 200.06e-9
    phase = math.radians(crest_phase_deg())

    def source(sign):
        return lambda time: 0.4 + sign * 0.4 * np.sin(2 * math.pi * HELD_SINE_FREQUENCY * time + phase)

    top_p, top_n = Converter(parameters, noise=False).sample(source(1), source(-1), np.array([opens]))
    tracked = float(top_p[0] - top_n[0])
    # the crest is near 0.8 V, less a little of first-order tracking
    assert 0.79 < tracked < 0.8
    assert held_gain(parameters, opens, tracked * 0.9995) == pytest.approx(-0.0005, abs=1e-9)
    assert held_gain(parameters, opens, tracked * 1.001) == pytest.approx(0.001, abs=1e-9)


def test_crest_falls_at_its_instant():
    phase = math.radians(crest_phase_deg())
    assert math.sin(2 * math.pi * HELD_SINE_FREQUENCY * HELD_SINE_CREST + phase) == pytest.approx(1, abs=1e-12)


def test_later_decision_edits_find_the_offset_deck():
    text = (Path(__file__).parent.parent / "bench/offset.sp").read_text()
    for old, _ in LATER_DECISION_EDITS:
        assert text.count(old) == 1


# parameters and block-run output
def test_parameters_round_trip(tmp_path):
    parameters = read_parameters(CASES / "model_parameters.json")
    write_parameters(parameters, tmp_path / "parameters.json")
    assert read_parameters(tmp_path / "parameters.json") == parameters
    assert parameters.alpha == pytest.approx(0.9974, abs=0.0002)


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no parameters file"):
        read_parameters(tmp_path / "parameters.json")


def test_truncated_parameters_file_fails(tmp_path):
    text = (CASES / "model_parameters.json").read_text()
    (tmp_path / "parameters.json").write_text(text[: len(text) // 2])
    with pytest.raises(RecordError, match="not JSON"):
        read_parameters(tmp_path / "parameters.json")


@pytest.mark.parametrize("change, message", [
    ({"weights_p": [3.4e-14] * 8}, "weights_p has 8 entries"),
    ({"total_n": float("nan")}, "total_n is not a number"),
    ({"leak": "1e-12"}, "leak is not a number"),
    ({"total_p": 1e-12}, "smaller than its array"),
    ({"offsets": [0.001]}, "differ in length"),
    ({"later_offsets": [0.001, 0.001]}, "differ in length"),
    ({"aperture": 2e-8}, "aperture of 20.000 ns"),
    ({"held_gain": -0.05}, "held gain of -5.000%"),
])
def test_garbled_parameters_fail(tmp_path, change, message):
    data = json.loads((CASES / "model_parameters.json").read_text())
    data.update(change)
    (tmp_path / "parameters.json").write_text(json.dumps(data))
    with pytest.raises(RecordError, match=message):
        read_parameters(tmp_path / "parameters.json")


def test_parameters_without_a_key_fail(tmp_path):
    data = json.loads((CASES / "model_parameters.json").read_text())
    del data["settle_fraction"]
    (tmp_path / "parameters.json").write_text(json.dumps(data))
    with pytest.raises(RecordError, match="settle_fraction"):
        read_parameters(tmp_path / "parameters.json")


def test_offset_log_is_read():
    common_modes, offsets = read_offsets((CASES / "model_offset.log").read_text(), "case")
    assert common_modes == [0.4, 0.2, 0.1, 0.05, 0.0]
    assert offsets[0] == pytest.approx(2.4375e-3)
    assert offsets[4] == pytest.approx(2.4125e-3)


def test_truncated_offset_log_fails():
    text = (CASES / "model_offset.log").read_text()
    with pytest.raises(RecordError, match="offset_cm000_mv"):
        read_offsets(text[: text.index("offset_cm000_mv")], "case")


def test_offset_search_failure_is_reported():
    text = "offset: no flip within four brackets at common mode 400 mV\n"
    with pytest.raises(RecordError, match="no flip"):
        read_offsets(text, "case")


def test_stops_alone_pass_and_other_failures_do_not():
    text = (CASES / "model_offset.log").read_text()
    check_stopped_log(text, RecordError("stopped"))
    with pytest.raises(RecordError, match="stopped"):
        check_stopped_log(text + "doAnalyses: TRAN:  Timestep too small\n", RecordError("stopped"))
