# ----------------------------------------------------------------------------
# detector_flags.py   freeze_req and wide from a detector run
# ----------------------------------------------------------------------------

import numpy as np

from maplock import wave

VECTORS = ["ref", "div", "up", "dn", "freeze_req", "wide"]


class FlagError(ValueError):
    pass


def edges(table, vdd):
    """Rising and falling reference edges and rising divider edges."""
    try:
        time, ref = wave.checked(table["time"], table["ref"], FlagError)
        _, div = wave.checked(table["time"], table["div"], FlagError)
        for name in ("freeze_req", "wide"):
            wave.checked(table["time"], table[name], FlagError)
    except KeyError as missing:
        raise FlagError(f"the table has no column {missing}") from None
    rising = wave.crossings(time, ref, vdd / 2, "rise")
    falling = wave.crossings(time, ref, vdd / 2, "fall")
    divided = wave.crossings(time, div, vdd / 2, "rise")
    if rising.size < 2 or divided.size < 2:
        raise FlagError(f"{rising.size} reference and {divided.size} divider edges are too few")
    return rising, falling, divided


def phase_errors(rising, divided, tref):
    """Divider edge less the reference edge of its own cycle, for each
    reference edge with a divider edge within half a period."""
    errors = []
    for edge in rising:
        near = divided[np.abs(divided - edge) < tref / 2]
        if near.size != 1:
            raise FlagError(f"{near.size} divider edges within half a period of the reference at {edge:.4g} s")
        errors.append(near[0] - edge)
    return np.array(errors)


def sampled(table, moments, name, vdd):
    """The flag's level just before each moment, as the logic samples it."""
    return np.interp(np.asarray(moments) - 1e-12, table["time"], table[name]) > vdd / 2


def raised(table, start, stop, name, vdd):
    """True where the flag is high anywhere between start and stop."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return bool(np.any(table[name][inside] > vdd / 2))


def width_threshold(errors, flags):
    """Phase error halfway between the largest one that left wide clear and
    the smallest that set it. The errors must grow."""
    errors = np.abs(np.asarray(errors, float))
    if errors.size > 1 and np.any(np.diff(errors) <= 0):
        raise FlagError("the phase errors of a width sweep must grow")
    return wave.switch_point(errors, flags, FlagError, "wide")


def measure(table, vdd, tref, lock_cycles, sweep_cycles):
    """Flags in lock, both width thresholds and the freeze after a lost
    reference, for a run of benches/detector_flags.sp. The first cycle is
    left out of the lock count, because the flags' first clear comes after
    its sample."""
    if lock_cycles < 2 or sweep_cycles < 2:
        raise FlagError("the deck needs two lock cycles or more and two sweep cycles or more")
    rising, falling, divided = edges(table, vdd)
    count = lock_cycles + 2 * sweep_cycles + 1
    if rising.size != count:
        raise FlagError(f"{rising.size} reference edges, not {count}")
    errors = phase_errors(rising, divided, tref)
    samples = falling[:count]
    if samples.size != count:
        raise FlagError("a reference cycle has no falling edge")
    wide = sampled(table, samples, "wide", vdd)

    lock = range(1, lock_cycles)
    busy = sum(wide[k] or raised(table, rising[k], rising[k] + tref, "freeze_req", vdd) for k in lock)
    up = slice(lock_cycles, lock_cycles + sweep_cycles)
    down = slice(lock_cycles + sweep_cycles, lock_cycles + 2 * sweep_cycles)
    if np.any(errors[up] <= 0) or np.any(errors[down] >= 0):
        raise FlagError("the divider does not lag in the UP sweep and lead in the DN sweep")
    sweeps = rising[lock_cycles] - 1e-12, rising[-1]
    early = raised(table, *sweeps, "freeze_req", vdd)

    last = rising[-1]
    lost = divided[divided > last + tref / 2]
    if lost.size < 1:
        raise FlagError("no divider edge after the reference was lost")
    rises = wave.crossings(table["time"], table["freeze_req"], vdd / 2, "rise")
    rises = rises[rises > lost[0]]
    if rises.size < 1:
        raise FlagError("freeze_req never rose after the reference was lost")
    return {"flags_in_lock": int(busy),
            "freeze_in_sweeps": int(early),
            "wide_up_ps": width_threshold(errors[up], wide[up]) * 1e12,
            "wide_dn_ps": width_threshold(errors[down], wide[down]) * 1e12,
            "freeze_delay_ns": (rises[0] - lost[0]) * 1e9,
            "freeze_periods": (rises[0] - last) / tref}
