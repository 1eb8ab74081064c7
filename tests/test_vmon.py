# ----------------------------------------------------------------------------
# test_vmon.py   window monitor thresholds, margins and offsets
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from maplock import vmon

VDD  = 0.7
TREF = 4e-9


def sweep_table(low_at, high_at, cycles=20, swing=10e-3, points=40):
    """A stand-in run of benches/vmon.sp: vctrl falls through low_at, then
    rises through high_at, and each flag follows vctrl at the clock edge."""
    settle = 2 * TREF
    span = cycles * TREF
    split = settle + span + 1e-9
    stop = 2 * split - 1e-9
    time = np.linspace(0, stop, int(stop / TREF) * points + 1)
    lo_start, hi_start = 0.225 + swing, 0.475 - swing
    vctrl = np.where(time < split,
                     np.interp(time, [0, settle, split - 1e-9], [lo_start, lo_start, lo_start - 2 * swing]),
                     np.interp(time, [split, split + settle, stop], [hi_start, hi_start, hi_start + 2 * swing]))
    phase = ((time - 2e-9) / TREF) % 1
    clk = np.where((time >= 2e-9) & (phase < 0.5), VDD, 0.0)
    edges = 2e-9 + TREF * np.floor((time - 2e-9) / TREF)
    held = np.interp(np.maximum(edges, 0), time, vctrl)
    win_lo = np.where((time >= 2e-9) & (held < low_at), VDD, 0.0)
    win_hi = np.where((time >= 2e-9) & (held > high_at), VDD, 0.0)
    table = {"time": time, "clk": clk, "vctrl": vctrl, "win_lo": win_lo, "win_hi": win_hi,
             "lo_ref": np.full_like(time, 0.225), "hi_ref": np.full_like(time, 0.475)}
    return table, split


def test_thresholds_of_a_known_sweep():
    table, split = sweep_table(0.2213, 0.4771)
    found = vmon.thresholds(table, VDD, TREF, 0.0, split)
    # 1 mV a sample, so each threshold is found within half a step
    assert found["lo_threshold_v"] == pytest.approx(0.2213, abs=0.6e-3)
    assert found["hi_threshold_v"] == pytest.approx(0.4771, abs=0.6e-3)


def test_swapped_flags_fail():
    table, split = sweep_table(0.2213, 0.4771)
    table["win_lo"], table["win_hi"] = table["win_hi"], table["win_lo"]
    with pytest.raises(vmon.VmonError):
        vmon.thresholds(table, VDD, TREF, 0.0, split)


def test_threshold_outside_the_sweep_fails():
    table, split = sweep_table(0.2000, 0.4771)
    with pytest.raises(vmon.VmonError):
        vmon.thresholds(table, VDD, TREF, 0.0, split)


def test_a_flag_that_chatters_fails():
    with pytest.raises(vmon.VmonError):
        vmon.crossing([0.230, 0.229, 0.228, 0.227, 0.226], [0, 1, 0, 1, 1])


def test_missing_column_fails():
    table, split = sweep_table(0.2213, 0.4771)
    del table["win_hi"]
    with pytest.raises(vmon.VmonError):
        vmon.thresholds(table, VDD, TREF, 0.0, split)


def test_garbled_table_fails():
    table, split = sweep_table(0.2213, 0.4771)
    table["clk"][100] = np.nan
    with pytest.raises(vmon.VmonError):
        vmon.thresholds(table, VDD, TREF, 0.0, split)


def test_margins_are_inside_the_window():
    margin = vmon.margins({"lo_threshold_v": 0.221, "hi_threshold_v": 0.478}, VDD)
    assert margin["lo"] == pytest.approx(0.021)
    assert margin["hi"] == pytest.approx(0.022)


def test_worst_offset_in_both_orders():
    matched = {"lo_threshold_v": 0.221, "hi_threshold_v": 0.478}
    seeds = [{"lo_threshold_v": 0.224, "hi_threshold_v": 0.477},
             {"lo_threshold_v": 0.216, "hi_threshold_v": 0.480}]
    for order in (seeds, seeds[::-1]):
        worst = vmon.offsets(matched, order)
        assert worst["lo"] == pytest.approx(0.005)
        assert worst["hi"] == pytest.approx(0.002)


def test_offset_share_takes_each_side_against_its_own_margin():
    share = vmon.offset_share({"lo": 0.004, "hi": 0.003}, {"lo": 0.020, "hi": 0.010})
    assert share == pytest.approx(0.3)


def test_threshold_outside_the_window_fails():
    with pytest.raises(vmon.VmonError):
        vmon.offset_share({"lo": 0.001, "hi": 0.001}, {"lo": -0.002, "hi": 0.010})


def test_no_seed_fails():
    with pytest.raises(vmon.VmonError):
        vmon.offsets({"lo_threshold_v": 0.221, "hi_threshold_v": 0.478}, [])


# ----------------------------------------------------------------------------
# Kick on vctrl
# ----------------------------------------------------------------------------

def held_table(steps, drift=0.0, periods=7, points=200, level=0.35):
    """A stand-in kick run: vctrl at level steps by steps[k] 20 ps after the
    rising clk edge of period k and back 20 ps after the falling one, with a
    slow drift in volts per second. A single step holds for every period."""
    steps = np.broadcast_to(np.asarray(steps, float), (periods + 1,))
    stop = 2e-9 + periods * TREF
    time = np.linspace(0, stop, int(stop / TREF) * points + 1)
    phase = ((time - 2e-9) / TREF) % 1
    clk = np.where((time >= 2e-9) & (phase < 0.5), VDD, 0.0)
    vctrl = level + drift * time
    for period, step in enumerate(steps):
        rise = 2e-9 + period * TREF
        vctrl = vctrl + step * ((time >= rise + 20e-12) & (time < rise + TREF / 2 + 20e-12))
    return {"time": time, "clk": clk, "vctrl": vctrl}


def test_kick_of_a_square_ripple():
    table = held_table(120e-6)
    assert vmon.kick(table, VDD, 10e-9) == pytest.approx(120e-6, rel=0.02)


def test_kick_steps_keep_their_edge_and_sign():
    rising, falling = vmon.edge_steps(held_table(-90e-6), VDD, 10e-9)
    assert rising == pytest.approx(np.full(rising.size, -90e-6), rel=0.02)
    assert falling == pytest.approx(np.full(falling.size, 90e-6), rel=0.02)


def test_kick_without_drift():
    table = held_table(5e-6, drift=2e3)
    assert vmon.kick(table, VDD, 10e-9) == pytest.approx(5e-6, abs=0.2e-6)


def test_kick_takes_the_larger_step_in_both_orders():
    steps = [20e-6] * 4 + [70e-6] * 4
    for order in (steps, steps[::-1]):
        assert vmon.kick(held_table(order), VDD, 4e-9) == pytest.approx(70e-6, rel=0.02)


def test_kick_before_start_is_left_out():
    table = held_table(10e-6)
    table["vctrl"] = table["vctrl"] + 1e-3 * (table["time"] > 4.5e-9)
    assert vmon.kick(table, VDD, 8e-9) == pytest.approx(10e-6, rel=0.02)


def test_kick_of_a_short_run_fails():
    with pytest.raises(vmon.VmonError):
        vmon.kick(held_table(10e-6, periods=2), VDD, 2e-9)


def test_kick_without_vctrl_fails():
    table = held_table(10e-6)
    del table["vctrl"]
    with pytest.raises(vmon.VmonError):
        vmon.kick(table, VDD, 10e-9)


def test_kick_of_a_garbled_table_fails():
    table = held_table(10e-6)
    table["vctrl"][300] = np.nan
    with pytest.raises(vmon.VmonError):
        vmon.kick(table, VDD, 10e-9)
