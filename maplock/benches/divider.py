# ----------------------------------------------------------------------------
# divider.py   ring top, div2 and counter speed and ratios
# ----------------------------------------------------------------------------

import resource
import sys

from maplock import divider, spice, wave

RATIO_CHECK = 6e9
SWEEP_FACTOR = 2.0
HALVINGS = 2
PERIODS = 3
EDGE = 30e-12
STEP = 3.3e-12
STEPS_A_CYCLE = 25
FINE_STEP = 2e-12
FINE_STEPS_A_CYCLE = 50
RING_SETTLE = 1.0e-9
RING_STOP = 2.5e-9


def step(frequency, fine=False):
    """25 steps a cycle and never over 3.3 ps, or for a repeated run 50 and 2 ps.

    The step is rounded to four digits. A step that divides the period
    exactly brings the solver to within a rounding error of the clock's
    breakpoints, where it stops with a time step too small."""
    if fine:
        return float(f"{min(FINE_STEP, 1 / (FINE_STEPS_A_CYCLE * frequency)):.3e}")
    return float(f"{min(STEP, 1 / (STEPS_A_CYCLE * frequency)):.3e}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Ring top
# ----------------------------------------------------------------------------

def ring_top(where, vdd):
    spice.run(spice.bench_deck("divider_ring", {"stop": RING_STOP}), where, "divider_ring")
    data = spice.read_table(where / "divider_ring.txt", ["out"])
    spice.ended(data, RING_STOP)
    return divider.even_frequency(data["time"], data["out"], vdd / 2, RING_SETTLE)


# ----------------------------------------------------------------------------
# Clock-fed runs
# ----------------------------------------------------------------------------

def ratio_values(frequency, ratios, periods=PERIODS, fine=False):
    """Parameters of benches/divider_ratios.sp and the segments they make."""
    rows, gap = divider.segments(frequency, ratios, periods)
    period = 1 / frequency
    # The clock's edge is rounded as the step is.
    rise = float(f"{min(EDGE, period / 4):.3e}")
    values = {"freq": frequency, "rise": rise, "step": step(frequency, fine),
              "stop": rows[-1][2], "gap": gap, "enable": 2 * period}
    for index in range(divider.SEGMENTS):
        release, ratio, _ = rows[min(index, len(rows) - 1)]
        if index >= len(rows):
            release = rows[-1][2] + (index - len(rows) + 1) * (gap + 2 * EDGE + period)
        values[f"s{index + 1}"] = release
        values[f"r{index + 1}"] = ratio
    return values, rows


def ratio_run(frequency, ratios, where, name, vdd):
    """Every ratio from its own reset in one run, as (counts right, first division right).

    A 6 GHz run at 5 ps steps diverged as en rose and stopped there, so a run
    that fails or stops early is repeated once at the fine step."""
    for fine in (False, True):
        values, rows = ratio_values(frequency, ratios, fine=fine)
        deck = spice.bench_deck("divider_ratios", values).replace("divider_ratios.txt", f"{name}.txt")
        try:
            spice.run(deck, where, name)
            data = spice.read_table(where / f"{name}.txt", ["in", "q", "div"])
            spice.ended(data, values["stop"])
            break
        except spice.SimulationError:
            if fine:
                raise
            # With the solver's message in the output, signoff took the ff run
            # as failed, so only the repetition is reported.
            print(f"# {name} repeated at {step(frequency, True) * 1e12:.3g} ps steps", file=sys.stderr, flush=True)
    return {row[1]: divider.segment_result(data["time"], data["in"], data["q"], data["div"], vdd / 2, row, PERIODS)
            for row in rows}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    since = cpu_seconds()
    vdd = spice.corner()["vdd"]
    where = spice.folder("divider")

    # Ring top
    top = ring_top(where, vdd)
    spice.figure("f_top_ghz", top / 1e9)

    # Ratios at 6 GHz
    ratios = sorted(divider.RATIOS, reverse=True)
    checked = ratio_run(RATIO_CHECK, ratios, where, "ratios", vdd)
    ratio_errors = sum(not right for right, _ in checked.values())
    spice.figure("ratio_errors", ratio_errors)
    spice.figure("start_errors", sum(not started for _, started in checked.values()))

    # Speed sweep
    # The sweep is steered by the highest ratio alone, and every other ratio
    # is then run at the frequency found. Should one of them fail there, the
    # sweep is run again with every ratio at every frequency it passes.
    first, others = ratios[0], ratios[1:]
    passed = {(RATIO_CHECK, ratio): right for ratio, (right, _) in checked.items()}
    runs = []

    def result(frequency, wanted):
        missing = [ratio for ratio in wanted if (frequency, ratio) not in passed]
        if missing:
            runs.append(frequency)
            name = f"sweep{len(runs)}"
            for ratio, (right, _) in ratio_run(frequency, missing, where, name, vdd).items():
                passed[(frequency, ratio)] = right
        return all(passed[(frequency, ratio)] for ratio in wanted)

    def steered(frequency):
        verdict = result(frequency, [first])
        print(f"# {frequency / 1e9:7.3f} GHz, N = {first}: {'pass' if verdict else 'fail'}", flush=True)
        return verdict

    def every(frequency):
        verdict = result(frequency, [first]) and result(frequency, others)
        print(f"# {frequency / 1e9:7.3f} GHz, every N: {'pass' if verdict else 'fail'}", flush=True)
        return verdict

    fmax = divider.highest_passing(steered, RATIO_CHECK, SWEEP_FACTOR, halvings=HALVINGS)
    if not every(fmax):
        fmax = divider.highest_passing(every, RATIO_CHECK, SWEEP_FACTOR, halvings=HALVINGS)

    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("headroom_pct", divider.headroom_pct(fmax, top))
    spice.figure("divider_cpu_minutes", (cpu_seconds() - since) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, divider.DividerError, wave.WaveError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
