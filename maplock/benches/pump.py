# ----------------------------------------------------------------------------
# pump.py   detector and pump bench: spur, static phase, leakage, current
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from maplock import pump as measure
from maplock import spice

FREF     = 250e6
PERIOD   = 1 / FREF
KVCO     = 2.5e9
CP       = 1.46e-12
CZ       = 16.1e-12
EDGE     = 30e-12
FIRST    = 3e-9
RELEASE  = 1.5e-9
OFFSETS  = [-15e-12, 0.0, 15e-12]
SHORT    = [-10e-12, 10e-12]
SEEDS    = range(1, 21)
TOPS     = ["bias", "pfd", "cp", "filter"]
PINS     = ["clear", "preset", "vsel1", "vsel0", "force1", "force0"]
SAVED    = ["vctrl", "xf.cz"]


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def controls(levels, vdd):
    """Each control from a PWL source with 30 ps edges through 1 kohm.

    levels maps a pin to a constant logic level or to a list of (time, logic)
    steps, the first at time 0.
    """
    lines = []
    for pin in PINS:
        steps = levels.get(pin, 0)
        if not isinstance(steps, list):
            lines.append(f"V{pin} s_{pin} 0 dc {steps * vdd:g}")
        else:
            points = [f"0 {steps[0][1] * vdd:g}"]
            for moment, logic in steps[1:]:
                previous = points[-1].split()[1]
                points.append(f"{moment:g} {previous}")
                points.append(f"{moment + EDGE:g} {logic * vdd:g}")
            lines.append(f"V{pin} s_{pin} 0 PWL({' '.join(points)})")
        lines.append(f"R{pin} s_{pin} {pin} 1k")
    return "\n".join(lines)


def clock_source(name, rises, vdd):
    """A square wave rising at the given times, driven through a kit inverter."""
    if not rises:
        return (f"V{name} s_{name} 0 dc {vdd:g}\n"
                f"N{name}p {name} s_{name} vdd vdd pmos_lvt l=20n nfin=2\n"
                f"N{name}n {name} s_{name} 0 0 nmos_lvt l=20n nfin=2\n"
                f"C{name} {name} 0 {{cwire}}")
    points = [f"0 {vdd:g}"]
    for rise in rises:
        points += [f"{rise:.6e} {vdd:g}", f"{rise + EDGE:.6e} 0",
                   f"{rise + PERIOD / 2:.6e} 0", f"{rise + PERIOD / 2 + EDGE:.6e} {vdd:g}"]
    return (f"V{name} s_{name} 0 PWL({' '.join(points)})\n"
            f"N{name}p {name} s_{name} vdd vdd pmos_lvt l=20n nfin=2\n"
            f"N{name}n {name} s_{name} 0 0 nmos_lvt l=20n nfin=2\n"
            f"C{name} {name} 0 {{cwire}}")


def ticks(events, before=20e-12):
    """Breakpoints 4 ps apart through each switching event.

    ASAP7 needs steps of about 1 ps through an edge, while the quiet rest of
    the cycle runs at 20 ps. ngspice restarts at a tenth of the gap after each
    breakpoint and then doubles its step, so the corners of these unloaded
    pulse trains give steps of 0.4 ps to 2 ps where they are needed.
    """
    windows = []
    for moment, after in sorted(events):
        start, stop = max(moment - before, 1e-12), moment + after
        if windows and start <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], stop)
        else:
            windows.append([start, stop])
    lines = []
    for index, (start, stop) in enumerate(windows):
        count = int(np.ceil((stop - start) / 16e-12))
        lines.append(f"Vtick{index} tick{index} 0 PULSE(0 1 {start:.6e} 4p 4p 4p 16p {count})")
        lines.append(f"Rtick{index} tick{index} 0 1meg")
    return "\n".join(lines)


def clock_events(rises):
    """The detector reset and the pump settle within 400 ps of a rising edge
    at the slow corner, and the flip-flop masters within 100 ps of a falling
    one."""
    return [(rise, 400e-12) for rise in rises] + [(rise + PERIOD / 2, 100e-12) for rise in rises]


def deck(title, netlist, names, levels, rises, stop, out, events, step):
    vdd = spice.corner()["vdd"]
    bias, pfd, cp, filter_ = names
    ref_rises, div_rises = rises
    vectors = " ".join(f"v({vector})" for vector in SAVED)
    return f"""* {title}
{netlist}
Vvdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}

* trim code 8, gear 3, no standby, no freeze, no hold
Xbias 0 high 0 0 0 vbp vbn vdd 0 {bias}
Xpfd ref div clear up upb dn dnb freeze_req wide vdd 0 {pfd}
Xcp up upb dn dnb high 0 force1 force0 0 0 vctrl vbp vbn vdd 0 {cp}
Xf vctrl high 0 0 0 preset vsel1 vsel0 lo_ref hi_ref vdd 0 {filter_}

* starving gates of the three ring stages
Nload0 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload1 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload2 0 vctrl 0 0 nmos_lvt l=40n nfin=8

{controls(levels, vdd)}
{clock_source("ref", ref_rises, vdd)}
{clock_source("div", div_rises, vdd)}
{ticks(events)}

.option method=trap
.save {vectors}
.control
tran 1p {stop:g} 0 {step:g}
wrdata {out} {vectors}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def filter_charge(table):
    scale = spice.corner()["cscale"]
    return measure.charge(table["vctrl"], table["xf.cz"], CP * scale, CZ * scale)


def simulate(text, where, name, stop):
    spice.run(text, where, name)
    table = spice.read_table(Path(where) / f"{name}.txt", SAVED)
    spice.ended(table, stop)
    return table


def sweep(netlist, names, where, name, offsets):
    """Offset of zero net charge, from one cycle at each offset."""
    refs = [FIRST + index * PERIOD for index in range(len(offsets))]
    divs = [rise + offset for rise, offset in zip(refs, offsets)]
    samples = [rise - PERIOD / 4 for rise in refs] + [refs[-1] + 3 * PERIOD / 4]
    stop = samples[-1] + 10e-12
    levels = {"clear": [(0, 1), (RELEASE, 0)], "preset": [(0, 1), (RELEASE, 0)]}
    events = clock_events(refs + divs) + [(RELEASE, 400e-12)]
    text = deck(f"pump bench, offset sweep {name}", netlist, names, levels, (refs, divs), stop,
                f"{name}.txt", events, 40e-12)
    table = simulate(text, where, name, stop)
    charges = measure.cycle_charges(table["time"], filter_charge(table), samples)
    return measure.zero_offset(offsets, charges)


def ripple(netlist, names, where, offset, cycles=4):
    """vctrl at the lock offset, as the fundamental of its ripple."""
    refs = [FIRST + index * PERIOD for index in range(cycles)]
    divs = [rise + offset for rise in refs]
    stop = refs[-1] + 3 * PERIOD / 4
    levels = {"clear": [(0, 1), (RELEASE, 0)], "preset": [(0, 1), (RELEASE, 0)]}
    events = clock_events(refs + divs) + [(RELEASE, 400e-12)]
    text = deck("pump bench, ripple at the lock offset", netlist, names, levels, (refs, divs), stop,
                "ripple.txt", events, 20e-12)
    table = simulate(text, where, "ripple", stop)
    start = refs[-3] - PERIOD / 4
    return measure.fundamental(table["time"], table["vctrl"], FREF, start, 2)


def quiet(netlist, where, lump=None):
    """Cell 0 forced UP then DN at Vpre, then leakage at both window ends,
    from benches/pump_quiet.sp. Returns the two currents, the two leakages
    and vctrl at the start of each leakage span. lump, given, turns the
    deck's pump into the loop bench's lumped pump."""
    vdd = spice.corner()["vdd"]
    up, down = (4e-9, 9e-9), (12e-9, 17e-9)
    hold, settle, span = 300e-9, 40e-9, 150e-9
    low = 25e-9
    high = low + hold + settle + span
    stop = high + hold + settle + span
    values = {"up_on": up[0], "up_off": up[1], "dn_on": down[0], "dn_off": down[1],
              "low": low, "hold": hold, "settle": settle, "span": span}
    deck = spice.bench_deck("pump_quiet", values, include=netlist)
    spice.run(lump(deck) if lump else deck, where, "pump_quiet")
    table = spice.read_table(Path(where) / "pump_quiet.txt", SAVED)
    spice.ended(table, stop)
    q = filter_charge(table)
    time = table["time"]
    margin = 1e-9
    icp_up = measure.current(time, q, up[0] + margin, up[1] - margin)
    icp_dn = -measure.current(time, q, down[0] + margin, down[1] - margin)
    quiet_low = low + hold + settle
    quiet_high = high + hold + settle
    leak_low = measure.current(time, q, quiet_low, quiet_low + span)
    leak_high = measure.current(time, q, quiet_high, quiet_high + span)
    window = (measure.at(time, table["vctrl"], [quiet_low])[0],
              measure.at(time, table["vctrl"], [quiet_high])[0])
    if abs(window[0] - 0.20) > 0.03 or abs(window[1] - (vdd - 0.20)) > 0.03:
        raise measure.PumpError(f"vctrl was not preset to the window ends: {window}")
    return icp_up, icp_dn, leak_low, leak_high, window


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def netlist_text():
    """Every leaf and parent subcircuit of the bench as one text."""
    leaves = Path(spice.environment("netlist")).read_text()
    return leaves + "\n" + (spice.BLOCKS / "cp.sp").read_text()


def main():
    where = spice.folder("pump")
    nominal = spice.includes("cp")
    names = TOPS

    icp_up, icp_dn, leak_low, leak_high, _ = quiet(nominal, where)
    lock = sweep(nominal, names, where, "nominal", OFFSETS)
    amplitude = ripple(nominal, names, where, lock)

    header = f'.include "{spice.environment("header")}"'
    source = netlist_text()
    offsets = []
    for seed in SEEDS:
        text, seeded = measure.mismatched(source, TOPS, seed)
        path = where / f"seed{seed}.lib"
        path.write_text(text)
        offsets.append(sweep(f'{header}\n.include "{path}"', seeded, where, f"seed{seed}", SHORT))
        print(f"# seed {seed}: zero charge at {offsets[-1] * 1e12:+.2f} ps", file=sys.stderr)

    spice.figure("spur_dbc", measure.spur_dbc(amplitude, KVCO, FREF))
    spice.figure("static_phase_ps", measure.worst(offsets) * 1e12)
    spice.figure("lock_offset_ps", lock * 1e12)
    spice.figure("leak_na", measure.worst([leak_low, leak_high]) * 1e9)
    spice.figure("icp_ua", (icp_up + icp_dn) / 2 * 1e6)
    spice.figure("icp_up_ua", icp_up * 1e6)
    spice.figure("icp_dn_ua", icp_dn * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.PumpError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
