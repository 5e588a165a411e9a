import numpy as np
import pytest

from dormsar.measure import RecordError
from dormsar.model import noise_bench

META = 0.8
TIME = np.arange(0, 20e-9, 5e-12)


def wave(points):
    """Piecewise-linear waveform through (ns, V) points."""
    times, levels = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, levels)


# clkl rises through 0.9 V at 2.05 ns and falls at 12.05 ns; a second decision starts at 14.05 ns
CLOCK = wave([(0, 0), (2.0, 0), (2.1, 1.8), (12.0, 1.8), (12.1, 0), (14.0, 0), (14.1, 1.8), (20, 1.8)])


def window(common, spread=None, clock=CLOCK):
    spread = np.zeros_like(common) if spread is None else spread
    return noise_bench().integration_window(TIME, clock, common + spread / 2, common - spread / 2, META)


def test_common_mode_reaching_the_metastable_level():
    common = wave([(0, 0), (2.05, 0), (4.05, 1.0), (20, 1.0)])
    assert window(common) == pytest.approx(1.6e-9, abs=5e-12)


def test_kick_of_the_clock_edge_is_passed_over():
    common = wave([(0, 0), (2.05, 0), (2.1, 0.02), (2.3, -0.1), (4.3, 0.9), (20, 0.9)])
    # from -0.1 V at 2.3 ns, 0.5 V/ns reaches 0.8 V at 4.1 ns
    assert window(common) == pytest.approx(2.05e-9, abs=5e-12)


def test_common_mode_turning_back_short_of_the_level():
    # regeneration pulls the common mode back from 0.75 V at 3.55 ns, and it passes 0.8 V only later
    common = wave([(0, 0), (2.05, 0), (3.55, 0.75), (4.0, 0.6), (6.0, 0.9), (20, 0.9)])
    spread = wave([(0, 0), (3.0, 0), (4.5, 1.6), (20, 1.8)])
    assert window(common, spread) == pytest.approx(1.5e-9, abs=5e-12)


def test_later_decision_is_never_reached():
    # the first decision stalls below the level, and the second one would cross it at 15 ns
    common = wave([(0, 0), (2.05, 0), (3.55, 0.75), (12.05, 0.75), (12.1, 0), (14.05, 0), (16.05, 1.0)])
    with pytest.raises(RecordError, match="first decision"):
        window(common)


def test_small_wiggle_is_no_turn():
    # 5 mV back, under the 2% of the level that counts as a turn
    common = wave([(0, 0), (2.05, 0), (3.05, 0.5), (3.1, 0.495), (4.1, 0.895), (20, 0.895)])
    # 0.4 V/ns from 0.495 V at 3.1 ns
    assert window(common) == pytest.approx(1.8125e-9, abs=5e-12)


def test_clock_that_never_rises_fails():
    common = wave([(0, 0), (20, 1.0)])
    with pytest.raises(RecordError, match="never rises"):
        window(common, clock=np.zeros_like(TIME))


def test_first_decision_without_an_end_fails():
    clock = wave([(0, 0), (2.0, 0), (2.1, 1.8), (20, 1.8)])
    common = wave([(0, 0), (2.05, 0), (4.05, 1.0), (20, 1.0)])
    with pytest.raises(RecordError, match="does not end"):
        window(common, clock=clock)


def test_truncated_waveforms_fail():
    with pytest.raises(RecordError, match="too short"):
        noise_bench().integration_window(TIME[:5], CLOCK[:5], CLOCK[:5], CLOCK[:5], META)
