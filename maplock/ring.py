# ----------------------------------------------------------------------------
# ring.py   band bank figures from stepped ring runs
# ----------------------------------------------------------------------------

import numpy as np

from maplock import wave

BANDS = 16
WINDOW = 0.20
TARGET = 5e9
LEVELS = ("zero", "low", "pre", "high")


class RingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Control levels and schedule
# ----------------------------------------------------------------------------

def levels(vdd):
    """vctrl of each measured level, in the order of LEVELS."""
    return {"zero": 0.0, "low": WINDOW, "pre": vdd / 2, "high": vdd - WINDOW}


def schedule(vdd, guess, settle, cycles, band_settle):
    """Segments (band, level, vctrl, start, stop), band 0 first and each band from its top level down.

    The bank only ever adds cells as the band rises, because a cell switched
    off settles through its bias resistor for many nanoseconds. Each band
    opens with an unmeasured wait while its switches turn on. guess(band,
    vctrl) is a low estimate of the frequency that sets each segment's length.
    """
    volts = levels(vdd)
    order = ["top", "high", "pre", "low", "zero"]
    volts["top"] = vdd
    segments = []
    time = 0.0
    for band in range(BANDS):
        segments.append((band, "wait", vdd - WINDOW, time, time + band_settle))
        time += band_settle
        for level in order:
            if level == "top" and band > 0:
                continue
            length = settle + cycles / guess(band, volts[level])
            segments.append((band, level, volts[level], time, time + length))
            time += length
    return segments


# ----------------------------------------------------------------------------
# Frequencies and power of each segment
# ----------------------------------------------------------------------------

def segment_frequencies(time, value, segments, vdd, settle):
    """Frequency of every segment from rising edges after its settling time."""
    table = {level: np.full(BANDS, np.nan) for level in LEVELS}
    table["top"] = np.nan
    for band, level, _, start, stop in segments:
        if level == "wait":
            continue
        inside = (time >= start + settle) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise RingError(f"band {band} {level}: too few samples in its segment")
        frequency = wave.frequency(time[inside], value[inside], vdd / 2, start=start, edges=2)
        if level == "top":
            table["top"] = frequency
        else:
            table[level][band] = frequency
    check(table)
    return table


def segment_power(time, current, vdd, start, stop):
    """Mean supply power over one segment; current flows out of the source's plus terminal."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise RingError("too few samples for the power")
    span = time[inside][-1] - time[inside][0]
    return -np.trapezoid(current[inside], time[inside]) / span * vdd


def check(table):
    for level in LEVELS:
        values = np.asarray(table[level], float)
        if values.shape != (BANDS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RingError(f"level {level} does not hold {BANDS} positive frequencies")
    if not np.isfinite(table.get("top", np.nan)):
        raise RingError("the top frequency is missing")


# ----------------------------------------------------------------------------
# Figures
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


def kvco_ratio(low, pre, high, vdd):
    """Mean Kvco/f at Vpre in 1/V. The secant over the symmetric window is the slope at its middle for a quadratic curve."""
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
    check(table)
    band = nearest_band(table["pre"])
    return {"f_low_ghz": np.min(table["low"]) / 1e9,
            "f_high_ghz": np.max(table["high"]) / 1e9,
            "overlap_pct": overlap_pct(table["low"], table["high"]),
            "step_pct": step_pct(table["pre"]),
            "order_errors": order_errors(table["pre"]),
            "floor_pct": floor_pct(table["zero"], table["pre"]),
            "kvco_ratio": kvco_ratio(table["low"], table["pre"], table["high"], vdd),
            "f_top_ghz": table["top"] / 1e9,
            "vlock_20": lock_voltage(table, band, vdd),
            "band_20": band}
