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
    return {"zero": floor * pre, "low": (1 - swing) * pre, "pre": pre, "high": (1 + swing) * pre,
            "top": 1.2 * fastest}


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
    assert figures["f_top_ghz"] == pytest.approx(10.8, rel=1e-9)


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


def test_segments_measure_known_frequencies():
    segments = [(band, level, 0.0, 2e-9 * index, 2e-9 * (index + 1))
                for index, (band, level) in enumerate((b, l) for b in range(ring.BANDS) for l in ring.LEVELS)]
    segments.insert(0, (0, "top", VDD, -2e-9, 0.0))
    time = np.linspace(-2e-9, segments[-1][4], 800001)
    phase = np.zeros_like(time)
    for band, level, _, start, stop in segments:
        frequency = 8e9 / 1.08 ** band * (1.0 if level != "zero" else 0.9)
        inside = (time >= start) & (time < stop)
        phase[inside] = frequency * (time[inside] - start)
    value = VDD / 2 + 0.3 * np.sin(2 * np.pi * phase)
    table = ring.segment_frequencies(time, value, segments, VDD, 0.1e-9)
    assert table["pre"][5] == pytest.approx(8e9 / 1.08 ** 5, rel=1e-3)
    assert table["zero"][15] == pytest.approx(0.9 * 8e9 / 1.08 ** 15, rel=1e-3)
    assert table["top"] == pytest.approx(8e9, rel=1e-3)


def test_segment_with_too_few_edges_fails():
    time = np.linspace(0, 1e-9, 1001)
    value = VDD / 2 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(Exception):
        ring.segment_frequencies(time, value, [(0, "pre", 0.35, 0.0, 1e-9)], VDD, 0.1e-9)
