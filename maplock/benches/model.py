# ----------------------------------------------------------------------------
# model.py   behavioural loop with the logic, fitted at the corner
# ----------------------------------------------------------------------------

import argparse
import resource

import numpy as np

from maplock import cosim, loop, model, spice, wave

FREF         = model.FREF
TREF         = 1 / FREF
RATIOS       = (16, 20, 24)
NAP_RATIO    = 20
RELEASE      = 40e-9
NAMES        = ["ref", "div", "vctrl", "flags", "codes"]
FLAGS        = {"lock": 0, "lor": 1, "cal_fail": 2, "freeze": 3, "out_en": 4, "ring_en": 5, "clear": 6,
                "standby": 7, "preset": 8, "hold": 9, "count_rst": 10, "drift": 11}
SLEEP_AT     = 4.2e-6
NO_BAND_STOP = 3.6e-6
SHORT_RING   = 0.8
LONG_SLEEP   = 2e-6
SHORT_SLEEP  = 200e-9
WAKE_RUN     = 0.7e-6
HOLD_RUN     = 1.1e-6
NOMINAL_VDD  = 0.7
EXTREMES     = {"cold": (0.0, 1.05), "hot": (105.0, 0.95)}
RING_STOP    = 2.5e-9
DRIFT_RAMP   = 2e-6
DRIFT_HOLD   = 0.5e-6


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def prepare(work):
    """The ring and the logic library in the run folder, then the include
    lines of every model deck."""
    osdi = cosim.compile_ring(work)
    cosim.link_logic(work)
    return "\n".join([".control", f"pre_osdi {osdi}", ".endc",
                      f'.include "{spice.environment("header")}"',
                      f'.include "{spice.ROOT / "model" / "maplock_model.sp"}"'])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case(name, values, ratio=20, stop=4e-6, ref_stop=1.0, standby=None, nap=None, write=None):
    """Deck values of one case. A ratio other than the default is written a
    few reference cycles after the reset's release."""
    settings = dict(values)
    settings.update({"tstop": stop, "ref_stop": ref_stop, "rst_release": RELEASE})
    if standby is not None:
        settings.update({"standby_on": standby[0], "standby_off": standby[1]})
    if nap is not None:
        settings.update({"nap_on": nap[0], "nap_off": nap[1]})
    if write is None and ratio != 20:
        write = (RELEASE + 4 * TREF, 0, ratio)
    if write is not None:
        settings.update({"write_on": write[0] - TREF / 2, "write_addr": write[1], "write_data": write[2],
                         "write_we": 1})
    return name, settings


def run_cases(work, include, cases, vdd):
    """Cases two at a time, each read back as a table with its flags and
    codes decoded."""
    tables = {}
    for start in range(0, len(cases), 2):
        batch = cases[start:start + 2]
        decks = []
        for name, settings in batch:
            deck = spice.bench_deck("model", settings, include=include)
            decks.append((deck.replace("model.txt", f"{name}.txt"), name))
        spice.run_together(decks, work, minutes=20)
        for name, settings in batch:
            table = spice.read_table(work / f"{name}.txt", NAMES)
            spice.ended(table, settings["tstop"])
            tables[name] = decode(table)
            tables[name]["vdd"] = vdd
    return tables


def decode(table):
    flags = np.rint(table["flags"]).astype(int)
    codes = np.rint(table["codes"]).astype(int)
    for name, bit in FLAGS.items():
        table[name] = (flags >> bit) & 1
    table["band"] = codes & 15
    table["trim"] = codes >> 4 & 15
    table["gear"] = codes >> 8 & 3
    table["m"] = codes >> 10 & 15
    table["vsel"] = codes >> 14 & 3
    table["force"] = codes >> 16 & 3
    return table


def rise(table, name, after=0.0):
    """Time of the first rise of a decoded flag after a time."""
    return model.first_edge(table["time"], table[name].astype(float), 0.5, after)


# ----------------------------------------------------------------------------
# Code drift
# ----------------------------------------------------------------------------

def ring_ratios(work, corner, band, vctrl):
    """The transistor ring's frequency in one band at a held vctrl, at each
    extreme of temperature and supply over its frequency at the corner."""
    runs = {"corner": (corner["temp"], corner["vdd"])}
    runs.update({name: (temp, NOMINAL_VDD * factor) for name, (temp, factor) in EXTREMES.items()})
    decks = []
    for name, (temp, supply) in runs.items():
        include = "\n".join([f'.include "{spice.environment("header")}"', f".temp {temp:g}",
                             f".param vdd = {supply:.4f}", f'.include "{spice.environment("netlist")}"'])
        deck = spice.bench_deck("loop_ring", {"band": band, "vhold": vctrl, "stop": RING_STOP}, include=include)
        decks.append((deck.replace("ring.txt", f"ring_{name}.txt"), f"ring_{name}"))
    for start in range(0, len(decks), 2):
        spice.run_together(decks[start:start + 2], work)
    frequency = {}
    for name in runs:
        table = spice.read_table(work / f"ring_{name}.txt", ["ring"])
        spice.ended(table, RING_STOP)
        frequency[name] = wave.frequency(table["time"], table["ring"], runs[name][1] / 2, start=1e-9)
    return {name: frequency[name] / frequency["corner"] for name in EXTREMES}


def drift_case(table, drift_start, stop):
    """Whether lock held through the ring's drift, whether the status
    register's drift bit was raised, and vctrl at the end."""
    after = table["time"] >= drift_start
    settled = table["time"] >= stop - 100e-9
    return {"lock_kept": int(np.all(table["lock"][after] == 1)),
            "flagged": int(np.any(table["drift"][after] == 1)),
            "vctrl": float(np.mean(table["vctrl"][settled]))}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def block_fits(work, corner, nominal):
    if nominal:
        return model.nominal(corner["vdd"])
    from maplock import fits
    return fits.measure(work / "fits", spice.includes("cp"), corner)


def stop_edge(table):
    """Last reference edge of a run whose reference was stopped."""
    edges = wave.crossings(table["time"], table["ref"], table["vdd"] / 2, "rise")
    if edges.size == 0:
        raise model.ModelError("the reference never rose")
    return float(edges[-1])


def locked_before(table, moment, what):
    """Raise unless the loop is locked in gear 3 over the 20 cycles before a moment."""
    before = (table["time"] > moment - 20 * TREF) & (table["time"] < moment)
    if np.any(table["gear"][before] != 2) or np.any(table["lock"][before] != 1):
        raise model.ModelError(f"not locked in gear 3 before {what}")
    return before


def cold(table, ratio, end):
    """Lock time from the reset's release, the codes and vctrl in lock, and
    the lock's own phase jitter over the last 20 cycles before the end of
    the cold start (the standby entry)."""
    vdd = table["vdd"]
    if np.any(table["cal_fail"] == 1):
        raise model.ModelError(f"N = {ratio} raised cal_fail in its cold start")
    locked = model.settle_time(table["time"], table["ref"], table["div"], vdd / 2, RELEASE, TREF, end)
    before = locked_before(table, end, f"the standby entry at N = {ratio}")
    edges, errors = loop.phase_errors(table["time"], table["ref"], table["div"], vdd / 2)
    last = errors[(edges > end - 20 * TREF) & (edges < end)]
    return {"lock_s": locked, "band": int(np.median(table["band"][before])),
            "trim": int(np.median(table["trim"][before])), "vlock": float(np.mean(table["vctrl"][before])),
            "jitter_s": float(np.ptp(last))}


def lost(table, ratio):
    """Loss of reference: flag and freeze in reference periods after the last
    reference edge, and the output's drift over 1 us from the flag."""
    last = stop_edge(table)
    flag = rise(table, "lor", last)
    freeze = rise(table, "freeze", last)
    drift = model.drift_pct(table["time"], table["div"], table["vdd"] / 2, flag, flag + 1e-6, FREF)
    return {"flag": model.periods_after(last, flag, TREF), "freeze": model.periods_after(last, freeze, TREF),
            "drift": drift}


def gear_times(table):
    """Start of gears 1, 2 and 3 in the run's first gear sequence: the PFD's
    release, then the first changes of the gear code after it."""
    release = model.first_edge(table["time"], table["clear"].astype(float), 0.5, RELEASE, "fall")
    after = table["time"] > release
    times = [release]
    for code in (1, 2):
        index = np.nonzero(after & (table["gear"] == code))[0]
        if index.size == 0:
            raise model.ModelError(f"gear code {code} never follows the release")
        times.append(float(table["time"][index[0]]))
    return times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true", help="the plan's block values in place of the fits")
    args = parser.parse_args()

    corner = spice.corner()
    vdd = corner["vdd"]
    work = spice.folder("model")
    since = cpu_seconds()

    # Block fits
    fits = block_fits(work, corner, args.nominal)
    values = model.parameters(fits)
    cubics = model.ring_cubics(fits["ring"]["vctrl"], fits["ring"]["freq"])
    spice.figure("kvco_ratio", model.ring_gain(cubics, 8, vdd / 2, vdd) / model.ring_frequency(cubics, 8, vdd / 2, vdd))
    spice.figure("icp_trim8_ua", values["cp_up8"] * 1e6)
    spice.figure("reset_ps", values["pfd_reset"] * 1e12)
    spice.figure("preset_slew_v_per_ns", values["preset_slew"] * 1e-9)
    include = prepare(work)

    # One run a ratio: cold start and lock; standby from SLEEP_AT for
    # LONG_SLEEP, which renews the codes, and wake with the codes kept; at
    # NAP_RATIO a nap shorter than the renewal and its wake; then the
    # reference stops in gear 3. A ring scaled so that its fastest band at
    # the top of vctrl reaches only 80% of 6 GHz gives no band.
    short = SHORT_RING * max(RATIOS) * FREF / np.max(fits["ring"]["freq"])
    wake_at = SLEEP_AT + LONG_SLEEP
    nap_at = wake_at + WAKE_RUN
    ref_stops = {ratio: (nap_at + SHORT_SLEEP + WAKE_RUN if ratio == NAP_RATIO else nap_at) for ratio in RATIOS}
    cases = [case(f"start{ratio}", values, ratio, stop=ref_stops[ratio] + HOLD_RUN, ref_stop=ref_stops[ratio],
                  standby=(SLEEP_AT, wake_at), nap=(nap_at, nap_at + SHORT_SLEEP) if ratio == NAP_RATIO else None)
             for ratio in RATIOS]
    cases.append(case("noband", model.parameters(model.scaled(fits, short)), max(RATIOS), stop=NO_BAND_STOP))
    tables = run_cases(work, include, cases, vdd)
    locks, failed = {}, {}
    for ratio in RATIOS:
        try:
            locks[ratio] = cold(tables[f"start{ratio}"], ratio, SLEEP_AT)
        except (model.ModelError, loop.LoopError) as error:
            failed[ratio] = str(error)
    if not locks:
        raise model.ModelError(f"no ratio locked: {failed}")
    locked = sorted(locks)
    no_band = int(np.any(tables["noband"]["cal_fail"] == 1) and not np.any(tables["noband"]["lock"] == 1))

    # Wakes and the loss of reference in gear 3 of the same runs. A ratio
    # that can't lock is left out of every later figure.
    wakes, losses = {}, {}
    for ratio in locked:
        table = tables[f"start{ratio}"]
        windows = [(f"wake{ratio}", RELEASE, wake_at + WAKE_RUN)]
        if ratio == NAP_RATIO:
            windows.append((f"nap{ratio}", nap_at, ref_stops[ratio]))
        for name, after, until in windows:
            wake = model.first_edge(table["time"], table["standby"].astype(float), 0.5, after, "fall")
            wakes[name] = model.settle_time(table["time"], table["ref"], table["div"], vdd / 2, wake, TREF, until)
        locked_before(table, ref_stops[ratio], f"the reference stops at N = {ratio}")
        losses[f"gear3_n{ratio}"] = lost(table, ratio)

    # Loss of reference in gears 1 and 2 at the lowest ratio that locks,
    # timed from its cold start; code drift at the middle ratio, calibrated
    # at one extreme of temperature and supply and run at the other
    middle, lowest = (20 if 20 in locks else locked[0]), locked[0]
    gears = gear_times(tables[f"start{lowest}"])
    cases = []
    for gear in (1, 2):
        halfway = (gears[gear - 1] + gears[gear]) / 2
        cases.append(case(f"lost_gear{gear}", values, lowest, stop=halfway + HOLD_RUN, ref_stop=halfway))
    ratios = ring_ratios(work, corner, locks[middle]["band"], locks[middle]["vlock"])
    drift_start = locks[middle]["lock_s"] + RELEASE + 200e-9
    drift_stop = drift_start + DRIFT_RAMP + DRIFT_HOLD
    for first, second in (("cold", "hot"), ("hot", "cold")):
        settings = dict(values, ring_scale_start=ratios[first], ring_scale_end=ratios[second],
                        ring_drift_on=drift_start, ring_drift_ramp=DRIFT_RAMP)
        cases.append(case(f"drift_{first}", settings, middle, stop=drift_stop))
    tables = run_cases(work, include, cases, vdd)
    for gear in (1, 2):
        losses[f"gear{gear}_n{lowest}"] = lost(tables[f"lost_gear{gear}"], lowest)
    drifts = {name: drift_case(tables[name], drift_start, drift_stop) for name in ("drift_cold", "drift_hot")}

    # Figures
    for ratio, reason in failed.items():
        print(f"# N = {ratio}: no lock ({reason}), so it is left out of every figure and cold_lock_us is not printed")
    if NAP_RATIO in failed:
        print(f"# the standby shorter than the renewal runs only at N = {NAP_RATIO}, so wake_ns leaves it out")
    for ratio in locked:
        print(f"# N = {ratio}: band {locks[ratio]['band']}, trim {locks[ratio]['trim']}, "
              f"vlock {locks[ratio]['vlock']:.3f} V, lock {locks[ratio]['lock_s'] * 1e6:.3f} us")
    for name, loss in losses.items():
        print(f"# lor {name}: flag {loss['flag']:.2f}, freeze {loss['freeze']:.2f} periods, drift {loss['drift']:.3f}%")
    for name, time in wakes.items():
        print(f"# {name}: {time * 1e9:.1f} ns")
    print(f"# ring over its corner frequency: {ratios['cold']:.4f} cold, {ratios['hot']:.4f} hot")
    for name, drift in drifts.items():
        print(f"# {name}: lock kept {drift['lock_kept']}, drift flagged {drift['flagged']}, "
              f"vctrl {drift['vctrl']:.3f} V")
    spice.figure("wake_ns", model.worst(wakes.values()) * 1e9)
    if not failed:
        spice.figure("cold_lock_us", model.worst(lock["lock_s"] for lock in locks.values()) * 1e6)
    spice.figure("no_band_flag", no_band)
    spice.figure("lor_flag_periods", model.worst(loss["flag"] for loss in losses.values()))
    spice.figure("lor_freeze_periods", model.worst(loss["freeze"] for loss in losses.values()))
    spice.figure("lor_drift_pct", model.worst(losses[f"gear3_n{ratio}"]["drift"] for ratio in locked))
    errors = [abs(model.bandwidth(fits, lock["band"], lock["trim"], lock["vlock"], ratio) / model.BANDWIDTH - 1) * 100
              for ratio, lock in locks.items()]
    spice.figure("bw_error_pct", model.worst(errors))
    spice.figure("drift_lock_kept", min(drift["lock_kept"] for drift in drifts.values()))
    spice.figure("drift_flagged", min(drift["flagged"] for drift in drifts.values()))
    spice.figure("drift_vctrl_margin_v", min(min(drift["vctrl"] - model.WINDOW, vdd - model.WINDOW - drift["vctrl"])
                                             for drift in drifts.values()))
    spice.figure("lock_jitter_ps", model.worst(lock["jitter_s"] for lock in locks.values()) * 1e12)
    spice.figure("model_cpu_minutes", (cpu_seconds() - since) / 60)


if __name__ == "__main__":
    main()
