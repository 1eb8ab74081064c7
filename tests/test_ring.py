# ----------------------------------------------------------------------------
# test_ring.py   band bank arithmetic on made-up tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import ring

VDD = 0.7


def bank(step=1.08, swing=0.08, fastest=9e9, floor=0.9):
    """Bands falling by step, each tuning +-swing around Vpre across the window."""
    pre = fastest / step ** np.arange(ring.BANDS)
    return {"zero": floor * pre, "low": (1 - swing) * pre, "pre": pre, "high": (1 + swing) * pre}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_overlap_of_uniform_bank():
    table = bank()
    expected = (1.08 / 0.92 / 1.08 - 1) * 100
    assert ring.overlap_pct(table["low"], table["high"]) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(8.70, abs=0.01)


def test_overlap_gap_is_negative():
    table = bank(step=1.2, swing=0.05)
    expected = (1.05 / 0.95 / 1.2 - 1) * 100
    assert ring.overlap_pct(table["low"], table["high"]) == pytest.approx(expected, rel=1e-9)
    assert expected < 0


def test_step_and_floor_of_uniform_bank():
    table = bank()
    assert ring.step_pct(table["pre"]) == pytest.approx(8.0, rel=1e-9)
    assert ring.floor_pct(table["zero"], table["pre"]) == pytest.approx(90.0, rel=1e-9)


def test_kvco_ratio():
    table = bank(swing=0.075)
    assert ring.kvco_ratio(table["low"], table["pre"], table["high"], VDD) == pytest.approx(0.5, rel=1e-9)


def test_window_ratios_of_uniform_bank():
    table = bank(swing=0.08)
    low, high = ring.window_ratios(table["low"], table["pre"], table["high"])
    assert low == pytest.approx(0.92, rel=1e-9)
    assert high == pytest.approx(1.08, rel=1e-9)


def test_figures_carry_the_window_ratios():
    figures = ring.figures(bank(swing=0.05), VDD)
    assert figures["window_low_ratio"] == pytest.approx(0.95, rel=1e-9)
    assert figures["window_high_ratio"] == pytest.approx(1.05, rel=1e-9)


def test_lock_voltage_of_linear_band():
    table = bank(step=1.08, fastest=5e9 * 1.08 ** 7)
    band = ring.nearest_band(table["pre"])
    assert band == 7
    assert ring.lock_voltage(table, band, VDD) == pytest.approx(0.35, abs=1e-9)
    table["pre"] = table["pre"] * 0.98
    table["low"] = table["low"] * 0.98
    table["high"] = table["high"] * 0.98
    volts = ring.lock_voltage(table, band, VDD)
    assert volts > 0.35


def test_figures_pick_the_right_ends():
    figures = ring.figures(bank(), VDD)
    assert figures["f_low_ghz"] == pytest.approx(0.92 * 9 / 1.08 ** 15, rel=1e-9)
    assert figures["f_high_ghz"] == pytest.approx(1.08 * 9, rel=1e-9)


def test_figures_hold_a_lock_point_for_every_ratio():
    figures = ring.figures(bank(fastest=6e9 * 1.08 ** 2), VDD)
    assert [figures[f"band_{ratio}"] for ratio in ring.RATIOS] == [7, 4, 2]
    assert figures["vguess_24"] == pytest.approx(0.35, abs=1e-9)
    assert figures["vguess_20"] < 0.35
    assert figures["vguess_16"] < 0.35


# ----------------------------------------------------------------------------
# Worst case in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [2, 12])
def test_worst_step_is_found_anywhere(where):
    table = bank()
    table["pre"][where + 1:] /= 1.03
    assert ring.step_pct(table["pre"]) == pytest.approx((1.08 * 1.03 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("where", [1, 13])
def test_least_overlap_is_found_anywhere(where):
    table = bank()
    table["low"][where] *= 1.05
    expected = (1.08 / (0.92 * 1.05) / 1.08 - 1) * 100
    assert ring.overlap_pct(table["low"], table["high"]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("where", [0, 15])
def test_least_floor_is_found_anywhere(where):
    table = bank()
    table["zero"][where] = 0.31 * table["pre"][where]
    assert ring.floor_pct(table["zero"], table["pre"]) == pytest.approx(31.0, rel=1e-9)


@pytest.mark.parametrize("where", [0, 15])
def test_flattest_window_is_found_anywhere(where):
    table = bank(swing=0.08)
    table["low"][where] = 0.96 * table["pre"][where]
    table["high"][where] = 1.03 * table["pre"][where]
    low, high = ring.window_ratios(table["low"], table["pre"], table["high"])
    assert low == pytest.approx(0.96, rel=1e-9)
    assert high == pytest.approx(1.03, rel=1e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_bands_out_of_order_are_counted():
    table = bank()
    assert ring.order_errors(table["pre"][::-1]) == len(table["pre"]) - 1
    assert ring.order_errors(table["pre"]) == 0


def test_swapped_bands_lose_their_overlap():
    table = bank()
    order = [0, 2, 1, 3] + list(range(4, len(table["pre"])))
    swapped = {key: np.asarray(table[key])[order] for key in ("low", "high", "pre")}
    assert ring.order_errors(swapped["pre"]) == 1
    # A pair that skips a band overlaps by the window less two steps.
    expected = (1.08 / 0.92 / 1.08 ** 2 - 1) * 100
    assert ring.overlap_pct(swapped["low"], swapped["high"]) == pytest.approx(expected, rel=1e-9)


def test_swapped_window_ends_show_in_the_ratios():
    table = bank(swing=0.08)
    low, high = ring.window_ratios(table["high"], table["pre"], table["low"])
    assert low == pytest.approx(1.08, rel=1e-9)
    assert high == pytest.approx(0.92, rel=1e-9)


def test_window_ratios_of_a_short_level_fail():
    table = bank()
    with pytest.raises(ValueError):
        ring.window_ratios(table["low"][:-1], table["pre"], table["high"])


def test_missing_band_fails():
    table = bank()
    table["zero"] = table["zero"][:-1]
    with pytest.raises(ring.RingError):
        ring.figures(table, VDD)


def test_garbled_band_fails():
    table = bank()
    table["low"][4] = np.nan
    with pytest.raises(ring.RingError):
        ring.figures(table, VDD)


def test_unreachable_target_fails():
    table = bank(fastest=3e9)
    with pytest.raises(ring.RingError):
        ring.lock_voltage(table, 0, VDD)


def test_levels_measure_known_frequencies():
    rates = [8e9, 7e9, 6e9, 5e9]
    dwells = [0.6e-9] * 4
    starts = 0.1e-9 + 0.6e-9 * np.arange(4)
    time = np.linspace(0, 2.6e-9, 260001)
    rate = np.select([(time >= start) & (time < start + dwell) for start, dwell in zip(starts, dwells)],
                     rates, 9e9)
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    value = VDD / 2 + 0.3 * np.sin(2 * np.pi * phase)
    frequencies = ring.level_frequencies(time, value, starts, dwells, VDD, 0.08e-9)
    assert frequencies == pytest.approx(rates, rel=1e-3)


def test_level_with_too_few_edges_fails():
    time = np.linspace(0, 1e-9, 1001)
    value = VDD / 2 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(Exception):
        ring.level_frequencies(time, value, [0.0], [1e-9], VDD, 0.1e-9)


def test_dwells_hold_the_cycles_at_the_guess():
    dwells = ring.dwells(VDD, lambda band, vctrl: 5e9 / 2 ** band, 1, 0.1e-9, 3)
    assert dwells == pytest.approx([0.1e-9 + 1.2e-9] * 4, rel=1e-12)


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.full_like(time, -5e-3)
    assert ring.mean_power(time, current, VDD, 0.2e-9, 0.8e-9) == pytest.approx(3.5e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def test_lock_point_of_a_known_parabola():
    volts = np.array([0.325, 0.35, 0.375])
    curve = lambda v: 5e9 * (1 + 0.5 * (v - 0.34) + 0.4 * (v - 0.34) ** 2)
    vlock, gain = ring.lock_point(volts, curve(volts), 5e9)
    assert vlock == pytest.approx(0.34, abs=1e-9)
    assert gain == pytest.approx(0.5, rel=1e-9)


def test_lock_point_target_outside_its_levels_fails():
    volts = np.array([0.325, 0.35, 0.375])
    frequencies = 5e9 * (1 + 0.5 * (volts - 0.35))
    with pytest.raises(ring.RingError):
        ring.lock_point(volts, frequencies, 5.2e9)


def test_lock_point_with_falling_frequency_fails():
    volts = np.array([0.325, 0.35, 0.375])
    frequencies = 5e9 * (1 - 0.5 * (volts - 0.35))
    with pytest.raises(ring.RingError):
        ring.lock_point(volts, frequencies, 5e9)


def test_lock_point_with_a_missing_level_fails():
    with pytest.raises(ring.RingError):
        ring.lock_point([0.325, 0.35], [4.9e9, 5e9], 5e9)
    with pytest.raises(ring.RingError):
        ring.lock_point([0.325, 0.35, 0.375], [4.9e9, np.nan, 5.1e9], 5e9)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_bench_parameters_exist_in_the_decks():
    from maplock import spice
    from maplock.benches import ring as bench
    corner = {"name": "tt", "vdd": VDD}
    dwells = ring.dwells(VDD, bench.guess(corner), 3, bench.SETTLE, bench.CYCLES)
    values = {"band": 3, "start": bench.START, "step": bench.step(5e9)}
    values.update({f"dwell{index + 1}": dwell for index, dwell in enumerate(dwells)})
    assert ".param band   = 3" in spice.bench_deck("ring_band", values, include="")
    values, _ = bench.check_values(9, [0.325, 0.35, 0.375], 5e9, bench.CHECK_CYCLES)
    assert ".param level2 = 0.35" in spice.bench_deck("ring_check", values, include="")
    with pytest.raises(spice.SimulationError):
        spice.bench_deck("ring_check", {"level4": 0.1}, include="")


def test_step_is_rounded_and_bounded():
    from maplock.benches import ring as bench
    assert bench.step(1e9) == bench.MAX_STEP
    assert bench.step(9e9) == pytest.approx(float(f"{1 / 4.5e11:.3e}"), rel=0)


# ----------------------------------------------------------------------------
# Repeated runs
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, failures):
    from maplock import spice
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = []

    def run(deck, where, name):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise spice.SimulationError(failures[len(decks) - 1])
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_stopped_run_is_repeated_at_half_its_step(monkeypatch, tmp_path):
    from maplock.benches import ring as bench
    decks = fake_runs(monkeypatch, ["ngspice failed: ['doAnalyses: TRAN:  Timestep too small']"])
    bench.run_deck("ring_band", {"band": 9, "step": 3e-12}, tmp_path / "band09")
    assert len(decks) == 2
    assert ".param step   = 3e-12" in decks[0]
    assert ".param step   = 1.5e-12" in decks[1]


def test_other_failures_and_a_second_stop_are_raised(monkeypatch, tmp_path):
    from maplock import spice
    from maplock.benches import ring as bench
    fake_runs(monkeypatch, ["ngspice failed: ['Unable to open ring.sp']"])
    with pytest.raises(spice.SimulationError):
        bench.run_deck("ring_band", {"band": 9, "step": 3e-12}, tmp_path / "band09")
    fake_runs(monkeypatch, ["Timestep too small"] * 2)
    with pytest.raises(spice.SimulationError):
        bench.run_deck("ring_band", {"band": 9, "step": 3e-12}, tmp_path / "band09")


def test_level_of_one_period_is_measured_when_asked():
    time = np.linspace(0, 1e-9, 100001)
    value = VDD / 2 + 0.3 * np.sin(2 * np.pi * 2.2e9 * time)
    assert ring.level_frequencies(time, value, [0.0], [1e-9], VDD, 0.1e-9, edges=1) == pytest.approx([2.2e9], rel=1e-4)
    with pytest.raises(Exception):
        ring.level_frequencies(time, value, [0.0], [1e-9], VDD, 0.1e-9, edges=2)
