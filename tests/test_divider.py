# ----------------------------------------------------------------------------
# test_divider.py   divider ratio checks and speed search
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import divider, spice, wave
from maplock.benches import divider as bench

VDD = 0.7
LEVEL = VDD / 2
CLOCK = 1e-9


def square(time, period, delay=0.0, high=0.5):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < high), VDD, 0.0)


def waves(ratio, periods=5, delay=0.3e-9):
    time = np.arange(0, (ratio * periods + 2) * CLOCK, CLOCK / 100)
    clock = square(time, CLOCK, 0.5 * CLOCK)
    div = square(time, ratio * CLOCK, delay + 0.5 * CLOCK + 0.25e-9, high=2 / ratio)
    return time, clock, div


# ----------------------------------------------------------------------------
# Period counts
# ----------------------------------------------------------------------------

def test_known_ratio_counts_right():
    time, clock, div = waves(20)
    assert divider.period_counts(time, clock, div, LEVEL) == [20] * 5
    assert divider.counts_right(time, clock, div, LEVEL, 20)


def test_half_and_neighbour_ratios_count_wrong():
    time, clock, div = waves(20)
    assert not divider.counts_right(time, clock, div, LEVEL, 10)
    assert not divider.counts_right(time, clock, div, LEVEL, 18)
    assert not divider.counts_right(time, clock, div, LEVEL, 22)


def test_too_few_periods_count_wrong():
    time, clock, div = waves(24, periods=2)
    assert not divider.counts_right(time, clock, div, LEVEL, 24)


def test_extra_edge_counts_wrong():
    time, clock, div = waves(16)
    glitch = (time > 40.2e-9) & (time < 40.4e-9)
    div = np.where(glitch, VDD, div)
    assert not divider.counts_right(time, clock, div, LEVEL, 16)


def test_stuck_div_counts_wrong():
    time, clock, _ = waves(16)
    assert not divider.counts_right(time, clock, np.zeros_like(time), LEVEL, 16)


# ----------------------------------------------------------------------------
# Start after reset
# ----------------------------------------------------------------------------

def test_first_edge_after_m_clocks():
    time = np.arange(0, 30e-9, CLOCK / 100)
    clock = square(time, CLOCK, 0.5 * CLOCK)
    release = 2.0e-9
    div = square(time, 10 * CLOCK, 2.5e-9 + 9 * CLOCK + 0.25e-9, high=0.1)
    assert divider.first_count(time, clock, div, LEVEL, release) == 10


def test_first_edge_uses_the_rising_edge():
    time = np.arange(0, 30e-9, CLOCK / 100)
    clock = square(time, CLOCK, 0.5 * CLOCK)
    div = square(time, 10 * CLOCK, 2.5e-9 + 9 * CLOCK + 0.25e-9, high=0.1)
    assert divider.first_count(time, clock, VDD - div, LEVEL, 2.0e-9) == 11


def test_no_div_edge_counts_zero():
    time = np.arange(0, 10e-9, CLOCK / 100)
    clock = square(time, CLOCK, 0.5 * CLOCK)
    assert divider.first_count(time, clock, np.zeros_like(time), LEVEL, 1e-9) == 0


# ----------------------------------------------------------------------------
# One chain
# ----------------------------------------------------------------------------

def chain(ratio, actual):
    stop = (actual * 5 + 12) * CLOCK
    time = np.arange(0, stop, CLOCK / 50)
    release = 2.0e-9
    first = release + 0.5e-9 + (actual - 1) * CLOCK + 0.25e-9
    data = {"time": time,
            "in": square(time, CLOCK, 0.5 * CLOCK),
            "q": square(time, 2 * CLOCK, 0.5 * CLOCK),
            "div": square(time, actual * CLOCK, first, high=2 / actual)}
    return data, release


def test_right_chain():
    data, release = chain(20, 20)
    assert bench.ratio_result(data, release, VDD, 20) == (True, True)


@pytest.mark.parametrize("ratio, actual", [(20, 22), (22, 20), (16, 8), (24, 48)])
def test_wrong_chain(ratio, actual):
    data, release = chain(ratio, actual)
    assert bench.ratio_result(data, release, VDD, ratio) == (False, False)


def test_ratio_bits():
    assert bench.bits(16) == ["vdd", "vss", "vss", "vss"]
    assert bench.bits(22) == ["vdd", "vss", "vdd", "vdd"]
    assert bench.bits(24) == ["vdd", "vdd", "vss", "vss"]


# ----------------------------------------------------------------------------
# Speed search and headroom
# ----------------------------------------------------------------------------

def test_search_finds_a_known_limit():
    tried = []

    def passes(frequency):
        tried.append(frequency)
        return frequency <= 20e9

    found = divider.highest_passing(passes, 6e9, 1.6)
    assert 20e9 / 1.6 ** 0.125 <= found <= 20e9
    assert len(tried) <= 8


def test_search_fails_at_start():
    with pytest.raises(divider.DividerError):
        divider.highest_passing(lambda frequency: False, 6e9)


def test_search_needs_a_failure():
    with pytest.raises(divider.DividerError):
        divider.highest_passing(lambda frequency: True, 6e9, limit=50e9)


def test_headroom_sign_and_order():
    assert divider.headroom_pct(12e9, 10e9) == pytest.approx(20.0)
    assert divider.headroom_pct(10e9, 12e9) == pytest.approx(-16.667, abs=1e-3)
    with pytest.raises(divider.DividerError):
        divider.headroom_pct(0.0, 10e9)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def test_garbled_clock_raises():
    time, clock, div = waves(16)
    clock[100] = np.nan
    with pytest.raises(wave.WaveError):
        divider.counts_right(time, clock, div, LEVEL, 16)


def test_unequal_arrays_raise():
    time, clock, div = waves(16)
    with pytest.raises(wave.WaveError):
        divider.counts_right(time, clock[:-5], div, LEVEL, 16)


def test_dead_clock_raises():
    time, _, div = waves(16)
    with pytest.raises(divider.DividerError):
        divider.counts_right(time, np.zeros_like(time), div, LEVEL, 16)
    with pytest.raises(divider.DividerError):
        divider.first_count(time, np.zeros_like(time), div, LEVEL, 1e-9)


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "ratios.txt", ["in0", "q0", "div0"])
