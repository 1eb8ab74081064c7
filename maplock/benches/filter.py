# ----------------------------------------------------------------------------
# filter.py   filter bench: switches, preset, hold and leakage
# ----------------------------------------------------------------------------

import sys

from maplock import filter as measure
from maplock import spice

FREQUENCY = 10e6
CZ        = 16.1e-12
TOLERANCE = 5e-3
PUMP      = 40e-6

# gear1, gear0 and freeze of each closed-bypass state
GEARS = {"gear1":  (0, 0, 0),
         "gear2":  (0, 1, 0),
         "gear3":  (1, 0, 0),
         "trim":   (1, 1, 0),
         "freeze": (1, 0, 1)}
PINS = ["gear1", "gear0", "freeze", "hold", "preset", "vsel1", "vsel0"]


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def pwl(steps, scale=1.0):
    """PWL points for a list of (time, value) steps, each taken in 30 ps."""
    points = [(0.0, steps[0][1] * scale)]
    for time, value in steps[1:]:
        points += [(time, points[-1][1]), (time + 30e-12, value * scale)]
    return "PWL(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def controls(levels, vdd):
    """Every control pin from its source through 1 kohm.

    levels maps a pin to a constant logic level, which gives a DC source that
    alter can change, or to a list of (time, logic) steps.
    """
    lines = []
    for pin in PINS:
        steps = levels.get(pin, 0)
        source = pwl(steps, vdd) if isinstance(steps, list) else f"dc {steps * vdd:g}"
        lines += [f"V{pin} s_{pin} 0 {source}", f"R{pin} s_{pin} {pin} 1k"]
    return "\n".join(lines)


def head(title):
    return f"""* {title}
{spice.includes()}
.option method=trap
Vvdd vdd 0 {{vdd}}
Xf vctrl gear1 gear0 freeze hold preset vsel1 vsel0 lo_ref hi_ref vdd 0 filter
"""


def ring_load():
    # Ring starving gates
    return "\n".join(f"Nload{stage} 0 vctrl 0 0 nmos_lvt l=40n nfin=8" for stage in range(3))


# ----------------------------------------------------------------------------
# Small-signal and DC deck
# ----------------------------------------------------------------------------

def small_signal(corner, where):
    vdd = corner["vdd"]
    levels = {"low": 0.20, "mid": vdd / 2, "high": vdd - 0.20}
    lines = [head("filter bench, bypass switches and leakage"),
             controls({}, vdd),
             "Vc vctrl 0 dc {vdd/2} ac 1",
             ".control"]
    for state, (gear1, gear0, freeze) in GEARS.items():
        lines.append(f"alter vgear1 dc = {gear1 * vdd:g}")
        lines.append(f"alter vgear0 dc = {gear0 * vdd:g}")
        lines.append(f"alter vfreeze dc = {freeze * vdd:g}")
        for level, value in levels.items():
            lines += [f"alter vc dc = {value:g}",
                      # ngspice gives a single row for "lin 2", so three are asked for
                      f"ac lin 3 {FREQUENCY:g} {2 * FREQUENCY:g}"]
            vectors = []
            for node in ["vctrl", "xf.tap", "xf.n2", "xf.cz"]:
                short = node.split(".")[-1]
                lines += [f"let {short}_re = real(v({node}))", f"let {short}_im = imag(v({node}))"]
                vectors += [f"{short}_re", f"{short}_im"]
            lines.append(f"wrdata ac_{state}_{level}.txt {' '.join(vectors)}")

    # Leakage and supply, every switch off
    lines += [f"alter vgear1 dc = {vdd:g}", "alter vgear0 dc = 0", "alter vfreeze dc = 0"]
    for code in range(3):
        lines += [f"alter vvsel1 dc = {(code >> 1) * vdd:g}",
                  f"alter vvsel0 dc = {(code & 1) * vdd:g}",
                  f"dc vc {levels['low']:g} {levels['high']:g} {levels['high'] - levels['low']:g}",
                  "let leak = -i(vc)",
                  "let supply = -i(vvdd)",
                  f"wrdata leak_{code}.txt leak supply"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines), where, "small_signal")


def switch_figures(corner, where):
    cz = CZ * corner["cscale"]
    ratios, resistance = [], {}
    for state in GEARS:
        for level in ["low", "mid", "high"]:
            table = spice.read_table(where / f"ac_{state}_{level}.txt",
                                     ["vctrl_re", "vctrl_im", "tap_re", "tap_im",
                                      "n2_re", "n2_im", "cz_re", "cz_im"])
            for row, frequency in enumerate(table["time"]):
                node = {name: complex(table[f"{name}_re"][row], table[f"{name}_im"][row])
                        for name in ["vctrl", "tap", "n2", "cz"]}
                if level != "mid" and state != "gear3":
                    middle = node["n2"] if state == "gear2" else node["tap"]
                    ratios.append(measure.switch_ratio(node["vctrl"], middle, node["cz"]))
                if row == 0 and level == "mid" and state.startswith("gear"):
                    resistance[state] = measure.branch_resistance(node["vctrl"], node["cz"], frequency, cz)
    return ratios, resistance


def leak_figures(where):
    leaks, powers = [], []
    for code in range(3):
        table = spice.read_table(where / f"leak_{code}.txt", ["leak", "supply"])
        if table["leak"].size != 2:
            raise spice.SimulationError(f"leak_{code}.txt does not hold the two window ends")
        leaks += list(table["leak"])
        powers += list(table["supply"])
    return leaks, powers


# ----------------------------------------------------------------------------
# Preset transient
# ----------------------------------------------------------------------------

PRESET_START = 10e-9
PRESET_STOP  = 1e-6


def preset_run(corner, where, code, start):
    """Preset from start to ladder level code, with vsel steady.

    Each level has its own run, because a vsel edge inside a long run with a
    1 ns step limit stops ngspice with a time step too small.
    """
    vdd = corner["vdd"]
    levels = {"preset": [(0.0, 0), (PRESET_START, 1)], "vsel1": code >> 1, "vsel0": code & 1}
    name = f"preset_{code}"
    deck = "\n".join([head(f"filter bench, preset from {start:g} V to level {code}"),
                      controls(levels, vdd),
                      ring_load(),
                      f".ic v(vctrl)={start:g} v(xf.tap)={start:g} v(xf.n2)={start:g} v(xf.cz)={start:g}",
                      ".control",
                      f"tran 10p {PRESET_STOP:g} 0 1n",
                      f"wrdata {name}.txt v(vctrl) v(xf.cz)",
                      ".endc", ".end"])
    spice.run(deck, where, name)
    table = spice.read_table(where / f"{name}.txt", ["vctrl", "cz"])
    spice.ended(table, PRESET_STOP)
    return table


def preset_figures(corner, where):
    vdd = corner["vdd"]
    targets = [vdd / 2, 2 * vdd / 7, 5 * vdd / 7]
    settle, errors = None, []
    for code, target in enumerate(targets):
        table = preset_run(corner, where, code, 0.0 if code == 0 else vdd / 2)
        if code == 0:
            settle = max(measure.settle_time(table["time"], table[node], target, TOLERANCE, PRESET_START)
                         for node in ["vctrl", "cz"])
        errors.append(measure.level_error(table["time"], table["vctrl"], target,
                                          PRESET_STOP - 50e-9, PRESET_STOP))
    return settle, errors


# ----------------------------------------------------------------------------
# Hold transient
# ----------------------------------------------------------------------------

HOLD_PHASE = 1e-6


def hold_run(corner, where):
    vdd = corner["vdd"]
    stop = 3 * HOLD_PHASE
    pump = [(0.0, 0.0), (HOLD_PHASE, PUMP), (2 * HOLD_PHASE, -PUMP)]
    deck = "\n".join([head("filter bench, tap held in the trim gear"),
                      controls({"gear1": 1, "gear0": 1, "hold": 1}, vdd),
                      ring_load(),
                      # Pump sourcing, then sinking
                      f"Ipump 0 vctrl {pwl(pump)}",
                      ".ic v(vctrl)={vdd/2} v(xf.tap)={vdd/2} v(xf.n2)={vdd/2} v(xf.cz)={vdd/2}",
                      ".control",
                      f"tran 10p {stop:g} 0 1n",
                      "wrdata hold.txt v(xf.tap) v(vctrl)",
                      ".endc", ".end"])
    spice.run(deck, where, "hold")
    table = spice.read_table(where / "hold.txt", ["tap", "vctrl"])
    spice.ended(table, stop)
    return table


def hold_figures(table, vdd):
    return [measure.level_error(table["time"], table["tap"], vdd / 2, end - 50e-9, end)
            for end in [2 * HOLD_PHASE, 3 * HOLD_PHASE]]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = spice.corner()
    where = spice.folder("filter")
    vdd = corner["vdd"]

    small_signal(corner, where)
    ratios, resistance = switch_figures(corner, where)
    leaks, powers = leak_figures(where)
    settle, preset_errors = preset_figures(corner, where)
    hold_errors = hold_figures(hold_run(corner, where), vdd)

    spice.figure("bypass_ratio", measure.worst(ratios))
    for gear in ["gear1", "gear2", "gear3"]:
        spice.figure(f"rz_{gear}_kohm", resistance[gear] / 1e3)
    spice.figure("preset_error_mv", measure.worst(preset_errors) * 1e3)
    spice.figure("preset_settle_ns", settle * 1e9)
    spice.figure("hold_error_mv", measure.worst(hold_errors) * 1e3)
    spice.figure("leak_na", measure.worst(leaks) * 1e9)
    spice.figure("buffer_uw", measure.worst(powers) * vdd * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.FilterError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
