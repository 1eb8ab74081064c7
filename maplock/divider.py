# ----------------------------------------------------------------------------
# divider.py   ratio checks and speed search for the dividers
# ----------------------------------------------------------------------------

import math

import numpy as np

from maplock import wave

RATIOS = (16, 18, 20, 22, 24)
PERIODS = 3


class DividerError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def rising(time, value, level):
    return wave.crossings(time, value, level, "rise")


def period_counts(time, clock, div, level):
    """Input rising edges inside each div period, one entry for every pair of div rising edges."""
    clock_edges = rising(time, clock, level)
    div_edges = rising(time, div, level)
    if clock_edges.size < 2:
        raise DividerError("the input clock has no edges")
    return [int(np.count_nonzero((clock_edges >= first) & (clock_edges < second)))
            for first, second in zip(div_edges[:-1], div_edges[1:])]


def counts_right(time, clock, div, level, ratio, periods=PERIODS):
    """True when div shows at least `periods` whole periods and each is exactly `ratio` input periods."""
    counts = period_counts(time, clock, div, level)
    return len(counts) >= periods and all(count == ratio for count in counts)


def first_count(time, clock, div, level, release):
    """Counter clock rising edges from the release of rst to the first rising edge of div."""
    clock_edges = rising(time, clock, level)
    div_edges = rising(time, div, level)
    div_edges = div_edges[div_edges > release]
    if clock_edges.size < 2:
        raise DividerError("the counter clock has no edges")
    if div_edges.size == 0:
        return 0
    return int(np.count_nonzero((clock_edges > release) & (clock_edges < div_edges[0])))


# ----------------------------------------------------------------------------
# Speed search
# ----------------------------------------------------------------------------

def highest_passing(passes, start, factor=1.5, limit=80e9, halvings=3):
    """Steps up by factor until a frequency fails, then bisects that step in log space.

    Returns the highest frequency that passed. A failure at start, or no failure up to
    limit, leaves the figure unmeasured and raises.
    """
    if not passes(start):
        raise DividerError(f"the dividers already fail at the sweep's start, {start / 1e9:.3g} GHz")
    low = start
    high = start * factor
    while passes(high):
        low = high
        high *= factor
        if high > limit:
            raise DividerError(f"no failure up to {limit / 1e9:.3g} GHz")
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def headroom_pct(fmax, ftop):
    if not (fmax > 0 and ftop > 0):
        raise DividerError(f"frequencies must be positive, not {fmax} and {ftop}")
    return 100 * (fmax / ftop - 1)
