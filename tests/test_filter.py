# ----------------------------------------------------------------------------
# test_filter.py   loop filter measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import filter as measure

# ----------------------------------------------------------------------------
# Bypass ratio and branch resistance
# ----------------------------------------------------------------------------


def divider(current, series, switch, cz, frequency):
    """Node voltages of vctrl, tap and cz for a branch current into series, switch and Cz."""
    v_cz = current / (2j * np.pi * frequency * cz)
    v_tap = v_cz + current * switch
    v_vctrl = v_tap + current * series
    return v_vctrl, v_tap, v_cz


def test_switch_ratio_of_known_divider():
    v_vctrl, v_tap, v_cz = divider(1e-3 + 2e-4j, 1712.5, 150.0, 16.1e-12, 10e6)
    assert measure.switch_ratio(v_vctrl, v_tap, v_cz) == pytest.approx(150 / 1712.5, rel=1e-9)


def test_switch_ratio_is_not_inverted():
    v_vctrl, v_tap, v_cz = divider(1e-3, 1712.5, 150.0, 16.1e-12, 10e6)
    assert measure.switch_ratio(v_vctrl, v_tap, v_cz) < 0.1


def test_branch_resistance_of_known_divider():
    for resistance in [1712.5, 3425.0, 6850.0]:
        v_vctrl, _, v_cz = divider(2e-4 - 1e-4j, resistance, 0.0, 16.1e-12, 10e6)
        assert measure.branch_resistance(v_vctrl, v_cz, 10e6, 16.1e-12) == pytest.approx(resistance, rel=1e-9)


def test_branch_resistance_catches_wrong_cz():
    v_vctrl, _, v_cz = divider(1e-3, 6850.0, 0.0, 16.1e-12, 10e6)
    assert measure.branch_resistance(v_vctrl, v_cz, 10e6, 2 * 16.1e-12) == pytest.approx(6850 / 2, rel=1e-9)


def test_resistances_reject_garbled_input():
    with pytest.raises(measure.FilterError):
        measure.switch_ratio(1.0, 1.0, 0.5)
    with pytest.raises(measure.FilterError):
        measure.switch_ratio(complex(np.nan, 0), 0.5, 0.2)
    with pytest.raises(measure.FilterError):
        measure.branch_resistance(1.0, 0.0, 10e6, 16.1e-12)
    with pytest.raises(measure.FilterError):
        measure.branch_resistance(1.0, 0.5, 0.0, 16.1e-12)


# ----------------------------------------------------------------------------
# Worst of several figures
# ----------------------------------------------------------------------------


def test_worst_in_both_orders():
    assert measure.worst([0.05, 0.08]) == pytest.approx(0.08)
    assert measure.worst([0.08, 0.05]) == pytest.approx(0.08)


def test_worst_takes_magnitude_of_either_sign():
    assert measure.worst([1e-3, -3e-3]) == pytest.approx(3e-3)
    assert measure.worst([-3e-3, 1e-3]) == pytest.approx(3e-3)


def test_worst_rejects_missing_or_garbled():
    with pytest.raises(measure.FilterError):
        measure.worst([])
    with pytest.raises(measure.FilterError):
        measure.worst([1.0, np.nan])


# ----------------------------------------------------------------------------
# Settling and levels
# ----------------------------------------------------------------------------


def exponential(start, target, tau, begin, stop=1e-6, points=100001):
    time = np.linspace(0, stop, points)
    value = np.where(time < begin, start, target + (start - target) * np.exp(-(time - begin) / tau))
    return time, value


def test_settle_time_of_known_exponential():
    time, value = exponential(0.0, 0.35, 20e-9, 10e-9)
    expected = 20e-9 * np.log(0.35 / 5e-3)
    assert measure.settle_time(time, value, 0.35, 5e-3, 10e-9) == pytest.approx(expected, abs=2e-11)


def test_settle_time_of_falling_step():
    time, value = exponential(0.35, 0.20, 40e-9, 10e-9)
    expected = 40e-9 * np.log(0.15 / 5e-3)
    assert measure.settle_time(time, value, 0.20, 5e-3, 10e-9) == pytest.approx(expected, abs=2e-11)


def test_settle_time_of_overshoot_counts_the_last_exit():
    time = np.linspace(0, 1e-6, 10001)
    value = np.full_like(time, 0.35)
    value[time < 10e-9] = 0.0
    value[(time >= 10e-9) & (time < 300e-9)] = 0.37
    assert measure.settle_time(time, value, 0.35, 5e-3, 10e-9) == pytest.approx(290e-9, abs=2e-10)


def test_settle_time_fails_when_never_settled():
    time, value = exponential(0.0, 0.35, 20e-6, 10e-9)
    with pytest.raises(measure.FilterError):
        measure.settle_time(time, value, 0.35, 5e-3, 10e-9)


def test_settle_time_rejects_garbled_input():
    time, value = exponential(0.0, 0.35, 20e-9, 10e-9)
    with pytest.raises(measure.FilterError):
        measure.settle_time(time[:-1], value, 0.35, 5e-3, 10e-9)
    value[500] = np.nan
    with pytest.raises(measure.FilterError):
        measure.settle_time(time, value, 0.35, 5e-3, 10e-9)


def test_level_error_sign_and_size():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.level_error(time, np.full_like(time, 0.352), 0.35, 0.9e-6, 1e-6) == pytest.approx(2e-3)
    assert measure.level_error(time, np.full_like(time, 0.347), 0.35, 0.9e-6, 1e-6) == pytest.approx(-3e-3)


def test_level_error_uses_only_its_window():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 0.5e-6, 0.0, 0.35)
    assert measure.level_error(time, value, 0.35, 0.9e-6, 1e-6) == pytest.approx(0.0, abs=1e-12)


def test_level_error_rejects_empty_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.FilterError):
        measure.level_error(time, np.zeros_like(time), 0.35, 2e-6, 3e-6)
