# ----------------------------------------------------------------------------
# pump.py   detector and pump bench: spur, static phase, leakage, current
# ----------------------------------------------------------------------------

import resource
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
FINE     = 4e-12
COARSE   = 16e-12
LEAD     = 20e-12
STEP     = 200e-12
FAST     = "klu rshunt=1e12"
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


def spans(pairs):
    merged = []
    for start, stop in sorted(pairs):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return merged


def outside(span, covered):
    """Parts of a span that no covered span overlaps."""
    pieces = [span]
    for start, stop in covered:
        pieces = [part for low, high in pieces
                  for part in ([low, min(high, start)], [max(low, stop), high]) if part[1] > part[0]]
    return pieces


def ticks(events):
    """Breakpoint trains through each switching event.

    Each event is (start, fine, stop). ASAP7 needs steps of about 1 ps while
    the detector and pump carry charge, and ngspice restarts at a tenth of
    the gap after each breakpoint and then doubles its step, so breakpoints
    4 ps apart run from start to fine. From there to stop the kit still
    stops the solver on a long step with no breakpoint at all, but 16 ps
    apart is enough.
    """
    fine = spans([(max(start, 1e-12), end) for start, end, _ in events if end > start])
    coarse = spans([(max(start, 1e-12), stop) for start, _, stop in events])
    trains = [(start, stop, FINE) for start, stop in fine]
    trains += [(start, stop, COARSE) for span in coarse for start, stop in outside(span, fine)]
    lines = []
    for index, (start, stop, gap) in enumerate(sorted(trains)):
        count = int(np.ceil((stop - start) / (4 * gap)))
        step = f"{gap * 1e12:g}p"
        lines.append(f"Vtick{index} tick{index} 0 PULSE(0 1 {start:.6e} {step} {step} {step} {4 * gap * 1e12:g}p {count})")
        lines.append(f"Rtick{index} tick{index} 0 1meg")
    return "\n".join(lines)


def clock_events(rises):
    """The detector and pump move charge for up to 270 ps after a rising
    edge at the slow corner, and settle within 400 ps. The flip-flop
    masters switch within 40 ps of a falling edge and settle within 100 ps."""
    falls = [rise + PERIOD / 2 for rise in rises]
    return ([(rise - LEAD, rise + 300e-12, rise + 400e-12) for rise in rises]
            + [(fall - LEAD, fall + 40e-12, fall + 100e-12) for fall in falls])


def release_event():
    """The clear's release moves no charge that a sample sees, but without
    breakpoints the solver stops 40 to 70 ps after it."""
    return (RELEASE - LEAD, RELEASE - LEAD, RELEASE + 400e-12)


def deck(title, netlist, names, levels, rises, stop, out, events, step, options=""):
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

.option method=trap {options}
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


def sweep_deck(netlist, names, name, offsets):
    """One cycle at each offset, and the times between which each cycle's
    charge is taken.

    KLU takes about a sixth less CPU time a step than the sparse solver,
    but at ff it lost the operating point until every node had a 1 Tohm
    shunt.
    """
    refs = [FIRST + index * PERIOD for index in range(len(offsets))]
    divs = [rise + offset for rise, offset in zip(refs, offsets)]
    samples = [rise - PERIOD / 4 for rise in refs] + [refs[-1] + 3 * PERIOD / 4]
    stop = samples[-1] + 10e-12
    levels = {"clear": [(0, 1), (RELEASE, 0)], "preset": [(0, 1), (RELEASE, 0)]}
    events = clock_events(refs + divs) + [release_event()]
    text = deck(f"pump bench, offset sweep {name}", netlist, names, levels, (refs, divs), stop,
                f"{name}.txt", events, STEP, FAST)
    return text, samples, stop


def zero_charge(where, name, offsets, samples, stop):
    """Offset of zero net charge, from a finished sweep."""
    table = finished(where, name, stop)
    charges = measure.cycle_charges(table["time"], filter_charge(table), samples)
    return measure.zero_offset(offsets, charges)


def ripple_deck(netlist, names, offset, cycles=3):
    """A cycle to settle and two at the lock offset, ending where the second
    one is measured. The ripple is a few microvolts, and KLU with the node
    shunt moved the spur by 0.14 dB, so this run keeps the sparse solver."""
    refs = [FIRST + index * PERIOD for index in range(cycles)]
    divs = [rise + offset for rise in refs]
    start = refs[-2] - PERIOD / 4
    stop = start + 2 * PERIOD + 10e-12
    levels = {"clear": [(0, 1), (RELEASE, 0)], "preset": [(0, 1), (RELEASE, 0)]}
    events = clock_events(refs + divs) + [release_event()]
    text = deck("pump bench, ripple at the lock offset", netlist, names, levels, (refs, divs), stop,
                "ripple.txt", events, 20e-12)
    return text, start, stop


def ripple(where, start, stop):
    """vctrl at the lock offset, as the fundamental of its ripple."""
    table = finished(where, "ripple", stop)
    return measure.fundamental(table["time"], table["vctrl"], FREF, start, 2)


def finished(where, name, stop):
    table = spice.read_table(Path(where) / f"{name}.txt", SAVED)
    spice.ended(table, stop)
    return table


QUIET = {"up_on": 4e-9, "up_off": 9e-9, "dn_on": 12e-9, "dn_off": 17e-9,
         "low": 25e-9, "hold": 300e-9, "settle": 40e-9, "span": 150e-9}


def quiet_deck(netlist, lump=None):
    deck = spice.bench_deck("pump_quiet", QUIET, include=netlist)
    return lump(deck) if lump else deck


def quiet_figures(where):
    """The two forced currents, the two leakages and vctrl at the start of
    each leakage span, from a finished run of the quiet deck."""
    vdd = spice.corner()["vdd"]
    low, hold, settle, span = (QUIET[key] for key in ("low", "hold", "settle", "span"))
    high = low + hold + settle + span
    stop = high + hold + settle + span
    table = finished(where, "pump_quiet", stop)
    q = filter_charge(table)
    time = table["time"]
    margin = 1e-9
    icp_up = measure.current(time, q, QUIET["up_on"] + margin, QUIET["up_off"] - margin)
    icp_dn = -measure.current(time, q, QUIET["dn_on"] + margin, QUIET["dn_off"] - margin)
    quiet_low = low + hold + settle
    quiet_high = high + hold + settle
    leak_low = measure.current(time, q, quiet_low, quiet_low + span)
    leak_high = measure.current(time, q, quiet_high, quiet_high + span)
    window = (measure.at(time, table["vctrl"], [quiet_low])[0],
              measure.at(time, table["vctrl"], [quiet_high])[0])
    if abs(window[0] - 0.20) > 0.03 or abs(window[1] - (vdd - 0.20)) > 0.03:
        raise measure.PumpError(f"vctrl was not preset to the window ends: {window}")
    return icp_up, icp_dn, leak_low, leak_high, window


def quiet(netlist, where, lump=None):
    """Cell 0 forced UP then DN at Vpre, then leakage at both window ends,
    from benches/pump_quiet.sp. lump, given, turns the deck's pump into the
    loop bench's lumped pump."""
    spice.run(quiet_deck(netlist, lump), where, "pump_quiet")
    return quiet_figures(where)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def netlist_text():
    """Every leaf and parent subcircuit of the bench as one text."""
    leaves = Path(spice.environment("netlist")).read_text()
    return leaves + "\n" + (spice.BLOCKS / "cp.sp").read_text()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    since = cpu_seconds()
    where = spice.folder("pump")
    nominal = spice.includes("cp")
    names = TOPS

    # quiet run and nominal sweep side by side
    sweep_text, samples, stop = sweep_deck(nominal, names, "nominal", OFFSETS)
    spice.run_together([(quiet_deck(nominal), "pump_quiet"), (sweep_text, "nominal")], where)
    icp_up, icp_dn, leak_low, leak_high, _ = quiet_figures(where)
    lock = zero_charge(where, "nominal", OFFSETS, samples, stop)

    # ripple and the seeds, two runs at a time
    ripple_text, start, ripple_stop = ripple_deck(nominal, names, lock)
    header = f'.include "{spice.environment("header")}"'
    source = netlist_text()
    runs, sweeps = [(ripple_text, "ripple")], []
    for seed in SEEDS:
        text, seeded = measure.mismatched(source, TOPS, seed)
        path = where / f"seed{seed}.lib"
        path.write_text(text)
        sweep_text, samples, stop = sweep_deck(f'{header}\n.include "{path}"', seeded, f"seed{seed}", SHORT)
        runs.append((sweep_text, f"seed{seed}"))
        sweeps.append((seed, samples, stop))
    spice.run_together(runs, where)
    amplitude = ripple(where, start, ripple_stop)
    offsets = []
    for seed, samples, stop in sweeps:
        offsets.append(zero_charge(where, f"seed{seed}", SHORT, samples, stop))
        print(f"# seed {seed}: zero charge at {offsets[-1] * 1e12:+.2f} ps", file=sys.stderr)

    spice.figure("spur_dbc", measure.spur_dbc(amplitude, KVCO, FREF))
    spice.figure("static_phase_ps", measure.worst(offsets) * 1e12)
    spice.figure("lock_offset_ps", lock * 1e12)
    spice.figure("leak_na", measure.worst([leak_low, leak_high]) * 1e9)
    spice.figure("icp_ua", (icp_up + icp_dn) / 2 * 1e6)
    spice.figure("icp_up_ua", icp_up * 1e6)
    spice.figure("icp_dn_ua", icp_dn * 1e6)
    spice.figure("pump_cpu_minutes", (cpu_seconds() - since) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.PumpError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
