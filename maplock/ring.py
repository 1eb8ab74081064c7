# ----------------------------------------------------------------------------
# ring.py   band bank figures from ring runs
# ----------------------------------------------------------------------------

import numpy as np

from maplock import wave

BANDS = 16
WINDOW = 0.20
REFERENCE = 250e6
RATIOS = (16, 20, 24)
TARGET = 20 * REFERENCE
LEVELS = ("high", "pre", "low", "zero")
SPAN = 0.05


class RingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Control levels and dwells
# ----------------------------------------------------------------------------

def levels(vdd):
    """vctrl of each survey level, in the order of LEVELS and of the deck."""
    return {"high": vdd - WINDOW, "pre": vdd / 2, "low": WINDOW, "zero": 0.0}


def dwells(vdd, guess, band, settle, cycles):
    """Dwell of each survey level of one band, settling time and cycles at a
    low estimate guess(band, vctrl) of its frequency."""
    return [settle + cycles / guess(band, volts) for volts in levels(vdd).values()]


def level_frequencies(time, value, starts, dwells, vdd, settle, edges=2):
    """Frequency of each level from rising edges after its settling time, at
    least edges whole periods of it."""
    frequencies = []
    for index, (start, dwell) in enumerate(zip(starts, dwells)):
        inside = (time >= start + settle) & (time <= start + dwell)
        if np.count_nonzero(inside) < 10:
            raise RingError(f"level {index + 1}: too few samples in its dwell")
        frequencies.append(wave.frequency(time[inside], value[inside], vdd / 2, start=start + settle, edges=edges))
    return frequencies


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over one span; current flows out of the source's plus terminal."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise RingError("too few samples for the power")
    span = time[inside][-1] - time[inside][0]
    return -np.trapezoid(current[inside], time[inside]) / span * vdd


def check(table):
    for level in LEVELS:
        values = np.asarray(table.get(level, []), float)
        if values.shape != (BANDS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RingError(f"level {level} does not hold {BANDS} positive frequencies")


# ----------------------------------------------------------------------------
# Survey figures
# ----------------------------------------------------------------------------

def overlap_pct(low, high):
    """Least overlap of bands k and k+1: f(k+1) at window high over f(k) at window low, less one."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    return float(np.min(high[1:] / low[:-1] - 1) * 100)


def step_pct(pre):
    """Largest ratio of adjacent bands at Vpre, less one. Band 0 is the fastest."""
    pre = np.asarray(pre, float)
    return float(np.max(pre[:-1] / pre[1:] - 1) * 100)


def order_errors(pre):
    """Adjacent bands whose frequency does not fall with the band code. A
    bank out of order is printed as a figure, not raised, so that the other
    figures still show what it does."""
    pre = np.asarray(pre, float)
    return int(np.count_nonzero(pre[:-1] <= pre[1:]))


def floor_pct(zero, pre):
    """Least frequency at vctrl = 0 as a share of the frequency at Vpre."""
    return float(np.min(np.asarray(zero, float) / np.asarray(pre, float)) * 100)


def window_ratios(low, pre, high):
    """Largest f(window low)/f(Vpre) and smallest f(window high)/f(Vpre) over the bands."""
    low, pre, high = (np.asarray(x, float) for x in (low, pre, high))
    return float(np.max(low / pre)), float(np.min(high / pre))


def kvco_ratio(low, pre, high, vdd):
    """Mean Kvco/f at Vpre in 1/V, from the secant over the window."""
    low, pre, high = (np.asarray(x, float) for x in (low, pre, high))
    return float(np.mean((high - low) / (vdd - 2 * WINDOW) / pre))


def nearest_band(pre, target=TARGET):
    """Band nearest the target at Vpre, on a log scale as the band search keeps it."""
    return int(np.argmin(np.abs(np.log(np.asarray(pre, float) / target))))


def lock_voltage(table, band, vdd, target=TARGET):
    """vctrl for the target in one band, from the parabola through the window ends and Vpre."""
    volts = levels(vdd)
    x = np.array([volts["low"], volts["pre"], volts["high"]])
    y = np.array([table["low"][band], table["pre"][band], table["high"][band]])
    a, b, c = np.polyfit(x, y, 2)
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= 0) & (roots <= vdd)]
    if roots.size == 0:
        raise RingError(f"band {band} does not reach {target / 1e9:g} GHz between 0 and vdd")
    return float(roots[np.argmin(np.abs(roots - volts["pre"]))])


def figures(table, vdd):
    """Survey figures, and the band and expected lock voltage of every ratio."""
    check(table)
    results = {"f_low_ghz": np.min(table["low"]) / 1e9,
               "f_high_ghz": np.max(table["high"]) / 1e9,
               "overlap_pct": overlap_pct(table["low"], table["high"]),
               "step_pct": step_pct(table["pre"]),
               "order_errors": order_errors(table["pre"]),
               "floor_pct": floor_pct(table["zero"], table["pre"]),
               "kvco_ratio": kvco_ratio(table["low"], table["pre"], table["high"], vdd)}
    results["window_low_ratio"], results["window_high_ratio"] = window_ratios(table["low"], table["pre"],
                                                                              table["high"])
    for ratio in RATIOS:
        band = nearest_band(table["pre"], ratio * REFERENCE)
        results[f"band_{ratio}"] = band
        results[f"vguess_{ratio}"] = lock_voltage(table, band, vdd, ratio * REFERENCE)
    return results


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def lock_point(volts, frequencies, target):
    """Lock voltage and Kvco/f there (1/V) from three levels about it.

    The lock voltage is where the parabola through the three points meets
    the target, and the gain is that parabola's slope there over the target.
    A target is taken at most half the levels' span outside them, because
    the levels are placed about the expected lock voltage.
    """
    volts, frequencies = np.asarray(volts, float), np.asarray(frequencies, float)
    if volts.shape != (3,) or frequencies.shape != (3,) or not np.all(np.isfinite(frequencies)):
        raise RingError("the lock point needs three finite frequencies")
    if np.any(np.diff(volts) <= 0):
        raise RingError("the lock point's levels must rise")
    if np.any(np.diff(frequencies) <= 0):
        raise RingError("the ring's frequency does not rise with vctrl about the lock point")
    a, b, c = np.polyfit(volts, frequencies, 2)
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    span = volts[-1] - volts[0]
    roots = roots[(roots >= volts[0] - span / 2) & (roots <= volts[-1] + span / 2)]
    if roots.size == 0:
        raise RingError(f"{target / 1e9:g} GHz lies more than half a span outside the lock point's levels")
    vlock = float(roots[np.argmin(np.abs(roots - volts[1]))])
    return vlock, float((2 * a * vlock + b) / target)
