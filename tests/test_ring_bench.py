# ----------------------------------------------------------------------------
# test_ring_bench.py   ring bench scheduling, steps and deck options
# ----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from maplock import ring, spice
from maplock.benches import ring as bench

VDD = 0.7
CORNER = {"name": "tt", "vdd": VDD}


def row(band):
    """Made-up frequencies of one band at the survey's levels, band 0 fastest."""
    pre = 7e9 / 1.06 ** band
    return [1.07 * pre, pre, 0.92 * pre, 0.86 * pre]


# ----------------------------------------------------------------------------
# Survey order
# ----------------------------------------------------------------------------

def test_survey_runs_the_slowest_band_first_and_keeps_the_table_in_order(monkeypatch, tmp_path):
    calls = []

    def survey_band(where, corner, band):
        calls.append(band)
        return row(band)
    monkeypatch.setattr(bench, "survey_band", survey_band)
    with ThreadPoolExecutor(max_workers=1) as pool:
        table = bench.survey(tmp_path, CORNER, pool)
    assert calls == list(range(ring.BANDS - 1, -1, -1))
    for index, level in enumerate(ring.LEVELS):
        assert table[level] == pytest.approx([row(band)[index] for band in range(ring.BANDS)])
    assert table["pre"][0] > table["pre"][-1]


def test_failed_band_stops_the_survey(monkeypatch, tmp_path):
    def survey_band(where, corner, band):
        if band == 9:
            raise spice.SimulationError("band 9 stopped")
        return row(band)
    monkeypatch.setattr(bench, "survey_band", survey_band)
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(spice.SimulationError):
        bench.survey(tmp_path, CORNER, pool)


# ----------------------------------------------------------------------------
# Whole bench on made-up runs
# ----------------------------------------------------------------------------

def fake_bench(monkeypatch, tmp_path, lock=None):
    monkeypatch.setattr(spice, "corner", lambda: dict(CORNER))
    monkeypatch.setattr(spice, "folder", lambda name: tmp_path)
    monkeypatch.setattr(bench, "survey_band", lambda where, corner, band: row(band))
    monkeypatch.setattr(bench, "top", lambda where, corner: 8.1e9)
    monkeypatch.setattr(bench, "lock", lock or (lambda where, corner, ratio, band, vguess:
                                                (vguess, 0.7, ratio * ring.REFERENCE, 3.9e-3)))


def test_bench_prints_every_figure_from_its_runs(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path)
    bench.main()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(figures["f_top_ghz"]) == pytest.approx(8.1)
    assert float(figures["f_lock_ghz"]) == pytest.approx(5.0)
    assert float(figures["power_mw"]) == pytest.approx(3.9)
    assert float(figures["kvco_n24"]) == pytest.approx(0.7)
    assert float(figures["f_high_ghz"]) == pytest.approx(7.49)
    assert "ring_cpu_minutes" in figures


def test_failed_lock_run_stops_the_bench(monkeypatch, tmp_path, capsys):
    def lock(where, corner, ratio, band, vguess):
        if ratio == 20:
            raise ring.RingError("the ring's frequency does not rise with vctrl about the lock point")
        return vguess, 0.7, ratio * ring.REFERENCE, 3.9e-3
    fake_bench(monkeypatch, tmp_path, lock)
    with pytest.raises(ring.RingError):
        bench.main()
    assert "kvco_n16" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Steps and start
# ----------------------------------------------------------------------------

def test_check_decks_take_the_corner_ceiling():
    values, _ = bench.check_values(10, [0.26, 0.31, 0.36], 3.8e9, bench.CHECK_CYCLES)
    assert values["step"] == bench.MAX_STEP
    values, _ = bench.check_values(10, [0.26, 0.31, 0.36], 3.8e9, bench.CHECK_CYCLES, bench.CEILING["ff"])
    assert values["step"] == 2.4e-12
    values, _ = bench.check_values(0, [VDD] * 3, 8e9, bench.TOP_CYCLES / 3, bench.CEILING["ff"])
    assert values["step"] == pytest.approx(1 / (50 * 1.3 * 8e9), rel=1e-3)


def test_first_level_stays_as_far_from_en_as_before():
    assert bench.START - bench.ENABLE == pytest.approx(0.2e-9, rel=1e-9)
    dwells = ring.dwells(VDD, bench.guess(CORNER), 3, bench.SETTLE, bench.CYCLES)
    assert bench.starts(dwells)[0] == bench.START
    for name in ("ring_band", "ring_check"):
        deck = spice.bench_deck(name, {"enable": bench.ENABLE, "start": bench.START}, include="")
        assert ".param enable = 2e-11" in deck
        assert "PWL(0 0 {enable} 0 {enable + edge} {vdd})" in deck


def test_decks_keep_the_solver_options_that_hold_the_figures():
    for name in ("ring_band", "ring_check"):
        deck = spice.bench_deck(name, include="")
        options = re.findall(r"(?im)^\.option\s+(.*)$", deck)
        assert options == ["method=trap rshunt=1e11 gminsteps=0 abstol=1e-10"]
        shunt = float(re.search(r"rshunt=(\S+)", options[0])[1])
        assert shunt > 1e10
        assert "reltol" not in options[0]

