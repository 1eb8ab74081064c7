# ----------------------------------------------------------------------------
# test_detector.py   the model's detector, run in ngspice
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from maplock import spice, wave

CASES = spice.ROOT / "tests" / "cases"
VDD = 0.7


def pulses(folder, case="detector_clear_race.sp"):
    """(rise, fall) of UP and DN after 4 ns, and both levels during the clear."""
    title, _, body = (CASES / case).read_text().partition("\n")
    model = spice.ROOT / "model" / "maplock_model.sp"
    (folder / "race.sp").write_text(f'{title}\n.include "{model}"\n{body}')
    run = subprocess.run(["ngspice", "-b", "race.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and not spice.ERROR.search(run.stdout + run.stderr), run.stdout[-2000:]
    table = spice.read_table(folder / "detector.txt", ["up", "dn"])
    spice.ended(table, 8e-9)
    time = table["time"]
    found = {}
    for name in ("up", "dn"):
        rises = wave.crossings(time, table[name], VDD / 2, "rise")
        falls = wave.crossings(time, table[name], VDD / 2, "fall")
        rises, falls = rises[rises > 4e-9], falls[falls > 4e-9]
        found[name] = (rises, falls, float(np.interp(2.9e-9, time, table[name])))
    return found


def test_clear_racing_both_clock_edges_leaves_the_detector_working(tmp_path):
    found = pulses(tmp_path)
    for name in ("up", "dn"):
        rises, falls, during = found[name]
        assert during < VDD / 2, f"{name} held high through the clear"
        assert rises.size == 1 and falls.size == 1, f"{name} gave {rises.size} rises and {falls.size} falls after 4 ns"
    up_rise, up_fall = found["up"][0][0], found["up"][1][0]
    dn_rise, dn_fall = found["dn"][0][0], found["dn"][1][0]
    # Each output rises 32.5 ps after its edge (the bridge's 1 ps, the 25 ps
    # clock delay, 1 ps, and half of the level's 10 ps edge); DN lasts the
    # 96 ps reset pulse and 1 ps, and UP ends with it
    assert up_rise == pytest.approx(5.0e-9 + 32.5e-12, abs=2e-12)
    assert dn_rise == pytest.approx(5.1e-9 + 32.5e-12, abs=2e-12)
    assert up_fall == pytest.approx(dn_fall, abs=2e-12)
    assert dn_fall - dn_rise == pytest.approx(97e-12, abs=2e-12)


def test_clear_inside_the_clock_delay_with_the_bench_step_leaves_the_detector_working(tmp_path):
    found = pulses(tmp_path, "detector_clear_overlap.sp")
    for name in ("up", "dn"):
        rises, falls, during = found[name]
        assert during < VDD / 2, f"{name} held high through the clear"
        assert rises.size == 1 and falls.size == 1, f"{name} gave {rises.size} rises and {falls.size} falls after 4 ns"
    assert found["up"][1][0] == pytest.approx(found["dn"][1][0], abs=2e-12)
    assert found["up"][0][0] < found["dn"][0][0]


# ----------------------------------------------------------------------------
# Flags of the transistor detector
# ----------------------------------------------------------------------------

from maplock import detector_flags as flags

TREF = 4e-9


def flag_table(lock=4, sweep=8, start=60e-12, step=10e-12, width=(95e-12, 105e-12), delay=0.7e-9, lock_error=5e-12,
               points=4000, lock_wide=False, lead=1e-9, hold=(600e-12, 700e-12, 800e-12), late=(), kept=False):
    """A stand-in run of benches/detector_flags.sp. wide follows the phase
    error against width (UP, DN) and is held from the later edge to hold
    (UP, DN, freeze_req) after the falling reference edge. The freeze cycle
    leads by lead and raises freeze_req delay after its divider edge, and
    the flags named in late stay up one period longer there. kept holds wide
    from each DN sweep cycle that sets it to the next, as if each set came
    before the last one's clear. freeze_req rises again delay after the first divider edge
    with no reference."""
    errors = [lock_error * (1 if k % 2 else -1) for k in range(lock)]
    errors += [start + k * step for k in range(sweep)] + [-(start + k * step) for k in range(sweep)] + [-lead, 0.0]
    first = 2e-9
    rising = first + TREF * np.arange(len(errors))
    stop = rising[-1] + 2.5 * TREF
    time = np.linspace(0, stop, int(stop / TREF) * points + 1)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    wide = np.zeros_like(time)
    freeze = np.zeros_like(time)
    for index, (edge, error) in enumerate(zip(rising, errors)):
        ref[(time >= edge) & (time < edge + TREF / 2)] = VDD
        div[(time >= edge + error) & (time < edge + error + TREF / 2)] = VDD
        limit = width[0] if error > 0 else width[1]
        extra = TREF if error == -lead else 0.0
        end = edge + TREF / 2 + (hold[0] if error > 0 else hold[1])
        if kept and -lead < error < -lock_error:
            end += TREF
        if abs(error) > limit or (lock_wide and abs(error) == lock_error):
            wide[(time >= edge + max(error, 0)) & (time < end + (extra if "wide" in late else 0.0))] = VDD
        if error == -lead:
            end = edge + TREF / 2 + hold[2] + (extra if "freeze_req" in late else 0.0)
            freeze[(time >= edge + error + delay) & (time < end)] = VDD
    lost = rising[-1] + TREF
    for k in range(2):
        div[(time >= lost + k * TREF) & (time < lost + k * TREF + TREF / 2)] = VDD
    freeze[time >= lost + delay] = VDD
    table = {"time": time, "ref": ref, "div": div, "up": ref, "dn": div, "freeze_req": freeze, "wide": wide}
    return table, lock, sweep


def test_flags_of_a_known_run():
    table, lock, sweep = flag_table()
    found = flags.measure(table, VDD, TREF, lock, sweep)
    assert found["flags_in_lock"] == 0
    assert found["freeze_in_sweeps"] == 0
    # 10 ps a cycle, so each width is found within half a step
    assert found["wide_up_ps"] == pytest.approx(95, abs=5.5)
    assert found["wide_dn_ps"] == pytest.approx(105, abs=5.5)
    assert found["freeze_delay_ns"] == pytest.approx(0.7, abs=0.01)
    assert found["freeze_periods"] == pytest.approx(1.175, abs=0.01)


def test_width_threshold_of_unequal_sides_in_both_orders():
    for width in ((85e-12, 115e-12), (115e-12, 85e-12)):
        table, lock, sweep = flag_table(width=width)
        found = flags.measure(table, VDD, TREF, lock, sweep)
        assert found["wide_up_ps"] == pytest.approx(width[0] * 1e12, abs=5.5)
        assert found["wide_dn_ps"] == pytest.approx(width[1] * 1e12, abs=5.5)


def test_wide_in_lock_is_counted():
    table, lock, sweep = flag_table(lock_wide=True)
    found = flags.measure(table, VDD, TREF, lock, sweep)
    assert found["flags_in_lock"] == lock - 1


def test_width_outside_the_sweep_fails():
    table, lock, sweep = flag_table(width=(200e-12, 95e-12))
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, lock, sweep)


def test_swapped_clocks_fail():
    table, lock, sweep = flag_table()
    table["ref"], table["div"] = table["div"], table["ref"]
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, lock, sweep)


def test_freeze_that_never_comes_fails():
    table, lock, sweep = flag_table()
    table["freeze_req"] = np.zeros_like(table["time"])
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, lock, sweep)


def test_missing_or_garbled_column_fails():
    table, lock, sweep = flag_table()
    del table["wide"]
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, lock, sweep)
    table, lock, sweep = flag_table()
    table["freeze_req"][10] = np.nan
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, lock, sweep)


def test_too_few_cycles_fail():
    table, lock, sweep = flag_table()
    with pytest.raises(flags.FlagError):
        flags.measure(table, VDD, TREF, 1, sweep)


# ----------------------------------------------------------------------------
# Flag hold after the falling reference edge
# ----------------------------------------------------------------------------

def test_hold_of_a_known_run():
    table, lock, sweep = flag_table()
    found = flags.hold(table, VDD, TREF, lock, sweep)
    assert found["flag_hold_up_ps"] == pytest.approx(600, abs=2)
    assert found["flag_hold_dn_ps"] == pytest.approx(700, abs=2)
    assert found["flag_hold_wide_ps"] == pytest.approx(600, abs=2)
    assert found["flag_hold_freeze_ps"] == pytest.approx(800, abs=2)
    assert found["flag_hold_ps"] == pytest.approx(600, abs=2)
    assert found["stale_flags"] == 0


def test_shortest_hold_of_unequal_flags_in_every_order():
    for hold in ((600e-12, 700e-12, 800e-12), (800e-12, 600e-12, 700e-12), (700e-12, 800e-12, 600e-12)):
        table, lock, sweep = flag_table(hold=hold)
        found = flags.hold(table, VDD, TREF, lock, sweep)
        assert found["flag_hold_up_ps"] == pytest.approx(hold[0] * 1e12, abs=2)
        assert found["flag_hold_dn_ps"] == pytest.approx(hold[1] * 1e12, abs=2)
        assert found["flag_hold_wide_ps"] == pytest.approx(min(hold[:2]) * 1e12, abs=2)
        assert found["flag_hold_freeze_ps"] == pytest.approx(hold[2] * 1e12, abs=2)
        assert found["flag_hold_ps"] == pytest.approx(600, abs=2)


def test_flag_held_into_the_next_cycle_is_stale():
    for late, count in ((("wide",), 1), (("freeze_req",), 1), (("wide", "freeze_req"), 2)):
        table, lock, sweep = flag_table(late=late)
        assert flags.hold(table, VDD, TREF, lock, sweep)["stale_flags"] == count


def test_flag_kept_by_each_own_cycle_is_not_stale():
    table, lock, sweep = flag_table(kept=True)
    found = flags.hold(table, VDD, TREF, lock, sweep)
    assert found["stale_flags"] == 0
    assert found["flag_hold_dn_ps"] == pytest.approx(700, abs=2)


def test_flag_held_to_the_end_fails():
    table, lock, sweep = flag_table()
    table["wide"][table["time"] > 60e-9] = VDD
    with pytest.raises(flags.FlagError):
        flags.hold(table, VDD, TREF, lock, sweep)


def test_hold_with_no_freeze_at_a_falling_edge_fails():
    table, lock, sweep = flag_table()
    table["freeze_req"][table["time"] < 88e-9] = 0.0
    with pytest.raises(flags.FlagError):
        flags.hold(table, VDD, TREF, lock, sweep)


def test_hold_of_a_garbled_run_fails():
    table, lock, sweep = flag_table()
    table["wide"][100] = np.nan
    with pytest.raises(flags.FlagError):
        flags.hold(table, VDD, TREF, lock, sweep)
    table, lock, sweep = flag_table()
    with pytest.raises(flags.FlagError):
        flags.hold(table, VDD, TREF, lock, sweep + 1)
