# ----------------------------------------------------------------------------
# outgate.py   measurements of the output gate bench
# ----------------------------------------------------------------------------

import numpy as np

from maplock import wave


class GateError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------------

def window(time, value, start):
    """Samples from start on, after checking that both arrays are usable."""
    time, value = wave.checked(time, value, GateError, strict=True)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise GateError(f"no samples after {start:g} s")
    return time[keep], value[keep]


def full_swing(value, vdd, share=0.1):
    if value.max() < (1 - share) * vdd or value.min() > share * vdd:
        raise GateError(f"the output swings from {value.min():.3f} V to {value.max():.3f} V, not rail to rail")


# ----------------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------------

def period(time, clock, vdd, start, stop, edges=8):
    """Mean period of the running clock between start and stop."""
    time, clock = window(time, clock, start)
    keep = time <= stop
    rising = wave.crossings(time[keep], clock[keep], vdd / 2, "rise")
    if rising.size < edges + 1:
        raise GateError(f"only {rising.size} rising edges between {start:g} s and {stop:g} s")
    return (rising[-1] - rising[0]) / (rising.size - 1)


# ----------------------------------------------------------------------------
# Ring setting
# ----------------------------------------------------------------------------

def settled(time, clock, vdd):
    """Frequency over the second half of the survey's rising edges, because
    the first cycles are slow while the ring's bias mirror starts."""
    rising = wave.crossings(time, clock, vdd / 2, "rise")
    if rising.size < 5:
        raise GateError(f"the ring made {rising.size} rising edges in the survey")
    return wave.frequency(time, clock, vdd / 2, start=rising[rising.size // 2], edges=2)


def control(voltages, frequency, target):
    """vctrl that gives target by interpolation, held inside the swept range."""
    voltages = np.asarray(voltages, float)
    frequency = np.asarray(frequency, float)
    if voltages.shape != frequency.shape or voltages.size < 2 or not np.all(np.isfinite(frequency)):
        raise GateError("vctrl and frequency must be equal arrays of finite values")
    step = np.diff(frequency)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise GateError("the ring frequency is not monotonic in vctrl")
    order = np.argsort(frequency)
    return float(np.interp(target, frequency[order], voltages[order]))


# ----------------------------------------------------------------------------
# Shortest pulse
# ----------------------------------------------------------------------------

def runts(time, value, vdd):
    """Widths of excursions that cross a quarter or three quarters of vdd but not half."""
    found = []
    for share, high in ((0.25, True), (0.75, False)):
        for first, width, level in wave.pulses(time, value, share * vdd):
            if level != high:
                continue
            inside = value[(time >= first) & (time <= first + width)]
            if (high and inside.max() < vdd / 2) or (not high and inside.min() > vdd / 2):
                found.append(width)
    return found


def min_pulse(time, out, vdd, clock_period, start, gaps):
    """Shortest complete pulse on out after start, as a share of clock_period.

    A low longer than 1.5 periods is a gated-off gap, not a pulse, and exactly
    gaps of them must be seen. Pulses are taken at half supply, and a runt
    that never reaches half supply counts with its width at the quarter level
    it does cross.
    """
    if not clock_period > 0:
        raise GateError(f"the clock period {clock_period!r} is not positive")
    time, out = window(time, out, start)
    full_swing(out, vdd)

    found = wave.pulses(time, out, vdd / 2)
    gated = [width for _, width, high in found if not high and width > 1.5 * clock_period]
    if len(gated) != gaps:
        raise GateError(f"{len(gated)} gated-off gaps on out, not {gaps}")
    widths = [width for _, width, high in found if high or width <= 1.5 * clock_period]
    widths += runts(time, out, vdd)
    if not widths:
        raise GateError("no complete pulse on out")
    return 100 * min(widths) / clock_period


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts between start and stop."""
    time, current = window(time, current, start)
    keep = time <= stop
    if np.count_nonzero(keep) < 2 or not stop > start:
        raise GateError(f"no supply samples between {start:g} s and {stop:g} s")
    time, current = time[keep], current[keep]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    return abs(charge) * vdd / (time[-1] - time[0])
