# ----------------------------------------------------------------------------
# wave.py   edges, periods and pulses of sampled waveforms
# ----------------------------------------------------------------------------

import numpy as np


class WaveError(ValueError):
    pass


def checked(time, value, error=WaveError, strict=False):
    """Both arrays as floats, or error when they are unequal, too short, not
    finite, or when time runs backwards (or stands still, if strict)."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise error("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise error("the waveform holds a value that is not a number")
    steps = np.diff(time)
    if np.any(steps <= 0 if strict else steps < 0):
        raise error("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)):
        raise WaveError("the waveform holds a value that is not a number")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise WaveError(f"edge {edge!r} is rise, fall or both")
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, edges=4):
    """Mean frequency from the rising edges after start; too few edges raise."""
    times = crossings(time, value, level, "rise")
    times = times[times >= start]
    if times.size < edges + 1:
        raise WaveError(f"only {times.size} rising edges after {start:g} s")
    return (times.size - 1) / (times[-1] - times[0])


def pulses(time, value, level):
    """Widths of every complete high and low pulse, as (start, width, high)."""
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    edges = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    return [(first, second - first, high) for (first, high), (second, _) in zip(edges, edges[1:])]


def switch_point(values, flags, error=WaveError, what="the flag"):
    """The value halfway between the last sample with the flag low and the
    first with it high. The sweep must change the flag exactly once, from
    low to high."""
    values = np.asarray(values, float)
    flags = np.asarray(flags, bool)
    if values.size < 2 or values.shape != flags.shape:
        raise error("a sweep needs two samples or more, each with a flag")
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size != 1 or flags[0] or not flags[-1]:
        raise error(f"{what} changes {changes.size} times in the sweep, not once from low to high")
    index = changes[0]
    return (values[index] + values[index + 1]) / 2
