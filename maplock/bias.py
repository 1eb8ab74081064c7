# ----------------------------------------------------------------------------
# bias.py   settling, trim DAC and power measurements
# ----------------------------------------------------------------------------

import numpy as np

from maplock import wave


class BiasError(ValueError):
    pass


def _checked(time, value):
    return wave.checked(time, value, BiasError)


def _window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BiasError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return value[inside]


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def first_crossing(time, value, level, edge="rise", after=0.0):
    """First time after `after` where value crosses level, interpolated."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise BiasError(f"edge {edge!r} is rise or fall")
    times = wave.crossings(time, value, level, edge)
    times = times[times >= after]
    if times.size == 0:
        raise BiasError(f"no {edge} through {level:g} after {after:g} s")
    return times[0]


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def final_value(time, value, start, stop, tolerance=0.02):
    """Mean over [start, stop]. The window must itself be flat to a quarter of the tolerance."""
    time, value = _checked(time, value)
    tail = _window(time, value, start, stop)
    final = tail.mean()
    if abs(final) <= 0:
        raise BiasError("the final value is zero")
    if tail.max() - tail.min() > 0.25 * tolerance * abs(final):
        raise BiasError(f"the value still moves between {start:g} s and {stop:g} s")
    return final


def settle_time(time, value, start, stop, final, tolerance=0.02):
    """Time from start until value enters final +/- tolerance for good, before stop."""
    time, value = _checked(time, value)
    if not np.isfinite(final) or final == 0:
        raise BiasError("no final value to settle to")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BiasError(f"fewer than two samples between {start:g} s and {stop:g} s")
    span = time[inside]
    outside = np.abs(value[inside] - final) > tolerance * abs(final)
    if outside[-1]:
        raise BiasError(f"the value is outside {100 * tolerance:g}% of its final value at {stop:g} s")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return span[last + 1] - start


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

def slot_values(time, value, starts, length, tolerance=0.02):
    """Settled value near the end of each slot, clear of the edge that starts the next one."""
    return np.array([final_value(time, value, start + 0.6 * length, start + 0.95 * length, tolerance)
                     for start in starts])


def dac_figures(currents):
    """Ratio of the last code over the first, largest step in % of the smaller neighbour, monotonicity."""
    currents = np.asarray(currents, float)
    if currents.ndim != 1 or currents.size < 2:
        raise BiasError("the DAC needs two codes or more")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BiasError("every DAC current must be a positive number")
    steps = np.diff(currents)
    smaller = np.minimum(currents[:-1], currents[1:])
    return {"ratio": currents[-1] / currents[0],
            "step_pct": 100 * np.max(np.abs(steps) / smaller),
            "monotonic": 1 if np.all(steps > 0) else 0}


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def mean_power(time, voltage, current, start, stop):
    """Time-averaged product of supply voltage and the current drawn."""
    time, voltage = _checked(time, voltage)
    time, current = _checked(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BiasError(f"fewer than two samples between {start:g} s and {stop:g} s")
    span = time[inside]
    power = voltage[inside] * current[inside]
    return np.trapezoid(power, span) / (span[-1] - span[0])
