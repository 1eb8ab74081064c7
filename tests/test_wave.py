# ----------------------------------------------------------------------------
# test_wave.py   edge and frequency measurement
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import wave


def sine(frequency, stop=10e-9, points=20001, offset=0.35):
    time = np.linspace(0, stop, points)
    return time, offset + 0.3 * np.sin(2 * np.pi * frequency * time)


def test_frequency_of_known_sine():
    time, value = sine(5e9)
    assert wave.frequency(time, value, 0.35) == pytest.approx(5e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    time, value = sine(1e9)
    assert wave.crossings(time, value, 0.35, "rise")[0] == pytest.approx(1e-9, abs=1e-12)
    assert wave.crossings(time, value, 0.35, "fall")[0] == pytest.approx(0.5e-9, abs=1e-12)


def test_pulses_of_square_wave():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time % 1e-9) < 0.3e-9, 0.7, 0.0)
    widths = [(round(width * 1e12), high) for _, width, high in wave.pulses(time, value, 0.35)]
    assert (700, False) in widths and (300, True) in widths


def test_too_few_edges_fail():
    time, value = sine(0.1e9)
    with pytest.raises(wave.WaveError):
        wave.frequency(time, value, 0.35)


def test_garbled_input_fails():
    time, value = sine(5e9)
    value[100] = np.nan
    with pytest.raises(wave.WaveError):
        wave.crossings(time, value, 0.35)
    with pytest.raises(wave.WaveError):
        wave.crossings(time[:10], value, 0.35)


def test_switch_point_is_halfway_between_the_samples():
    assert wave.switch_point([0.1, 0.2, 0.3, 0.4], [False, False, True, True]) == pytest.approx(0.25)


def test_switch_point_needs_one_change_from_low_to_high():
    with pytest.raises(wave.WaveError, match="3 times"):
        wave.switch_point([1, 2, 3, 4], [False, True, False, True])
    with pytest.raises(wave.WaveError, match="0 times"):
        wave.switch_point([1, 2, 3], [False, False, False])
    with pytest.raises(wave.WaveError, match="1 times"):
        wave.switch_point([1, 2, 3], [True, False, False])
    with pytest.raises(wave.WaveError, match="two samples"):
        wave.switch_point([1.0], [True])
