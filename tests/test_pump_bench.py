# ----------------------------------------------------------------------------
# test_pump_bench.py   breakpoint trains and run windows of the pump bench
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from maplock import spice
from maplock.benches import pump as bench

TRAIN = re.compile(r"^Vtick\d+ tick\d+ 0 PULSE\(0 1 (\S+) (\S+)p \S+ \S+ (\S+)p (\d+)\)$", re.M)


@pytest.fixture
def corner(monkeypatch):
    for name, value in {"corner": "tt", "vdd": "0.7", "temp": "25", "rscale": "1", "cscale": "1",
                        "cwire": "1.5e-16"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def trains(text):
    """(first breakpoint, gap, last breakpoint) of each train."""
    found = []
    for start, gap, period, count in TRAIN.findall(text):
        start, gap, period, count = float(start), float(gap) * 1e-12, float(period) * 1e-12, int(count)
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

def test_rising_edge_gets_fine_then_coarse_breakpoints():
    found = trains(bench.ticks(bench.clock_events([3e-9])[:1]))
    assert len(found) == 2
    (fine_start, fine_gap, fine_stop), (coarse_start, coarse_gap, coarse_stop) = found
    assert (fine_start, fine_gap) == (pytest.approx(3e-9 - bench.LEAD), pytest.approx(4e-12))
    assert 3.3e-9 <= fine_stop < 3.3e-9 + 16e-12
    assert coarse_start == pytest.approx(3.3e-9)
    assert coarse_gap == pytest.approx(16e-12)
    assert 3.4e-9 <= coarse_stop < 3.4e-9 + 64e-12


def test_event_with_no_fine_span_gets_coarse_breakpoints_only():
    found = trains(bench.ticks([bench.release_event()]))
    assert len(found) == 1
    start, gap, stop = found[0]
    assert start == pytest.approx(bench.RELEASE - 20e-12)
    assert gap == pytest.approx(16e-12)
    assert stop >= bench.RELEASE + 400e-12


def test_close_edges_share_one_fine_train():
    # the reference and divided edges of one cycle, 10 ps apart, in either order
    events = bench.clock_events([3e-9]) + bench.clock_events([3.01e-9])
    found = trains(bench.ticks(events))
    assert found == trains(bench.ticks(events[::-1]))
    fine = [train for train in found if train[1] == pytest.approx(4e-12)]
    assert len(fine) == 2
    assert fine[0][0] == pytest.approx(3e-9 - bench.LEAD)
    assert fine[0][2] >= 3.31e-9


def test_fine_breakpoints_cover_the_charge_of_every_cycle():
    refs = [3e-9, 7e-9]
    divs = [2.99e-9, 7.01e-9]
    times = breakpoints(bench.ticks(bench.clock_events(refs + divs) + [bench.release_event()]))
    for edge in refs:
        inside = times[(times >= edge) & (times <= edge + 280e-12)]
        assert np.max(np.diff(inside)) <= 4e-12 * (1 + 1e-6)
    quiet = times[(times > 3.5e-9) & (times < 4.9e-9)]
    assert quiet.size == 0


def test_coarse_span_inside_a_fine_one_adds_nothing():
    edge = (2.98e-9, 3.3e-9, 3.4e-9)
    both = bench.ticks([edge, (3.05e-9, 3.1e-9, 3.2e-9)])
    assert trains(both) == trains(bench.ticks([edge]))


def test_outside_cuts_covered_parts():
    assert bench.outside([0, 10], [[2, 3], [5, 12]]) == [[0, 2], [3, 5]]
    assert bench.outside([4, 6], [[0, 10]]) == []


# ----------------------------------------------------------------------------
# Run windows
# ----------------------------------------------------------------------------

def test_sweep_samples_each_cycle_a_quarter_period_before_its_edge(corner):
    text, samples, stop = bench.sweep_deck("* netlist", bench.TOPS, "seed1", bench.SHORT)
    assert samples == pytest.approx([2e-9, 6e-9, 10e-9])
    assert stop == pytest.approx(10.01e-9)
    assert re.search(r"(?m)^tran 1p 1\.001e-08 0 2e-10$", text)
    assert "wrdata seed1.txt" in text
    assert "PWL(0 0.7 2.990000e-09 0.7 3.020000e-09 0" in text
    assert re.search(r"(?m)^\.option method=trap klu rshunt=1e12$", text)


def test_ripple_run_ends_with_its_second_measured_cycle(corner):
    text, start, stop = bench.ripple_deck("* netlist", bench.TOPS, 6e-12)
    assert start == pytest.approx(6e-9)
    assert stop == pytest.approx(start + 2 * bench.PERIOD + 10e-12)
    assert re.search(r"(?m)^tran 1p 1\.401e-08 0 2e-11$", text)
    assert "1.100600e-08" in text
    assert re.search(r"(?m)^\.option method=trap\s*$", text)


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
