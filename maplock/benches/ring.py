# ----------------------------------------------------------------------------
# ring.py   ring band survey with div2 and outgate loads
# ----------------------------------------------------------------------------

import sys

import numpy as np

from maplock import ring, spice, wave

START = 0.1e-9
EDGE = 30e-12
SETTLE = 0.08e-9
BAND_SETTLE = 0.2e-9
CYCLES = 3.0
SOURCE = "1k"
CONTROL_SOURCE = "100"

# Band 0 at vctrl = vdd, set below the ring's own figure so that every
# segment holds three whole periods at the corner.
FASTEST = {"tt": 8.7e9, "ss": 5.6e9, "ff": 11.5e9}
BAND_RATIO = 1.079


def guess(corner):
    fastest = FASTEST.get(corner["name"], FASTEST["ss"])

    def estimate(band, vctrl):
        return fastest * BAND_RATIO ** -band * (0.78 + 0.22 * vctrl / corner["vdd"])
    return estimate


def max_step(corner):
    """50 steps a cycle at the ring's top, and never over 2 ps."""
    return min(2e-12, 1 / (50 * 1.3 * FASTEST.get(corner["name"], FASTEST["ff"])))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pwl(name, net, changes, first, source=SOURCE):
    """A PWL source stepping to each (time, value) with real edges, through a source resistor."""
    points = [f"0 {first:.5f}"]
    level = first
    for time, value in changes:
        if value == level:
            continue
        points.append(f"{time:.6e} {level:.5f}")
        points.append(f"{time + EDGE:.6e} {value:.5f}")
        level = value
    return "\n".join([f"V{name} {net}_src vss PWL({' '.join(points)})",
                      f"R{name} {net}_src {net} {source}"])


# The survey loads out with the clock input stages of div2 and outgate only,
# because the whole blocks make every time step several times dearer. The
# check run carries both blocks.
INPUT_LOADS = """Ndiv_p  din  out  vdd  vdd  pmos_lvt l=20n nfin=4
Ndiv_n  din  out  vss  vss  nmos_lvt l=20n nfin=4
Ngate_p gin  out  vdd  vdd  pmos_lvt l=20n nfin=2
Ngate_n gin  out  vss  vss  nmos_lvt l=20n nfin=2
Cw_din  din  vss  {cwire}
Cw_gin  gin  vss  {cwire}"""

BLOCK_LOADS = """Xdiv  out vdd half halfb vdd vss div2
Xgate out vdd gated vdd vss outgate
Cload gated vss 20f"""


def deck(title, segments, loads, stop, step, table):
    vdd = spice.corner()["vdd"]
    body = [pwl("ctl", "vctrl", [(START + s[3], s[2]) for s in segments], segments[0][2], CONTROL_SOURCE),
            pwl("en", "en", [(START / 2, vdd)], 0.0)]
    for bit in (3, 2, 1, 0):
        changes = [(START + s[3], vdd if s[0] >> bit & 1 else 0.0) for s in segments]
        body.append(pwl(f"b{bit}", f"band{bit}", changes, 0.0))
    return "\n".join([
        f"* {title}",
        spice.includes(),
        "Vdd   vdd   vss  {vdd}",
        "Vss   vss   0    0",
        "Vring vring vss  {vdd}",
        *body,
        "Xring vctrl band3 band2 band1 band0 en out outb vring vss ring",
        loads,
        ".option method=trap",
        ".save v(out) i(vring)",
        f".tran 1p {stop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        f"wrdata {table} v(out) i(vring)",
        ".endc",
        ".end"])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    where = spice.folder("ring")

    # Band survey
    segments = ring.schedule(vdd, guess(corner), SETTLE, CYCLES, BAND_SETTLE)
    stop = START + segments[-1][4]
    spice.run(deck("ring band survey", segments, INPUT_LOADS, stop, max_step(corner), "survey.txt"), where, "survey")
    data = spice.read_table(where / "survey.txt", ["out", "supply"])
    spice.ended(data, stop)
    shifted = [(b, l, v, START + t0, START + t1) for b, l, v, t0, t1 in segments]
    table = ring.segment_frequencies(data["time"], data["out"], shifted, vdd, SETTLE)
    results = ring.figures(table, vdd)

    # Top and lock point with div2 and outgate
    band, vlock = results["band_20"], results["vlock_20"]
    estimate = guess(corner)
    checks = []
    time = 0.0
    for band_code, level, volts in ((0, "top", vdd), (band, "pre", vlock)):
        length = BAND_SETTLE + 2 * CYCLES / estimate(band_code, volts)
        checks.append((band_code, level, volts, time, time + length))
        time += length
    stop = START + time
    spice.run(deck("ring top and lock point", checks, BLOCK_LOADS, stop, 1e-12, "check.txt"), where, "check")
    data = spice.read_table(where / "check.txt", ["out", "supply"])
    spice.ended(data, stop)
    top, lock = [(b, l, v, START + t0, START + t1) for b, l, v, t0, t1 in checks]
    inside = data["time"] <= top[4]
    results["f_top_ghz"] = wave.frequency(data["time"][inside], data["out"][inside], vdd / 2,
                                          start=top[3] + BAND_SETTLE, edges=3) / 1e9
    results["f_lock_ghz"] = wave.frequency(data["time"], data["out"], vdd / 2, start=lock[3] + BAND_SETTLE, edges=3) / 1e9
    results["power_mw"] = ring.segment_power(data["time"], data["supply"], vdd, lock[3] + BAND_SETTLE, lock[4]) * 1e3

    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "step_pct", "floor_pct", "kvco_ratio",
                 "f_top_ghz", "f_lock_ghz", "power_mw", "vlock_20", "band_20"):
        spice.figure(name, results[name])
    for level in ring.LEVELS:
        print(f"# {level:<5s} " + " ".join(f"{f / 1e9:6.3f}" for f in table[level]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ring.RingError, wave.WaveError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
