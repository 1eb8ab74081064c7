# ----------------------------------------------------------------------------
# test_outgate.py   pulse, period and power of the gated output
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import outgate

VDD = 0.7
PERIOD = 200e-12
EDGE = 10e-12


def trace(edges, stop, step=0.5e-12, first=0.0):
    """Rail-to-rail waveform toggling at each edge time, with linear edges."""
    points_t, points_v = [0.0], [first]
    level = first
    for time in edges:
        points_t += [time - EDGE / 2, time + EDGE / 2]
        level = VDD - level
        points_v += [VDD - level, level]
    points_t.append(stop)
    points_v.append(level)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, points_t, points_v)


def clock_edges(start, count):
    return [start + index * PERIOD / 2 for index in range(2 * count)]


def gated(entry=None, exit=None):
    """Ten cycles, a gap of five, then ten cycles, with an optional cut edge."""
    edges = clock_edges(100e-12, 10) + clock_edges(100e-12 + 15 * PERIOD, 10)
    if entry is not None:
        edges[19] = edges[18] + entry
    if exit is not None:
        edges[20] = edges[19] + 5 * PERIOD
        edges[21] = edges[20] + PERIOD / 2
        edges[22] = edges[21] + exit
    return trace(sorted(edges), 26 * PERIOD)


# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------

def test_clean_gated_clock_gives_half_period():
    time, out = gated()
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) == pytest.approx(50.0, abs=0.5)


def test_cut_high_pulse_at_entry():
    time, out = gated(entry=30e-12)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) == pytest.approx(15.0, abs=0.5)


@pytest.mark.parametrize("entry, exit", [(30e-12, 60e-12), (60e-12, 30e-12)])
def test_shortest_cut_wins_in_either_order(entry, exit):
    time, out = gated(entry=entry, exit=exit)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) == pytest.approx(15.0, abs=0.5)


def test_low_pulse_counts_beside_the_gap():
    edges = clock_edges(100e-12, 10)
    edges += [3000e-12, 3100e-12, 3140e-12, 3240e-12]
    time, out = trace(edges, 18 * PERIOD)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) == pytest.approx(20.0, abs=0.5)


def test_runt_below_half_supply_counts():
    time, out = gated()
    bump = (time > 12 * PERIOD) & (time < 12 * PERIOD + 20e-12)
    out = np.where(bump, 0.3, out)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) < 12.0


@pytest.mark.parametrize("high", [True, False])
def test_runt_in_either_direction_counts(high):
    time, out = gated()
    if high:
        bump = (time > 12 * PERIOD) & (time < 12 * PERIOD + 20e-12)
        out = np.where(bump, 0.3, out)
    else:
        bump = (time > 17 * PERIOD + 120e-12) & (time < 17 * PERIOD + 150e-12)
        out = np.where(bump, 0.4, out)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1) == pytest.approx(10.0 if high else 15.0, abs=1.0)


def test_start_inside_an_edge_adds_no_runt():
    time, out = gated()
    assert outgate.min_pulse(time, out, VDD, PERIOD, 199e-12, 1) == pytest.approx(50.0, abs=0.5)


def test_start_skips_earlier_pulses():
    time, out = gated(entry=30e-12)
    assert outgate.min_pulse(time, out, VDD, PERIOD, 12 * PERIOD, 0) == pytest.approx(50.0, abs=0.5)


def test_missing_gap_fails():
    time, out = trace(clock_edges(100e-12, 20), 21 * PERIOD)
    with pytest.raises(outgate.GateError):
        outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1)


def test_output_without_full_swing_fails():
    time, out = gated()
    with pytest.raises(outgate.GateError):
        outgate.min_pulse(time, 0.2 + 0.4 * out, VDD, PERIOD, 0.0, 1)


@pytest.mark.parametrize("garble", ["nan", "short", "reversed"])
def test_garbled_waveform_fails(garble):
    time, out = gated()
    if garble == "nan":
        out[len(out) // 2] = np.nan
    elif garble == "short":
        out = out[:-1]
    else:
        time = time[::-1]
    with pytest.raises(outgate.GateError):
        outgate.min_pulse(time, out, VDD, PERIOD, 0.0, 1)


def test_bad_period_fails():
    time, out = gated()
    with pytest.raises(outgate.GateError):
        outgate.min_pulse(time, out, VDD, 0.0, 0.0, 1)


# ----------------------------------------------------------------------------
# Period and power
# ----------------------------------------------------------------------------

def test_period_of_known_clock():
    time, clock = trace(clock_edges(100e-12, 20), 21 * PERIOD)
    assert outgate.period(time, clock, VDD, 0.0, 21 * PERIOD) == pytest.approx(PERIOD, rel=1e-3)


def test_period_with_too_few_edges_fails():
    time, clock = trace(clock_edges(100e-12, 3), 4 * PERIOD)
    with pytest.raises(outgate.GateError):
        outgate.period(time, clock, VDD, 0.0, 4 * PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_power_of_known_current(sign):
    time = np.linspace(0, 2e-9, 2001)
    current = sign * (100e-6 + 50e-6 * np.sin(2 * np.pi * 5e9 * time))
    assert outgate.power(time, current, VDD, 0.0, 2e-9) == pytest.approx(70e-6, rel=1e-3)


def test_power_over_empty_window_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(outgate.GateError):
        outgate.power(time, np.ones_like(time), VDD, 1e-9, 1e-9)


# ----------------------------------------------------------------------------
# Ring setting
# ----------------------------------------------------------------------------

def test_settled_frequency_skips_slow_first_cycles():
    edges = [100e-12, 500e-12, 800e-12] + [800e-12 + index * PERIOD / 2 for index in range(1, 14)]
    time, clock = trace(edges, 2e-9)
    assert outgate.settled(time, clock, VDD) == pytest.approx(1 / PERIOD, rel=1e-3)


def test_settled_frequency_needs_five_edges():
    time, clock = trace([100e-12, 300e-12, 500e-12, 700e-12, 900e-12, 1100e-12, 1300e-12], 1.2e-9)
    with pytest.raises(outgate.GateError):
        outgate.settled(time, clock, VDD)


@pytest.mark.parametrize("slope", [1, -1])
def test_control_interpolates_either_slope(slope):
    voltages = [0.2, 0.35, 0.5]
    frequency = [5e9 - slope * 0.5e9, 5e9, 5e9 + slope * 0.5e9]
    assert outgate.control(voltages, frequency, 5.25e9) == pytest.approx(0.35 + slope * 0.075, abs=1e-6)


def test_control_holds_inside_the_window():
    assert outgate.control([0.2, 0.35, 0.5], [4.0e9, 4.2e9, 4.4e9], 5e9) == pytest.approx(0.5)


@pytest.mark.parametrize("frequency", [[4.0e9, 4.6e9, 4.3e9], [4.0e9, np.nan, 4.4e9], [4.0e9, 4.4e9]])
def test_control_rejects_bad_tuning(frequency):
    with pytest.raises(outgate.GateError):
        outgate.control([0.2, 0.35, 0.5], frequency, 4.2e9)


# ----------------------------------------------------------------------------
# Standby schedule
# ----------------------------------------------------------------------------

def test_schedule_follows_the_standby_order():
    from maplock.benches.outgate import PHASES, schedule
    ring_en, gate_en, steady, stop = schedule(PERIOD)
    start, stopped, wake = ring_en
    assert len(gate_en) == PHASES
    for closing, opening in gate_en:
        assert steady[1] <= closing < stopped - PERIOD
        assert wake + 8 * PERIOD < opening < wake + 9 * PERIOD < stop - 3 * PERIOD
    phases = sorted([((closing - start) / PERIOD) % 1 for closing, _ in gate_en] +
                    [((opening - wake) / PERIOD) % 1 for _, opening in gate_en])
    assert np.min(np.diff(phases)) == pytest.approx(1 / (2 * PHASES))
