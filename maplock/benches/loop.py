# ----------------------------------------------------------------------------
# loop.py   closed loop on transistors at one corner
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import subprocess

import numpy as np

from maplock import loop, spice, wave

FREF = 250e6
TREF = 1 / FREF
NDIV = 20
SKEW = 50e-12
HOLD1 = 16
HOLD2 = 32
CYCLES = 88
CHECK_CYCLES = 10
BLOCKS = ("pfd", "cp", "filter", "bias", "ring", "div2", "counter", "outgate")
LEAVES = {"cp": ("cp", "cp_cell")}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist(work, behavioural):
    """The leaf netlist with the behavioural stand-ins in place of the named blocks.
    Used only for the record of block swaps; the sign-off run swaps nothing."""
    if not behavioural:
        return spice.includes("cp", "maplock_analog")
    text = open(spice.environment("netlist")).read()
    for block in behavioural:
        for leaf in LEAVES.get(block, (block,)):
            start = text.lower().find(f".subckt {leaf} ")
            if start >= 0:
                end = text.lower().index(f".ends", start)
                text = text[:start] + text[text.index("\n", end) + 1:]
    path = work / "cells.swapped.spice"
    path.write_text(text)
    lines = [f'.include "{spice.environment("header")}"', f'.include "{path}"',
             f'.include "{spice.ROOT / "model" / "behavioural.sp"}"']
    if "cp" not in behavioural:
        lines.append(f'.include "{spice.BLOCKS / "cp.sp"}"')
    lines.append(f'.include "{spice.BLOCKS / "maplock_analog.sp"}"')
    if "ring" in behavioural:
        lines.append(".param ring_ftop=7e9 ring_ratio=1.08 ring_kratio=0.5 ring_floor=0.3")
    return "\n".join(lines)


def lumped_pump():
    """cp and cp_cell for the settling run, with the cells that share every
    input simulated as one cell whose devices and wire loads carry a
    multiplier. With matched devices this is exact, and it halves the
    devices that the solver evaluates at each time point."""
    cell = (spice.BLOCKS / "cp_cell.sp").read_text()
    cell = re.sub(r"(?m)^\.subckt cp_cell (.*)$", r".subckt cp_cell_lumped \1 mult=1", cell)
    cell = re.sub(r"(?m)^\.ends cp_cell\b", ".ends cp_cell_lumped", cell)
    cell = re.sub(r"(?m)^([NC]\S*\s[^;\n]*?)(\s*;.*)?$", lambda match: f"{match[1]} m={{mult}}{match[2] or ''}", cell)
    pump = (spice.BLOCKS / "cp.sp").read_text()
    pump = re.sub(r"(?m)^\.subckt cp ", ".subckt cp_lumped ", pump)
    pump = re.sub(r"(?m)^\.ends cp\b", ".ends cp_lumped", pump)
    groups = {}
    for match in re.finditer(r"(?m)^X\S+\s+(.*?)\s+cp_cell\s*$", pump):
        groups.setdefault(" ".join(match[1].split()), []).append(match[0])
    if sum(map(len, groups.values())) != 16:
        raise spice.SimulationError("cp.sp does not hold the 16 cells that the lumped pump expects")
    for number, (nodes, lines) in enumerate(groups.items()):
        pump = pump.replace(lines[0], f"Xlumped{number} {nodes} cp_cell_lumped mult={len(lines)}")
        for line in lines[1:]:
            pump = pump.replace(line + "\n", "")
    return cell + "\n" + pump


def levels(name, value):
    return f"V{name} {name}_drive 0 {value}\nR{name} {name}_drive {name} 1k"


def bits(prefix, code, width):
    return [(f"{prefix}{bit}", "{vdd}" if code >> bit & 1 else "0") for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# Ring lock point
# ----------------------------------------------------------------------------

def ring_frequency(work, include, band, vctrl, name):
    """Ring frequency with its loads of the loop (div2 and outgate), vctrl held."""
    controls = "\n".join(levels(net, value) for net, value in bits("band", band, 4))
    deck = f"""* maplock ring lock point
{include}
.option method=trap
Vdd   vdd   0 {{vdd}}
Vctrl vctrl 0 {vctrl}
Ven   en    0 pwl(0 0 20p 0 50p {{vdd}})
{controls}
Xring vctrl band3 band2 band1 band0 en ring ringb vdd 0 ring
Xhalf ring en half halfb vdd 0 div2
Xgate ring en clk_out vdd 0 outgate
Cload clk_out 0 20f
.tran 1p 2.5n 0 2p
.save v(ring)
.control
run
wrdata {name}.txt v(ring)
.endc
.end
"""
    spice.run(deck, work, name)
    table = spice.read_table(work / f"{name}.txt", ["ring"])
    spice.ended(table, 2.5e-9)
    return wave.frequency(table["time"], table["ring"], float(spice.environment("vdd")) / 2, start=1e-9)


def lock_point(work, include, target, vdd):
    """Band nearest the target at Vpre, by bisection on a falling curve, then
    the control voltage of the target by two secant steps in that band. The
    fit of the settling run's oscillator is the last secant, about lock."""
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if ring_frequency(work, include, middle, vdd / 2, f"ring_b{middle}") > target:
            low = middle
        else:
            high = middle
    measured = {band: ring_frequency(work, include, band, vdd / 2, f"ring_b{band}_mid") for band in (low, high)}
    band = min(measured, key=lambda code: abs(measured[code] - target))
    points = [(vdd / 2, measured[band]), (vdd / 2 + 0.05, ring_frequency(work, include, band, vdd / 2 + 0.05, f"ring_b{band}_up"))]
    for step in range(2):
        (v0, f0), (v1, f1) = points[-2:]
        gain = (f1 - f0) / (v1 - v0)
        if gain <= 0:
            raise spice.SimulationError(f"band {band} does not rise with vctrl")
        guess = min(max(v1 + (target - f1) / gain, 0.05), vdd - 0.05)
        points.append((guess, ring_frequency(work, include, band, guess, f"ring_b{band}_lock{step}")))
    (v0, f0), (v1, f1) = points[-2:]
    gain = (f1 - f0) / (v1 - v0) if v1 != v0 else (points[1][1] - points[0][1]) / 0.05
    return band, v1 + (target - f1) / gain, {"f0": f1, "gain": gain, "v0": v1}


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def logic(work):
    """The gear timing compiled for the co-simulation, in the run folder,
    because ngspice lowers the case of a path in sim_args."""
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "gear.vvp"), str(spice.ROOT / "rtl" / "gear.sv")],
                   check=True)


def controls(band, gear_code=None):
    """Static levels of the codes and modes, each through the logic's output resistance."""
    vdd = "{vdd}"
    levels_ = [("force1", "0"), ("force0", "0"), ("freeze", "0"), ("stby", "0"), ("hold", "0"),
               ("preset", "0"), ("vsel1", "0"), ("vsel0", "0"), ("out_en", vdd)]
    levels_ += bits("band", band, 4) + bits("trim", 8, 4) + bits("m", NDIV // 2, 4)
    if gear_code is not None:
        levels_ += bits("gear", gear_code, 2)
    return "\n".join(levels(net, value) for net, value in levels_)


def gear_logic(release):
    """The gear timing of the logic, co-simulated in Icarus, reset until release.
    The reset is a falling edge after time zero, because an input that is low
    from the start gives Icarus no event and leaves every register unknown."""
    hold = " ".join(f"h{bit}" for bit in range(16))
    tied = " ".join("one_level" if (HOLD1 << 8 | HOLD2) >> (15 - bit) & 1 else "0" for bit in range(16))
    return f"""Vrst    rst_level 0 pwl(0 {{vdd}} 100p {{vdd}} 130p 0 {release:.6e} 0 {release + 30e-12:.6e} {{vdd}})
Vone    one_level 0 {{vdd}}
.model gear_in   adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model gear_out  dac_bridge (out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p)
.model gear_sim  d_cosim delay=1e-12 simulation="ivlng" sim_args=["gear.vvp"]
Abits  [ref rst_level 0 0 {tied}] [dref drst dstart dtrim {hold}] gear_in
Agear  [dref drst dstart dtrim {hold}] [dgear1 dgear0 ddone] gear_sim
Aout   [dgear1 dgear0] [gear1_drive gear0_drive] gear_out
Rgear1 gear1_drive gear1 1k
Rgear0 gear0_drive gear0 1k"""


def reference(first_edge):
    return (f"Vrefsrc refsrc 0 pulse(0 {{vdd}} {first_edge - 15e-12:.6e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})\n"
            "Rref    refsrc ref 100")


def clear(release):
    return (f"Vclear  clear_drive 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 30e-12:.6e} 0)\n"
            "Rclear  clear_drive clear 1k")


def initial(vlock, prefix):
    nodes = ["vctrl"] + [f"{prefix}xfilter.{node}" for node in ("tap", "n2", "cz")]
    return ".ic " + " ".join(f"v({node})={vlock:.5f}" for node in nodes)


# ----------------------------------------------------------------------------
# Check run: the whole loop on transistors, ten cycles from lock
# ----------------------------------------------------------------------------

def check_deck(include, band, vlock, first_div, stop, name):
    """In gear 3 from the start, with the reference late by the skew, so
    the detector's first comparison asks for a correction of known sign."""
    return f"""* maplock loop check on transistors
{include}
.option method=trap
Vdd     vdd     0 {{vdd}}
{reference(first_div + SKEW) if first_div else reference(4 * TREF)}
{clear(first_div - TREF / 4 if first_div else 20 * TREF)}
Vring   ring_en_drive 0 pwl(0 0 50p 0 80p {{vdd}})
Rring   ring_en_drive ring_en 1k
Vcount  count_rst_drive 0 pwl(0 {{vdd}} 200p {{vdd}} 230p 0)
Rcount  count_rst_drive count_rst 1k
{controls(band, gear_code=2)}
Xtop ref clear gear1 gear0 force1 force0 freeze stby hold preset vsel1 vsel0
+ band3 band2 band1 band0 trim3 trim2 trim1 trim0 m3 m2 m1 m0 ring_en count_rst out_en
+ clk_out clk_q div vctrl vdd 0 maplock_analog
Cload clk_out 0 20f
{initial(vlock, "xtop.")}
.tran 1p {stop:.6e} 0 2p
.save v(ref) v(div) v(vctrl) v(xtop.ring) i(vdd)
.control
run
wrdata {name}.txt v(ref) v(div) v(vctrl) v(xtop.ring) i(vdd)
.endc
.end
"""


def check(table, vdd, ratio):
    """Count of each divider period in ring cycles, the cycles whose pump
    pulse moved vctrl against its phase error, and supply power over the run
    after the first cycle."""
    ring = wave.crossings(table["time"], table["ring"], vdd / 2, "rise")
    edges, errors = loop.phase_errors(table["time"], table["ref"], table["div"], vdd / 2)
    divider = edges + errors
    counts = [np.count_nonzero((ring > start) & (ring <= stop)) for start, stop in zip(divider, divider[1:])]
    if len(counts) < 4:
        raise loop.LoopError(f"only {len(counts)} divider periods in the check run")
    after = table["time"] >= edges[0] + TREF
    power = -np.trapezoid(table["supply"][after], table["time"][after]) / np.ptp(table["time"][after]) * vdd
    return {"count_errors": sum(count != ratio for count in counts),
            "correction_errors": loop.correction_errors(table["time"], table["vctrl"], edges, errors),
            "check_start_ps": errors[0] * 1e12,
            "check_end_ps": errors[-1] * 1e12,
            "power_mw": power * 1e3}


# ----------------------------------------------------------------------------
# Settling run: transistor detector, pump, filter and bias
# ----------------------------------------------------------------------------

def settle_deck(include, pump, band, vlock, fit, stop, name):
    """The ring and dividers are the fitted stand-in, whose first divided
    edge is at one reference period. The step stays at 3 ps or less, because
    the detector's flip-flops stop the solver at a reference edge when it
    steps in from 4 ps or more."""
    return f"""* maplock loop settling run
{include}
{f'.include "{pump}"' if pump else ""}
.include "{spice.ROOT / "model" / "osc_divider.sp"}"
.option method=trap
.param osc_f0={fit["f0"]:.6e} osc_gain={fit["gain"]:.6e} osc_v0={fit["v0"]:.5f} osc_ratio={NDIV}
Vdd     vdd     0 {{vdd}}
{reference(TREF + SKEW)}
{clear(TREF * 0.75)}
{controls(band)}
{gear_logic(TREF * 0.75)}
Xpfd    ref div clear up upb dn dnb vdd 0                                    pfd
Xcp     up upb dn dnb gear1 gear0 force1 force0 freeze stby vctrl vbp vbn vdd 0 {"cp_lumped" if pump else "cp"}
Xfilter vctrl gear1 gear0 freeze hold preset vsel1 vsel0 vdd 0             filter
Xbias   stby trim3 trim2 trim1 trim0 vbp vbn vdd 0                          bias
Xosc    vctrl div vdd 0                                                     osc_divider
{initial(vlock, "")}
.tran 2p {stop:.6e} 0 3p
.save v(ref) v(div) v(vctrl) v(gear1) v(gear0)
.control
run
wrdata {name}.txt v(ref) v(div) v(vctrl) v(gear1) v(gear0)
.endc
.end
"""


def settle(table, vdd):
    """Lock time, and the larger phase move of the two gear steps."""
    edges, errors = loop.phase_errors(table["time"], table["ref"], table["div"], vdd / 2)
    steps = [wave.crossings(table["time"], table["gear0"], vdd / 2, "rise"),
             wave.crossings(table["time"], table["gear1"], vdd / 2, "rise")]
    if any(step.size != 1 for step in steps):
        raise loop.LoopError(f"expected one step into each of gears 2 and 3, found {[step.size for step in steps]}")
    moves = [loop.step_move(edges, errors, float(step[0])) for step in steps]
    return {"start_error_ps": errors[0] * 1e12,
            "lock_ns": loop.lock_time(edges, errors, TREF) * 1e9,
            "step_phase_ps": max(moves) * 1e12,
            "final_error_ps": errors[-4:].mean() * 1e12}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks kept behavioural, for the record of swaps")
    parser.add_argument("--skip-check", action="store_true", help="leave out the ten-cycle transistor run")
    args = parser.parse_args()
    behavioural = [block for block in args.behavioural.split(",") if block]
    if unknown := set(behavioural) - set(BLOCKS):
        raise SystemExit(f"unknown blocks {sorted(unknown)}")

    vdd = spice.corner()["vdd"]
    work = spice.folder("loop")
    include = netlist(work, behavioural)
    logic(work)

    # Lock point and fit of the ring
    band, vlock, fit = lock_point(work, include, NDIV * FREF, vdd)
    spice.figure("band", band)
    spice.figure("vlock", vlock)
    spice.figure("kvco_ratio", fit["gain"] / fit["f0"])

    # Divider timing of the check run, from a short pre-run
    names = ["ref", "div", "vctrl", "ring", "supply"]
    first_div = None
    if not args.skip_check:
        spice.run(check_deck(include, band, vlock, None, 1.25 * TREF, "prerun"), work, "prerun")
        table = spice.read_table(work / "prerun.txt", names)
        spice.ended(table, 1.25 * TREF)
        edges = wave.crossings(table["time"], table["div"], vdd / 2, "rise")
        edges = edges[edges > 1.5e-9]
        if edges.size < 1:
            raise spice.SimulationError("the divider gave no edge in the pre-run")
        first_div = float(edges[0])

    # Settling run and check run side by side
    settle_stop = (CYCLES + 1.5) * TREF
    pump = ""
    if "cp" not in behavioural:
        pump = work / "cp_lumped.sp"
        pump.write_text(lumped_pump())
    decks = [(settle_deck(include, pump, band, vlock, fit, settle_stop, "settle"), "settle")]
    if first_div is not None:
        check_stop = first_div + (CHECK_CYCLES + 0.5) * TREF
        decks.append((check_deck(include, band, vlock, first_div, check_stop, "check"), "check"))
    since = cpu_seconds()
    spice.run_together(decks, work, minutes=100)
    spice.figure("loop_cpu_minutes", (cpu_seconds() - since) / 60)

    table = spice.read_table(work / "settle.txt", ["ref", "div", "vctrl", "gear1", "gear0"])
    spice.ended(table, settle_stop)
    for name, value in settle(table, vdd).items():
        spice.figure(name, value)
    if first_div is not None:
        table = spice.read_table(work / "check.txt", names)
        spice.ended(table, check_stop)
        for name, value in check(table, vdd, NDIV).items():
            spice.figure(name, value)

if __name__ == "__main__":
    main()
