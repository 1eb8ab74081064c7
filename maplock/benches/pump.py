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
FIRST    = 3e-9
RELEASE  = 1.5e-9
LEAD     = 20e-12
CLEARED  = 400e-12
STEP     = 200e-12
OFFSETS  = [-15e-12, 0.0, 15e-12]
SHORT    = [-10e-12, 10e-12]
SEEDS    = range(1, 21)
TOPS     = ["bias", "pfd", "cp", "filter"]
SAVED    = ["vctrl", "xf.cz"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def edges(refs, divs):
    """Rising edges of both clocks as deck parameters.

    Each cycle's charge is taken between samples a quarter period before
    its reference edges, and the decks lay one breakpoint window through
    both edges of a cycle, so a divided edge must lie within a quarter
    period of its reference edge, and the first window after the release's.
    """
    if len(refs) != len(divs):
        raise measure.PumpError("each reference edge needs a divided edge")
    if any(abs(div - ref) >= PERIOD / 4 for ref, div in zip(refs, divs)):
        raise measure.PumpError("a divided edge lies a quarter period or more from its reference edge")
    if min(refs + divs) - LEAD < RELEASE + CLEARED or np.any(np.diff(refs) < PERIOD * (1 - 1e-9)):
        raise measure.PumpError("the breakpoint windows of two events would meet")
    values = {f"ref{index}": ref for index, ref in enumerate(refs, 1)}
    values.update({f"div{index}": div for index, div in enumerate(divs, 1)})
    return values


def sweep_deck(netlist, name, offsets, deck="pump_sweep", step=STEP):
    """One cycle at each offset from benches/pump_sweep.sp (three) or
    benches/pump_seed.sp (two), and the times between which each cycle's
    charge is taken."""
    refs = [FIRST + index * PERIOD for index in range(len(offsets))]
    divs = [rise + offset for rise, offset in zip(refs, offsets)]
    samples = [rise - PERIOD / 4 for rise in refs] + [refs[-1] + 3 * PERIOD / 4]
    stop = samples[-1] + 10e-12
    values = {"release": RELEASE, "cleared": CLEARED, "lead": LEAD, "stop": stop, "step": step,
              **edges(refs, divs)}
    text = spice.own_output(spice.bench_deck(deck, values, include=netlist), deck, name)
    return text, samples, stop


def ripple_deck(netlist, offset):
    """A cycle to settle and two at the lock offset, ending where the second
    one is measured."""
    text, samples, stop = sweep_deck(netlist, "ripple", [offset] * 3, step=20e-12)
    return text, samples[1], stop


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def filter_charge(table):
    scale = spice.corner()["cscale"]
    return measure.charge(table["vctrl"], table["xf.cz"], CP * scale, CZ * scale)


def zero_charge(where, name, offsets, samples, stop):
    """Offset of zero net charge, from a finished sweep."""
    table = finished(where, name, stop)
    charges = measure.cycle_charges(table["time"], filter_charge(table), samples)
    return measure.zero_offset(offsets, charges)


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


def main():
    since = spice.cpu_seconds()
    where = spice.folder("pump")
    nominal = spice.includes("cp")

    # quiet run and nominal sweep side by side
    sweep_text, samples, stop = sweep_deck(nominal, "nominal", OFFSETS)
    logs = spice.run_together([(quiet_deck(nominal), "pump_quiet"), (sweep_text, "nominal")], where)
    icp_up, icp_dn, leak_low, leak_high, _ = quiet_figures(where)
    lock = zero_charge(where, "nominal", OFFSETS, samples, stop)

    # The seeds start their operating point from the matched one, which
    # saves most of their gmin stepping.
    guess = where / "nodeset.inc"
    guess.write_text(measure.nodesets(measure.initial_solution(logs[1])))

    # ripple and the seeds, two runs at a time
    ripple_text, start, ripple_stop = ripple_deck(nominal, lock)
    header = f'.include "{spice.environment("header")}"'
    source = netlist_text()
    runs, sweeps = [(ripple_text, "ripple")], []
    for seed in SEEDS:
        text, seeded = measure.mismatched(source, TOPS, seed)
        path = where / f"seed{seed}.lib"
        path.write_text(measure.renamed(text, seeded, TOPS))
        netlist = f'{header}\n.include "{path}"\n.include "{guess}"'
        sweep_text, samples, stop = sweep_deck(netlist, f"seed{seed}", SHORT, "pump_seed")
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
    spice.figure("pump_cpu_minutes", (spice.cpu_seconds() - since) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.PumpError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
