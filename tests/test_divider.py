# ----------------------------------------------------------------------------
# test_divider.py   divider ratio checks and speed search
# ----------------------------------------------------------------------------

import math
import re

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
# One reset segment
# ----------------------------------------------------------------------------

def chain(ratio, actual, periods=1):
    release = 2.0e-9
    end = release + (ratio * (periods + 1) + 2) * CLOCK
    time = np.arange(0, end + 3 * CLOCK, CLOCK / 50)
    first = release + 0.5e-9 + (actual - 1) * CLOCK + 0.25e-9
    data = {"time": time,
            "in": square(time, CLOCK, 0.5 * CLOCK),
            "q": square(time, 2 * CLOCK, 0.5 * CLOCK),
            "div": square(time, actual * CLOCK, first, high=2 / actual)}
    return data, (release, ratio, end)


def result(data, segment, periods=1):
    return divider.segment_result(data["time"], data["in"], data["q"], data["div"], LEVEL, segment, periods)


def test_right_chain():
    data, segment = chain(20, 20)
    assert result(data, segment) == (True, True)


@pytest.mark.parametrize("ratio, actual", [(20, 22), (22, 20), (16, 8), (24, 48)])
def test_wrong_chain(ratio, actual):
    data, segment = chain(ratio, actual)
    assert result(data, segment) == (False, False)


def test_segment_ignores_edges_outside_it():
    data, segment = chain(20, 20)
    late = data["time"] > segment[2]
    data["div"] = np.where(late, VDD - data["div"], data["div"])
    assert result(data, segment) == (True, True)


def test_segment_needs_its_whole_periods():
    data, (release, ratio, end) = chain(20, 20)
    assert result(data, (release, ratio, end - 15 * CLOCK)) == (False, True)


def test_segment_without_counter_clock_fails():
    data, segment = chain(20, 20)
    data["q"] = np.zeros_like(data["q"])
    data["div"] = np.zeros_like(data["div"])
    assert result(data, segment) == (False, False)


def test_segment_outside_the_run_raises():
    data, _ = chain(20, 20)
    with pytest.raises(divider.DividerError):
        result(data, (1.0, 20, 2.0))


def deck_bit(code, weight):
    text = (spice.BENCHES / "divider_clock.sp").read_text()
    body = re.search(r"(?m)^\.func bit\(code, weight\) = (.+)$", text)[1]
    return eval(body, {"floor": math.floor, "code": code, "weight": weight})


@pytest.mark.parametrize("ratio, bits", [(16, (1, 0, 0, 0)), (22, (1, 0, 1, 1)), (24, (1, 1, 0, 0))])
def test_ratio_bits(ratio, bits):
    assert tuple(deck_bit(ratio / 2, weight) for weight in (8, 4, 2, 1)) == bits


# ----------------------------------------------------------------------------
# Segments of one run
# ----------------------------------------------------------------------------

def test_segments_hold_their_periods():
    rows, gap = divider.segments(6e9, [24, 16], 1)
    (first, ratio, end), (second, _, _) = rows
    assert first == pytest.approx(5.5 / 6e9)
    assert ratio == 24
    assert end - first >= 2 * 24 / 6e9
    assert second - end == pytest.approx(gap)


def test_segments_release_at_one_phase():
    for frequency in (6e9, 33.9e9, 48e9):
        rows, _ = divider.segments(frequency, [24, 22, 20, 18, 16], 1)
        for release, _, _ in rows:
            assert (release * frequency) % 1 == pytest.approx(0.5)


def test_segments_reset_for_at_least_the_settle():
    _, gap = divider.segments(48e9, [24], 1)
    assert gap >= divider.SETTLE


@pytest.mark.parametrize("ratios, periods", [([], 1), ([16] * 6, 1), ([16], 0)])
def test_segments_refuse(ratios, periods):
    with pytest.raises(divider.DividerError):
        divider.segments(6e9, ratios, periods)


def test_unused_segments_start_after_the_run():
    values, rows = bench.ratio_values(12e9, [24])
    assert values["stop"] == rows[-1][2]
    releases = [values[f"s{index}"] for index in range(1, 6)]
    assert releases == sorted(releases)
    assert all(release - values["gap"] > values["stop"] for release in releases[1:])
    assert [values[f"r{index}"] for index in range(1, 6)] == [24] * 5


def test_clock_crossing_half_an_edge_late():
    assert bench.ratio_values(6e9, [24])[0]["cross"] == pytest.approx(0.5 / 6e9 + 15e-12)
    assert bench.ratio_values(24e9, [24])[0]["cross"] == pytest.approx(0.625 / 24e9)


def test_clock_starts_low_and_rises_at_the_crossing():
    text = (spice.BENCHES / "divider_clock.sp").read_text()
    line = re.search(r"(?m)^Vclk .*SIN\((.+)\)$", text)[1]
    offset, amplitude, _, delay, _, phase = [part.strip("{}") for part in line.split()]
    names = {"vdd": VDD, "freq": 6e9, "cross": 98e-12}
    offset, amplitude, delay = (eval(part, {}, names) for part in (offset, amplitude, delay))
    phase = float(phase)
    assert offset + amplitude * math.sin(math.radians(phase)) == pytest.approx(0.0)
    crossing = delay - math.radians(phase) / (2 * math.pi * 6e9)
    assert crossing == pytest.approx(98e-12)


@pytest.mark.parametrize("frequency", [6e9, 33.9e9, 57.1e9])
def test_reset_source_keeps_its_order(frequency):
    values, _ = bench.ratio_values(frequency, [24])
    edge = 30e-12
    points = [values["s1"] - edge / 2, values["s1"] + edge / 2]
    for index in range(2, 6):
        release = values[f"s{index}"]
        points += [release - values["gap"] - edge / 2, release - values["gap"] + edge / 2,
                   release - edge / 2, release + edge / 2]
    assert all(later > earlier for earlier, later in zip(points, points[1:]))


def test_step_per_cycle_and_cap():
    assert bench.step(6e9) == pytest.approx(3.3e-12)
    assert bench.step(40e9) == pytest.approx(1e-12)
    assert bench.step(6e9, fine=True) == pytest.approx(2e-12)
    assert bench.step(40e9, fine=True) == pytest.approx(0.5e-12)


@pytest.mark.parametrize("frequency", [24e9, 48e9, 33.941e9])
def test_step_off_the_period(frequency):
    for fine in (False, True):
        share = 1 / frequency / bench.step(frequency, fine)
        assert abs(share - round(share)) > 1e-4


def test_deck_takes_every_value():
    values, _ = bench.ratio_values(6e9, [24, 22, 20, 18, 16])
    deck = spice.bench_deck("divider_clock", values, include="* none")
    assert ".param s5 = " in deck and "set num_threads=1" in deck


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


# ----------------------------------------------------------------------------
# Ring top
# ----------------------------------------------------------------------------

def alternating(count, short=90e-12, long=100e-12):
    edges = np.cumsum([short if index % 2 else long for index in range(count)])
    time = np.arange(0, edges[-1] + 50e-12, 1e-12)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 40e-12)] = VDD
    return time, value


def test_ring_top_over_even_periods():
    time, value = alternating(16)
    assert divider.even_frequency(time, value, LEVEL, 0.0) == pytest.approx(1 / 95e-12, rel=1e-3)


def test_ring_top_drops_an_odd_period():
    time, value = alternating(17)
    assert divider.even_frequency(time, value, LEVEL, 0.0) == pytest.approx(1 / 95e-12, rel=1e-3)


def test_ring_top_after_start():
    time, value = alternating(20)
    late = divider.even_frequency(time, value, LEVEL, 0.5e-9)
    assert late == pytest.approx(1 / 95e-12, rel=1e-3)


def test_ring_top_needs_edges():
    time, value = alternating(5)
    with pytest.raises(divider.DividerError):
        divider.even_frequency(time, value, LEVEL, 0.0)
    with pytest.raises(divider.DividerError):
        divider.even_frequency(time, np.zeros_like(time), LEVEL, 0.0)
