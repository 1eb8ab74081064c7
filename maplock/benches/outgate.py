# ----------------------------------------------------------------------------
# outgate.py   ring and output gate through standby
# ----------------------------------------------------------------------------

import sys

import numpy as np

from maplock import outgate, spice, wave

TARGET = 5e9
PHASES = 4
WINDOW = 0.20
START = 0.1e-9
SURVEY_STOP = 3.0e-9
STEP = 2e-12
RING_OFF = 0.3e-9
EDGE = 30e-12


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def driver(name, events, vdd, high=False):
    """PWL stimulus with 30 ps edges through a kit-sized inverter onto net name.

    name starts low, or high if asked, and toggles at each time in events.
    """
    level = 0.0 if high else vdd
    points = [f"0 {level:.4f}"]
    for time in events:
        points.append(f"{time:.6e} {level:.4f}")
        level = vdd - level
        points.append(f"{time + EDGE:.6e} {level:.4f}")
    return "\n".join([
        f"V{name} {name}_src vss PWL({' '.join(points)})",
        f"N{name}_p {name} {name}_src vdd vdd pmos_lvt l=20n nfin=3",
        f"N{name}_n {name} {name}_src vss vss nmos_lvt l=20n nfin=3",
        f"Cw_{name} {name} vss {{cwire}}"])


def ring(tag, band, vctrl, ring_en):
    """One ring with its band tied off and vctrl fed like the loop filter."""
    bits = " ".join("vdd" if band >> bit & 1 else "vss" for bit in (3, 2, 1, 0))
    return "\n".join([
        f"Vctl{tag} ctl{tag} vss {vctrl:.5f}",
        f"Rctl{tag} ctl{tag} vctrl{tag} {{6.85k*rscale}}",
        f"Cctl{tag} vctrl{tag} vss {{1.46p*cscale}}",
        f"Xring{tag} vctrl{tag} {bits} {ring_en} clk{tag} clkb{tag} vdd vss ring",
        f"Ndum{tag}_p dum{tag} clkb{tag} vdd vdd pmos_lvt l=20n nfin=4",
        f"Ndum{tag}_n dum{tag} clkb{tag} vss vss nmos_lvt l=20n nfin=4",
        f"Cw_dum{tag} dum{tag} vss {{cwire}}"])


def gate(tag, clock, enable, supply="vdd"):
    return "\n".join([
        f"Xgate{tag} {clock} {enable} out{tag} {supply} vss outgate",
        f"Cload{tag} out{tag} vss 20f"])


def deck(title, body, stop, vectors, table, step):
    # A 1 Tohm shunt on every node, because the stopped ring leaves band
    # cells' internal nodes singular. The run ends half a step past stop,
    # because a stop on the step grid leaves a last step too short for the
    # solver to close.
    stop += step / 2
    return "\n".join([
        f"* {title}",
        spice.includes(),
        "Vdd vdd vss {vdd}",
        "Vss vss 0 0",
        body,
        ".option method=trap rshunt=1e12",
        f".save {' '.join(vectors)}",
        f".tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        f"wrdata {table} {' '.join(vectors)}",
        ".endc",
        ".end"])


# ----------------------------------------------------------------------------
# Band and control voltage near 5 GHz
# ----------------------------------------------------------------------------

def frequencies(where, name, settings, vdd):
    """Frequency of one ring for each (band, vctrl) setting, all in one run.

    Each ring drives an output gate and an inverter standing in for the div2
    clock input.
    """
    body = [driver("ren", [START], vdd)]
    for index, (band, vctrl) in enumerate(settings):
        body += [ring(index, band, vctrl, "ren"), gate(index, f"clk{index}", "vdd"),
                 f"Ndiv{index}_p div{index} clk{index} vdd vdd pmos_lvt l=20n nfin=4",
                 f"Ndiv{index}_n div{index} clk{index} vss vss nmos_lvt l=20n nfin=4",
                 f"Cw_div{index} div{index} vss {{cwire}}"]
    vectors = [f"v(clk{index})" for index in range(len(settings))]
    spice.run(deck(f"ring survey {name}", "\n".join(body), SURVEY_STOP, vectors, f"{name}.txt", step=STEP),
              where, name)
    table = spice.read_table(where / f"{name}.txt", vectors)
    spice.ended(table, SURVEY_STOP)
    return np.array([outgate.settled(table["time"], table[vector], vdd) for vector in vectors])


def band_search(where, vdd):
    """Binary search at Vpre as the logic does it: a higher code is slower."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | 1 << bit
        (found,) = frequencies(where, f"band{trial}", [(trial, vdd / 2)], vdd)
        if found > TARGET:
            code = trial
            last = found
    if code == 0:
        (last,) = frequencies(where, "band0", [(0, vdd / 2)], vdd)
    return code, last


# ----------------------------------------------------------------------------
# Standby entry and exit
# ----------------------------------------------------------------------------

def schedule(period):
    """Toggle times of ring en and of each gate en, the steady window and the stop time.

    The ring restarts from the same state at every wake, so the gate edges are
    placed at phases counted from the ring start. Gate k closes at k/4 and
    opens at (k + 1/2)/4 of a period, so four gates driven by one ring sweep
    the phase of both edges. The gates open 8 periods after the wake, well
    after the ring's start of about 0.65 ns.
    """
    wake = START + 14 * period + RING_OFF
    ring_en = [START, START + 14 * period, wake]
    gate_en = []
    for phase in range(PHASES):
        share = phase / PHASES
        gate_en.append([START + (12 + share) * period, wake + (8 + share + 0.5 / PHASES) * period])
    steady = (START + 6 * period, START + 12 * period)
    return ring_en, gate_en, steady, wake + 13 * period


def standby(where, band, vctrl, period, vdd):
    ring_en, gate_en, steady, stop = schedule(period)
    body = [driver("ren", ring_en, vdd), ring("", band, vctrl, "ren"), "Vog vog vss {vdd}"]
    for index, events in enumerate(gate_en):
        body += [driver(f"gen{index}", events, vdd, high=True),
                 gate(index, "clk", f"gen{index}", "vog" if index == 0 else "vdd")]
    outputs = [f"v(out{index})" for index in range(PHASES)]
    vectors = ["v(clk)", "i(Vog)"] + outputs
    spice.run(deck("ring and output gates through standby", "\n".join(body), stop, vectors, "standby.txt",
                   step=STEP), where, "standby")
    table = spice.read_table(where / "standby.txt", vectors)
    spice.ended(table, stop)
    time = table["time"]

    clock_period = outgate.period(time, table["v(clk)"], vdd, *steady, edges=5)
    rising = wave.crossings(time, table["v(clk)"], vdd / 2, "rise")
    rising = rising[(rising >= steady[0]) & (rising <= steady[1])]
    power = outgate.power(time, table["i(Vog)"], vdd, rising[0], rising[-1])
    shortest = min(outgate.min_pulse(time, table[output], vdd, clock_period, START + 4 * period, 1)
                   for output in outputs)
    return shortest, clock_period, power


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    where = spice.folder("outgate")

    band, preset = band_search(where, vdd)
    # Only the window's end on the target's side bears on the interpolation
    end = WINDOW if preset > TARGET else vdd - WINDOW
    (found,) = frequencies(where, "window", [(band, end)], vdd)
    voltages = np.array(sorted([end, vdd / 2]))
    tuning = np.array([found, preset] if end < vdd / 2 else [preset, found])
    vctrl = outgate.control(voltages, tuning, TARGET)
    expected = 1 / float(np.interp(vctrl, voltages, tuning))
    print(f"band {band}, vctrl {vctrl:.3f} V, expected period {1e12 * expected:.1f} ps", file=sys.stderr)

    shortest, clock_period, power = standby(where, band, vctrl, expected, vdd)
    spice.figure("min_pulse_pct", shortest)
    spice.figure("period_ps", 1e12 * clock_period)
    spice.figure("power_uw", 1e6 * power)
    spice.figure("outgate_cpu_minutes", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, outgate.GateError, wave.WaveError) as error:
        print(f"outgate: {error}", file=sys.stderr)
        sys.exit(1)
