# ----------------------------------------------------------------------------
# test_detector.py   the model's detector, run in ngspice
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from maplock import spice, wave

CASE = spice.ROOT / "tests" / "cases" / "detector_clear_race.sp"
VDD = 0.7


def pulses(folder):
    """(rise, fall) of UP and DN after 4 ns, and both levels during the clear."""
    title, _, body = CASE.read_text().partition("\n")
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
