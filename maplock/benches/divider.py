# ----------------------------------------------------------------------------
# divider.py   ring top, div2 and counter speed and ratios
# ----------------------------------------------------------------------------

import sys

from maplock import divider, spice, wave

EDGE = 30e-12
RATIO_CHECK = 6e9
SWEEP_FACTOR = 2.0
RELEASE_PERIODS = 5.5
MARGIN_PERIODS = 6
RING_RATIO = 16
RING_SETTLE = 0.3e-9
RING_RELEASE = 0.5e-9

# Lowest expected ring top at each corner. It sets the run length and step.
RING_FLOOR = {"tt": 9.0e9, "ss": 5.0e9, "ff": 11.0e9}


def step(frequency):
    """50 steps a cycle, and never over 2 ps. The count needs no finer step, and edges are refined by the solver."""
    return min(2e-12, 1 / (50 * frequency))


def bits(ratio):
    count = ratio // 2
    return ["vdd" if count >> bit & 1 else "vss" for bit in (3, 2, 1, 0)]


def kit_inverter(name, output, source):
    return (f"N{name}p {output} {source} vdd vdd pmos_lvt l=20n nfin=3\n"
            f"N{name}n {output} {source} vss vss nmos_lvt l=20n nfin=3")


def wires(*nets):
    return "\n".join(f"Cw_{net} {net} vss {{cwire}}" for net in nets)


def chain(ratio):
    """Clock driver, div2, counter, the clk_q div2 and a kit inverter standing in for the PFD input."""
    return "\n".join([
        kit_inverter("drva", "c1", "src"),
        kit_inverter("drvb", "in", "c1"),
        "Xhalf in en q qb vdd vss div2",
        "Xquad q en cq cqb vdd vss div2",
        f"Xcount q {' '.join(bits(ratio))} rst div vdd vss counter",
        kit_inverter("pfd", "pfdin", "div"),
        wires("c1", "in", "en", "rst", "cq", "cqb", "pfdin")])


def control(name, net, low_to_high, at, vdd):
    """A PWL edge through a kit inverter, so the source is inverted."""
    first, last = (vdd, 0) if low_to_high else (0, vdd)
    return (f"V{name} {net}_src vss PWL(0 {first} {at - EDGE / 2:.6e} {first} {at + EDGE / 2:.6e} {last})\n"
            + kit_inverter(name, net, f"{net}_src"))


# ----------------------------------------------------------------------------
# Clock-fed run
# ----------------------------------------------------------------------------

def clock_run(frequency, ratio, where, name):
    """One ratio from a pulse source through two kit inverters."""
    vdd = spice.corner()["vdd"]
    period = 1 / frequency
    edge = min(EDGE, period / 4)
    release = RELEASE_PERIODS * period
    stop = release + (ratio * (divider.PERIODS + 1) + MARGIN_PERIODS) * period
    deck = "\n".join([
        f"* divider at {frequency / 1e9:.4g} GHz, N = {ratio}",
        spice.includes(),
        "Vdd  vdd  vss  {vdd}",
        "Vss  vss  0    0",
        f"Vclk src  vss  PULSE(0 {{vdd}} {period / 2:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})",
        control("en", "en", True, 2 * period, vdd),
        control("rst", "rst", False, release, vdd),
        chain(ratio),
        ".option method=trap",
        ".save v(in) v(q) v(div)",
        f".tran {step(frequency):.3e} {stop:.6e} 0 {step(frequency):.3e}",
        ".control",
        "run",
        f"wrdata {name}.txt v(in) v(q) v(div)",
        ".endc",
        ".end"])
    spice.run(deck, where, name)
    data = spice.read_table(where / f"{name}.txt", ["in", "q", "div"])
    spice.ended(data, stop)
    return data, release


def ratio_result(data, release, vdd, ratio):
    """Whether every div period is N input periods, and whether div first rises after M counter clocks."""
    time = data["time"]
    right = divider.counts_right(time, data["in"], data["div"], vdd / 2, ratio)
    first = divider.first_count(time, data["q"], data["div"], vdd / 2, release)
    return right, first == ratio // 2


# ----------------------------------------------------------------------------
# Ring-fed run
# ----------------------------------------------------------------------------

def ring_run(where, corner):
    """Ring at band 0 with vctrl at vdd, loaded by div2, the counter at N = 16 and the output gate's clock input."""
    vdd = corner["vdd"]
    floor = RING_FLOOR.get(corner["name"], min(RING_FLOOR.values()))
    stop = RING_RELEASE + (RING_RATIO * (divider.PERIODS + 1) + MARGIN_PERIODS) / floor
    deck = "\n".join([
        "* ring top driving the dividers",
        spice.includes(),
        "Vdd   vdd   vss  {vdd}",
        "Vss   vss   0    0",
        "Vctl  vctrl_src vss {vdd}",
        "Rctl  vctrl_src vctrl 100",
        control("en", "en", True, 50e-12, vdd),
        control("rst", "rst", False, RING_RELEASE, vdd),
        "Xring vctrl vss vss vss vss en out outb vdd vss ring",
        "Ngatep gin out vdd vdd pmos_lvt l=20n nfin=2",
        "Ngaten gin out vss vss nmos_lvt l=20n nfin=2",
        "Xhalf out en q qb vdd vss div2",
        "Xquad q en cq cqb vdd vss div2",
        f"Xcount q {' '.join(bits(RING_RATIO))} rst div vdd vss counter",
        kit_inverter("pfd", "pfdin", "div"),
        wires("gin", "en", "rst", "cq", "cqb", "pfdin"),
        ".option method=trap",
        ".save v(out) v(q) v(div)",
        f".tran {step(1.5 * floor):.3e} {stop:.6e} 0 {step(1.5 * floor):.3e}",
        ".control",
        "run",
        "wrdata ring.txt v(out) v(q) v(div)",
        ".endc",
        ".end"])
    spice.run(deck, where, "ring")
    data = spice.read_table(where / "ring.txt", ["out", "q", "div"])
    spice.ended(data, stop)
    time = data["time"]
    top = wave.frequency(time, data["out"], vdd / 2, start=RING_SETTLE)
    right = divider.counts_right(time, data["out"], data["div"], vdd / 2, RING_RATIO)
    first = divider.first_count(time, data["q"], data["div"], vdd / 2, RING_RELEASE)
    return top, right and first == RING_RATIO // 2


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    where = spice.folder("divider")

    # Ring top
    top, ring_right = ring_run(where, corner)

    # Ratios at 6 GHz
    checked = {}
    for ratio in divider.RATIOS:
        data, release = clock_run(RATIO_CHECK, ratio, where, f"ratio{ratio}")
        checked[ratio] = ratio_result(data, release, vdd, ratio)
    ratio_errors = sum(not right for right, _ in checked.values())
    start_errors = sum(not started for _, started in checked.values())

    spice.figure("f_top_ghz", top / 1e9)
    spice.figure("ring_count_errors", 0 if ring_right else 1)
    spice.figure("ratio_errors", ratio_errors)
    spice.figure("start_errors", start_errors)

    # Speed sweep
    runs = {RATIO_CHECK: ratio_errors == 0}

    def passes(frequency):
        if frequency not in runs:
            runs[frequency] = True
            for ratio in sorted(divider.RATIOS, reverse=True):
                data, release = clock_run(frequency, ratio, where, f"sweep{len(runs)}_{ratio}")
                # Above its speed div2 may stop toggling, which fails the count
                # here; only the 6 GHz runs also check the start.
                if not divider.counts_right(data["time"], data["in"], data["div"], vdd / 2, ratio):
                    runs[frequency] = False
                    break
        print(f"# {frequency / 1e9:7.3f} GHz {'pass' if runs[frequency] else 'fail'}", flush=True)
        return runs[frequency]

    fmax = divider.highest_passing(passes, RATIO_CHECK, SWEEP_FACTOR, halvings=2)

    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("headroom_pct", divider.headroom_pct(fmax, top))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, divider.DividerError, wave.WaveError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
