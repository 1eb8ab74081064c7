# ----------------------------------------------------------------------------
# test_pump_bench.py   breakpoint trains and run windows of the pump bench
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from maplock import pump, spice
from maplock.benches import pump as bench

SUFFIX = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([pn])\b", re.I)
SCALE  = {"p": "e-12", "n": "e-9"}


@pytest.fixture
def corner(monkeypatch):
    for name, value in {"corner": "tt", "vdd": "0.7", "temp": "25", "rscale": "1", "cscale": "1",
                        "cwire": "1.5e-16"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def value(text, params):
    """A deck value or {expression}, evaluated as ngspice would."""
    text = SUFFIX.sub(lambda match: match[1] + SCALE[match[2].lower()], text.strip().strip("{}"))
    return float(eval(text, {"min": min, "max": max, "ceil": math.ceil}, params))


def trains(text):
    """(first breakpoint, gap, last breakpoint) of each breakpoint train of a deck."""
    params = {}
    for name, raw in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", text):
        params[name] = value(raw, params)
    found = []
    for line in re.findall(r"(?m)^Vtick\d+\s+tick\d+\s+0\s+PULSE\((.*)\)$", text):
        _, _, start, rise, fall, width, period, count = re.findall(r"\{[^}]*\}|\S+", line)
        start, gap, period, count = (value(item, params) for item in (start, rise, period, count))
        assert value(fall, params) == value(width, params) == gap
        assert period == pytest.approx(4 * gap)
        found.append((start, gap, start + count * period))
    return sorted(found)


def breakpoints(text):
    times = []
    for start, gap, stop in trains(text):
        times += list(np.arange(start, stop + gap / 2, gap))
    return np.array(sorted(times))


# ----------------------------------------------------------------------------
# Breakpoint trains
# ----------------------------------------------------------------------------

def test_seed_deck_breakpoints_of_a_known_sweep(corner):
    # the layout the bench used when it wrote its trains itself
    text, _, _ = bench.sweep_deck("* netlist", "seed1", bench.SHORT, "pump_seed")
    expected = [(1.48e-9, 16, 7), (2.97e-9, 4, 21), (3.3e-9, 16, 2), (4.97e-9, 4, 5), (5.04e-9, 16, 1),
                (6.98e-9, 4, 21), (7.31e-9, 16, 2), (8.98e-9, 4, 5), (9.05e-9, 16, 1)]
    found = trains(text)
    assert len(found) == len(expected)
    for (start, gap, stop), (first, spacing, count) in zip(found, expected):
        assert start == pytest.approx(first, abs=1e-16)
        assert gap == pytest.approx(spacing * 1e-12)
        assert stop == pytest.approx(first + count * 4 * spacing * 1e-12, abs=1e-16)


def test_fine_breakpoints_cover_the_charge_of_every_cycle(corner):
    text, samples, stop = bench.sweep_deck("* netlist", "nominal", bench.OFFSETS)
    times = breakpoints(text)
    for rise in [bench.FIRST + index * bench.PERIOD for index in range(3)]:
        inside = times[(times >= rise - 15e-12) & (times <= rise + 300e-12)]
        assert np.max(np.diff(inside)) <= 4e-12 * (1 + 1e-6)
        late = times[(times > rise + 300e-12) & (times <= rise + 400e-12)]
        assert late.size and np.max(np.diff(late)) <= 16e-12 * (1 + 1e-6)
        assert not np.any((times > rise + 500e-12) & (times < rise + bench.PERIOD / 2 - 100e-12))
    released = times[(times >= bench.RELEASE) & (times <= bench.RELEASE + 400e-12)]
    assert np.max(np.diff(released)) <= 16e-12 * (1 + 1e-6)


def test_seed_deck_windows_follow_whichever_clock_leads(corner):
    refs, divs = [3e-9, 7e-9], [2.99e-9, 7.01e-9]
    one = spice.bench_deck("pump_seed", bench.edges(refs, divs), include="* netlist")
    other = spice.bench_deck("pump_seed", bench.edges(divs, refs), include="* netlist")
    assert trains(one) == trains(other)


def test_edges_too_far_apart_fail():
    assert bench.edges([3e-9, 7e-9], [3e-9, 7.9e-9])["div2"] == pytest.approx(7.9e-9)
    with pytest.raises(pump.PumpError):
        bench.edges([3e-9, 7e-9], [3e-9, 5.9e-9])
    with pytest.raises(pump.PumpError):
        bench.edges([3e-9, 3e-9], [3e-9, 3e-9])
    with pytest.raises(pump.PumpError):
        bench.edges([1.6e-9], [1.6e-9])
    with pytest.raises(pump.PumpError):
        bench.edges([3e-9, 7e-9], [3e-9])


def test_deck_without_its_output_fails():
    with pytest.raises(spice.SimulationError):
        spice.own_output("* deck\nwrdata other.txt v(vctrl)\n", "pump_seed", "seed1")


# ----------------------------------------------------------------------------
# Run windows
# ----------------------------------------------------------------------------

def test_sweep_samples_each_cycle_a_quarter_period_before_its_edge(corner):
    text, samples, stop = bench.sweep_deck("* netlist", "seed1", bench.SHORT, "pump_seed")
    assert samples == pytest.approx([2e-9, 6e-9, 10e-9])
    assert stop == pytest.approx(10.01e-9)
    assert re.search(r"(?m)^\.param div1    = 2\.99e-09$", text)
    assert re.search(r"(?m)^\.param stop    = 1\.001e-08$", text)
    assert re.search(r"(?m)^\.param step    = 2e-10$", text)
    assert re.search(r"(?m)^wrdata seed1\.txt ", text)
    assert re.search(r"(?m)^\.option method=trap klu rshunt=1e12$", text)


def test_seed_deck_refuses_a_third_cycle(corner):
    with pytest.raises(spice.SimulationError):
        bench.sweep_deck("* netlist", "seed1", bench.OFFSETS, "pump_seed")


def test_ripple_run_ends_with_its_second_measured_cycle(corner):
    text, start, stop = bench.ripple_deck("* netlist", 6e-12)
    assert start == pytest.approx(6e-9)
    assert stop == pytest.approx(start + 2 * bench.PERIOD + 10e-12)
    assert re.search(r"(?m)^\.param div3    = 1\.1006e-08$", text)
    assert re.search(r"(?m)^\.param step    = 2e-11$", text)
    assert re.search(r"(?m)^wrdata ripple\.txt ", text)
    assert re.search(r"(?m)^\.option method=trap$", text)


def write_run(where, name, stop, points=200):
    time = np.linspace(0, stop, points)
    vctrl = 0.35 + 1e-4 * np.sin(2 * np.pi * bench.FREF * time)
    table = np.column_stack([time, vctrl, time, vctrl])
    np.savetxt(where / f"{name}.txt", table)


def test_ripple_of_a_known_sine(corner, tmp_path):
    write_run(tmp_path, "ripple", 14.01e-9, 20001)
    assert bench.ripple(tmp_path, 6e-9, 14.01e-9) == pytest.approx(1e-4, rel=1e-3)


def test_missing_run_fails(corner, tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.zero_charge(tmp_path, "seed3", bench.SHORT, [2e-9, 6e-9, 10e-9], 10.01e-9)


def test_run_that_stopped_early_fails(corner, tmp_path):
    write_run(tmp_path, "seed3", 9.0e-9)
    with pytest.raises(spice.SimulationError):
        bench.zero_charge(tmp_path, "seed3", bench.SHORT, [2e-9, 6e-9, 10e-9], 10.01e-9)


def write_charges(where, name, charges):
    """A run whose filter gains the given charge in each cycle of the sweep."""
    time = np.linspace(0, 10.01e-9, 1002)
    steps = np.concatenate([[0.0], np.cumsum(charges)])
    q = np.interp(time, [2e-9, 6e-9, 10e-9], steps)
    vctrl = 0.35 + q / (bench.CP + bench.CZ)
    np.savetxt(where / f"{name}.txt", np.column_stack([time, vctrl, time, vctrl]))


def test_zero_charge_of_known_cycles(corner, tmp_path):
    # -100 aC at -10 ps and +400 aC at +10 ps cross zero at -6 ps
    write_charges(tmp_path, "seed3", [-100e-18, 400e-18])
    offset = bench.zero_charge(tmp_path, "seed3", bench.SHORT, [2e-9, 6e-9, 10e-9], 10.01e-9)
    assert offset == pytest.approx(-6e-12, rel=1e-6)


def test_zero_charge_of_swapped_cycles_fails(corner, tmp_path):
    write_charges(tmp_path, "seed3", [400e-18, -100e-18])
    with pytest.raises(ValueError):
        bench.zero_charge(tmp_path, "seed3", bench.SHORT, [2e-9, 6e-9, 10e-9], 10.01e-9)
