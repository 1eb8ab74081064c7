# ----------------------------------------------------------------------------
# test_model.py   model parameters and model run measures
# ----------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from maplock import model
from maplock.benches import model as bench

TREF = 4e-9
VDD = 0.7


def square(rising, stop, width=TREF / 2, edge=20e-12):
    """Corner points of a clock with the given rising edges, 0 to VDD."""
    time, value = [0.0], [0.0]
    for start in rising:
        for moment, level in ((start - edge / 2, 0), (start + edge / 2, VDD),
                              (start + width - edge / 2, VDD), (start + width + edge / 2, 0)):
            time.append(moment)
            value.append(level)
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def pair(errors, start=10e-9):
    """Reference and divider sampled on one time grid, the divider's edges
    offset from the reference's by the given errors."""
    ref_edges = start + TREF * np.arange(len(errors))
    stop = ref_edges[-1] + TREF
    grid = np.arange(0.0, stop, 2e-12)
    ref = np.interp(grid, *square(ref_edges, stop))
    div = np.interp(grid, *square(ref_edges + np.asarray(errors), stop))
    return grid, ref, div


# ----------------------------------------------------------------------------
# Nominal fits and parameters
# ----------------------------------------------------------------------------

def test_nominal_values():
    fits = model.nominal(0.7)
    values = model.parameters(fits)
    assert values["cp_up8"] == pytest.approx(40e-6)
    assert values["cp_gear_up0"] == pytest.approx(640e-6)
    assert values["rz_gear2"] == pytest.approx(6.85e3)
    assert values["filter_cz"] == pytest.approx(16.1e-12)
    assert values["filter_cp"] == pytest.approx(1.46e-12)
    assert values["pfd_reset"] == pytest.approx(30e-12)
    cubics = model.ring_cubics(fits["ring"]["vctrl"], fits["ring"]["freq"])
    assert model.ring_frequency(cubics, 0, 0.35, 0.7) == pytest.approx(7.2e9, rel=1e-6)
    assert model.ring_frequency(cubics, 1, 0.35, 0.7) == pytest.approx(7.2e9 / 1.09, rel=1e-6)
    ratio = model.ring_gain(cubics, 5, 0.35, 0.7) / model.ring_frequency(cubics, 5, 0.35, 0.7)
    assert ratio == pytest.approx(0.5, rel=1e-6)


def test_trim_law_of_nominal_pump():
    unit = model.nominal()["pump"]["trim_up"]
    assert unit[8] == pytest.approx(40e-6)
    assert unit[15] / unit[0] == pytest.approx((31 / 16) / (16 / 31))
    assert all(b > a for a, b in zip(unit, unit[1:]))


def test_ring_cubic_recovered():
    vctrl = np.linspace(0, 0.7, 7)
    law = [1e9, 2e9, -3e9, 4e9]
    freq = [np.polynomial.polynomial.polyval(vctrl, law) * (1 + band) for band in range(16)]
    cubics = model.ring_cubics(vctrl, freq)
    assert cubics[0][:4] == pytest.approx(law, rel=1e-6)
    assert cubics[3][:4] == pytest.approx([4 * a for a in law], rel=1e-6)
    # Held at the fitted ends outside 0 .. vdd
    assert model.ring_frequency(cubics, 0, -0.2, 0.7) == pytest.approx(1e9)


def test_ring_held_at_its_floor_below_the_knee():
    # Flat at 4.5 GHz up to 0.2 V, then a straight 4 GHz/V
    vctrl = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    row = 4.5e9 + 4e9 * np.maximum(vctrl - 0.2, 0)
    curves = model.ring_cubics(vctrl, [row / 1.09 ** band for band in range(16)])
    assert model.ring_gain(curves, 0, 0.35, 0.7) == pytest.approx(4e9, rel=1e-6)
    assert model.ring_frequency(curves, 0, 0.05, 0.7) == pytest.approx(4.5e9)
    assert model.ring_gain(curves, 0, 0.05, 0.7) == 0
    assert model.ring_frequency(curves, 2, 0.5, 0.7) == pytest.approx(5.7e9 / 1.09 ** 2, rel=1e-6)


def test_ring_with_too_few_points_above_its_floor_fails():
    vctrl = np.linspace(0, 0.7, 6)
    row = np.where(vctrl > 0.6, 5e9, 4.5e9)
    with pytest.raises(model.ModelError):
        model.ring_cubics(vctrl, [row] * 16)


def test_leakage_taken_at_window_and_middle():
    fits = model.nominal(0.7)
    fits["pump"]["leak_vctrl"] = [0.2, 0.5]
    fits["pump"]["leak"] = [-2e-9, 4e-9]
    values = model.parameters(fits)
    assert values["leak_low"] == pytest.approx(-2e-9)
    assert values["leak_mid"] == pytest.approx(1e-9)
    assert values["leak_high"] == pytest.approx(4e-9)


def test_first_segment_from_trim_code():
    fits = model.nominal(0.7)
    fits["filter"]["rz_ohm"] = [1800.0, 3000.0, 3770.0, 1800.0]
    fits["filter"]["switch_ohm"] = 90.0
    # A short last segment leaves the first one as it was
    assert model.parameters(fits)["rz_tap"] == pytest.approx(1710.0)


def test_preset_time_constant_from_settling():
    fits = model.nominal(0.7)
    fits["filter"]["preset_slew_v_per_ns"] = 1e-3
    fits["filter"]["preset_settle_ns"] = 341.0
    # 0.3 V across the window at 1 mV/ns is 300 ns, so the tail is 41 ns
    assert model.parameters(fits)["preset_tau"] == pytest.approx(10e-9)


@pytest.mark.parametrize("damage", [
    lambda fits: fits.pop("pfd"),
    lambda fits: fits["pump"].pop("trim_dn"),
    lambda fits: fits["pump"].update(trim_up=fits["pump"]["trim_up"][:15]),
    lambda fits: fits["pump"].update(gear_up=[float("nan")] * 4),
    lambda fits: fits["filter"].update(rz_ohm=[1e3, 2e3, 8e3, 1e3], switch_ohm=1e3),
    lambda fits: fits["ring"].update(vctrl=list(reversed(fits["ring"]["vctrl"]))),
    lambda fits: fits["ring"].update(freq=fits["ring"]["freq"][:15]),
    lambda fits: fits["divider"].update(delay_ps="late"),
    lambda fits: fits.update(vdd=7.0),
])
def test_garbled_fits_fail(damage):
    fits = copy.deepcopy(model.nominal(0.7))
    damage(fits)
    with pytest.raises((model.ModelError, ValueError)):
        model.parameters(fits)


def test_bandwidth_formula():
    fits = model.nominal(0.7)
    cubics = model.ring_cubics(fits["ring"]["vctrl"], fits["ring"]["freq"])
    gain = model.ring_gain(cubics, 4, 0.31, 0.7)
    expected = 40e-6 * 6.85e3 * gain / (2 * np.pi * 20)
    assert model.bandwidth(fits, 4, 8, 0.31, 20) == pytest.approx(expected, rel=1e-9)
    assert model.bandwidth(fits, 4, 8, 0.31, 10) == pytest.approx(2 * expected, rel=1e-9)
    assert model.bandwidth(fits, 4, 12, 0.31, 20) > expected
    with pytest.raises(model.ModelError):
        model.bandwidth(fits, 16, 8, 0.31, 20)


def test_scaled_ring_leaves_original():
    fits = model.nominal(0.7)
    half = model.scaled(fits, 0.5)
    assert half["ring"]["freq"][3][2] == pytest.approx(fits["ring"]["freq"][3][2] / 2)
    assert fits["ring"]["freq"][0][0] == pytest.approx(model.nominal(0.7)["ring"]["freq"][0][0])


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_known_error(sign):
    errors = [sign * 300e-12] * 12 + [sign * 30e-12] * 3 + [sign * 5e-12] * 25
    time, ref, div = pair(errors)
    start = 10e-9 - 1e-9
    assert model.settle_time(time, ref, div, VDD / 2, start, TREF) == pytest.approx(1e-9 + 15 * TREF, abs=1e-12)


def test_settle_time_needs_cycles():
    time, ref, div = pair([0.0] * 12)
    with pytest.raises(model.ModelError):
        model.settle_time(time, ref, div, VDD / 2, 30e-9, TREF)


def test_periods_after_last_edge():
    assert model.periods_after(100e-9, 110e-9, TREF) == pytest.approx(2.5)
    with pytest.raises(model.ModelError):
        model.periods_after(110e-9, 100e-9, TREF)
    with pytest.raises(model.ModelError):
        model.periods_after(float("nan"), 100e-9, TREF)


@pytest.mark.parametrize("order", [(1.003, 0.994), (0.994, 1.003)])
def test_drift_picks_largest_deviation(order):
    periods = [TREF / order[0]] * 30 + [TREF / order[1]] * 30
    rising = 5e-9 + np.concatenate([[0], np.cumsum(periods)])
    time, clock = square(rising, rising[-1] + TREF, width=1e-9)
    assert model.drift_pct(time, clock, VDD / 2, 4e-9, rising[-1], 1 / TREF) == pytest.approx(0.6, abs=1e-3)


def test_drift_of_stopped_clock_fails():
    rising = 5e-9 + TREF * np.arange(20)
    time, clock = square(rising, 1e-6, width=1e-9)
    with pytest.raises(model.ModelError):
        model.drift_pct(time, clock, VDD / 2, 4e-9, 1e-6, 1 / TREF)


def test_first_edge_and_worst():
    time, value = square([10e-9, 20e-9], 30e-9)
    assert model.first_edge(time, value, VDD / 2, 12e-9) == pytest.approx(20e-9)
    with pytest.raises(model.ModelError):
        model.first_edge(time, value, VDD / 2, 25e-9)
    assert model.worst([1.0, 3.0]) == 3.0
    assert model.worst([3.0, 1.0]) == 3.0
    with pytest.raises(model.ModelError):
        model.worst([1.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.worst([])


# ----------------------------------------------------------------------------
# Bench record
# ----------------------------------------------------------------------------

def test_decode_flags_and_codes():
    flags = 1 + 8 + 128 + 2048
    codes = 5 + 16 * 12 + 256 * 2 + 1024 * 10
    table = bench.decode({"time": np.array([0.0, 1.0]), "flags": np.array([0.0, flags]),
                          "codes": np.array([0.0, codes + 1e-9])})
    assert list(table["lock"]) == [0, 1]
    assert list(table["freeze"]) == [0, 1]
    assert list(table["standby"]) == [0, 1]
    assert list(table["lor"]) == [0, 0]
    assert list(table["drift"]) == [0, 1]
    assert (table["band"][1], table["trim"][1], table["gear"][1], table["m"][1]) == (5, 12, 2, 10)


def test_gear_times_after_release():
    time = np.arange(0, 1000e-9, 1e-9)
    clear = (time < 300e-9).astype(int)
    gear = np.where(time < 420e-9, 0, np.where(time < 550e-9, 1, 2))
    times = bench.gear_times({"time": time, "clear": clear, "gear": gear})
    assert times == pytest.approx([299.5e-9, 420e-9, 550e-9], abs=1e-9)
    with pytest.raises(model.ModelError):
        bench.gear_times({"time": time, "clear": clear, "gear": np.zeros_like(gear)})


def lost_table(lor_delay, freeze_delay, speed=1.01):
    """Reference stopping after ten edges, its flags after the last edge,
    and a divider running fast by a known share."""
    time = np.arange(0.0, 1.2e-6, 5e-12)
    ref_edges = 2e-9 + TREF * np.arange(10)
    last = ref_edges[-1]
    ref = np.interp(time, *square(ref_edges, time[-1]))
    div = np.interp(time, *square(2e-9 + TREF / speed * np.arange(400), time[-1], width=1e-9))
    return {"time": time, "ref": ref, "div": div, "vdd": VDD,
            "lor": (time > last + lor_delay).astype(int), "freeze": (time > last + freeze_delay).astype(int)}


@pytest.mark.parametrize("lor_delay, freeze_delay", [(2.5 * TREF, 1.25 * TREF), (1.25 * TREF, 2.5 * TREF)])
def test_lost_reference_periods_and_drift(lor_delay, freeze_delay):
    result = bench.lost(lost_table(lor_delay, freeze_delay), 20)
    assert result["flag"] == pytest.approx(lor_delay / TREF, abs=0.01)
    assert result["freeze"] == pytest.approx(freeze_delay / TREF, abs=0.01)
    assert result["drift"] == pytest.approx(1.0, abs=0.01)


def test_lost_reference_without_flag_fails():
    table = lost_table(2 * TREF, TREF)
    table["lor"] = np.zeros_like(table["lor"])
    with pytest.raises(model.ModelError):
        bench.lost(table, 20)


def test_drift_case_lock_and_vctrl():
    time = np.linspace(0, 2e-6, 2001)
    lock = np.ones_like(time, dtype=int)
    drift = (time > 1.2e-6).astype(int)
    vctrl = np.where(time < 1e-6, 0.3, 0.45)
    table = {"time": time, "lock": lock, "drift": drift, "vctrl": vctrl}
    assert bench.drift_case(table, 0.5e-6, 2e-6) == {"lock_kept": 1, "flagged": 1, "vctrl": pytest.approx(0.45)}
    lock[1500] = 0
    drift[:] = 0
    assert bench.drift_case(table, 0.5e-6, 2e-6)["lock_kept"] == 0
    assert bench.drift_case(table, 0.5e-6, 2e-6)["flagged"] == 0


def test_cold_start_with_calibration_failure_fails():
    time, ref, div = pair([0.0] * 40)
    table = {"time": time, "ref": ref, "div": div, "vdd": VDD, "cal_fail": (time > 50e-9).astype(int),
             "gear": np.full(time.size, 2), "lock": np.ones(time.size, int), "band": np.zeros(time.size, int),
             "trim": np.zeros(time.size, int), "vctrl": np.full(time.size, 0.35)}
    with pytest.raises(model.ModelError):
        bench.cold(table, 16, 150e-9)
    table["cal_fail"][:] = 0
    assert bench.cold(table, 16, 150e-9)["jitter_s"] == pytest.approx(0.0, abs=1e-13)


# ----------------------------------------------------------------------------
# Pump through the detector: gain and net charge at zero phase error by gear
# ----------------------------------------------------------------------------

def test_without_kick_fits_the_pulses_take_the_forced_currents():
    values = model.parameters(model.nominal(0.7))
    for code in range(model.GEARS):
        assert values[f"cp_pulse{code}"] == 1.0
        assert values[f"cp_inject{code}"] == 0.0


def test_overlap_current_spreads_the_offset_over_the_reset_pulse():
    # -4.8 fC over the 30 ps reset is -160 uA, a quarter of gear 1's 640 uA UP
    fits = model.nominal(0.7)
    fits["pump"]["pulse_gain"] = [640e-6, 160e-6, 40e-6, 40e-6]
    fits["pump"]["pulse_offset"] = [-4.8e-15, -1.2e-15, -0.3e-15, -0.3e-15]
    values = model.parameters(fits)
    assert values["cp_inject0"] == pytest.approx(-0.25)
    assert values["cp_inject2"] == pytest.approx(-0.25)
    fits["pump"]["pulse_offset"] = [9.6e-15, 2.4e-15, 0.6e-15, 0.6e-15]
    assert model.parameters(fits)["cp_inject1"] == pytest.approx(0.5)


def test_overlap_leaves_out_what_the_currents_give():
    # UP 2 uA above DN over the 30 ps overlap gives 120 aC of the offset itself
    fits = model.nominal(0.7)
    fits["pump"]["gear_up"] = [up + 2e-6 for up in fits["pump"]["gear_up"]]
    fits["pump"]["gear_dn"] = [dn - 2e-6 for dn in fits["pump"]["gear_dn"]]
    fits["pump"]["pulse_gain"] = list(np.add(fits["pump"]["gear_up"], fits["pump"]["gear_dn"]) / 2)
    fits["pump"]["pulse_offset"] = [120e-18] * 4
    values = model.parameters(fits)
    for code in range(model.GEARS):
        assert values[f"cp_pulse{code}"] == pytest.approx(1.0)
        assert values[f"cp_inject{code}"] == pytest.approx(0.0, abs=1e-9)


def test_pulse_scale_is_the_kick_gain_over_the_mean_forced_current():
    fits = model.nominal(0.7)
    fits["pump"]["pulse_gain"] = [600e-6, 160e-6, 44e-6, 44e-6]
    fits["pump"]["pulse_offset"] = [0.0] * 4
    values = model.parameters(fits)
    assert values["cp_pulse0"] == pytest.approx(600 / 640)
    assert values["cp_pulse1"] == pytest.approx(1.0)
    assert values["cp_pulse3"] == pytest.approx(1.1)


def test_overlap_offset_garbled_fails():
    fits = model.nominal(0.7)
    fits["pump"]["pulse_gain"] = [640e-6, 160e-6, 40e-6, 40e-6]
    fits["pump"]["pulse_offset"] = [float("nan")] * 4
    with pytest.raises(model.ModelError):
        model.parameters(fits)
    fits["pump"]["pulse_offset"] = [0.0] * 3
    with pytest.raises(model.ModelError):
        model.parameters(fits)
    fits["pump"]["pulse_offset"] = [0.0] * 4
    fits["pump"]["pulse_gain"] = [640e-6, -160e-6, 40e-6, 40e-6]
    with pytest.raises(model.ModelError):
        model.parameters(fits)


def test_kick_gain_or_offset_alone_fails():
    for present in ("pulse_gain", "pulse_offset"):
        fits = model.nominal(0.7)
        fits["pump"][present] = [0.0] * 4 if present == "pulse_offset" else [640e-6, 160e-6, 40e-6, 40e-6]
        with pytest.raises(model.ModelError):
            model.parameters(fits)


# ----------------------------------------------------------------------------
# Pump current over vctrl
# ----------------------------------------------------------------------------

def test_level_shapes_are_shares_of_the_middle_level():
    fits = model.nominal(0.7)
    fits["pump"]["level_up"] = [44e-6, 42e-6, 40e-6, 38e-6, 36e-6]
    fits["pump"]["level_dn"] = [30e-6, 35e-6, 40e-6, 41e-6, 42e-6]
    values = model.parameters(fits)
    assert values["cp_level0"] == pytest.approx(0.21)
    assert values["cp_level4"] == pytest.approx(0.49)
    assert values["cp_shape_up0"] == pytest.approx(1.1)
    assert values["cp_shape_up2"] == pytest.approx(1.0)
    assert values["cp_shape_dn0"] == pytest.approx(0.75)
    assert values["cp_shape_dn4"] == pytest.approx(1.05)


def test_level_shapes_garbled_fail():
    for change in (lambda pump: pump.update(level_vctrl=pump["level_vctrl"][::-1]),
                   lambda pump: pump.update(level_up=pump["level_up"][:4]),
                   lambda pump: pump.update(level_dn=[40e-6, 40e-6, 0.0, 40e-6, 40e-6]),
                   lambda pump: pump.pop("level_dn")):
        fits = model.nominal(0.7)
        change(fits["pump"])
        with pytest.raises(model.ModelError):
            model.parameters(fits)
