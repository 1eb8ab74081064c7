# ----------------------------------------------------------------------------
# bias.py   bias start-up, wake, trim sweep and power bench
# ----------------------------------------------------------------------------

import sys

from maplock import bias, spice

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------

RAMP       = 10e-9
EDGE       = 30e-12
SLEEP      = 120e-9
WAKE       = 160e-9
SWEEP      = 220e-9
SLOT       = 10e-9
CODES      = 16
STOP       = SWEEP + CODES * SLOT
TAIL       = 20e-9
GUARD      = 1e-9
LOADS      = 16
START_CODE = 8

VECTORS = ["vdd", "stby", "supply", "sense"]


def bit_pwl(bit, vdd):
    points = [(0.0, 0.0), (RAMP, vdd if (START_CODE >> bit) & 1 else 0.0)]
    level = points[-1][1]
    for slot in range(CODES):
        new = vdd if (slot >> bit) & 1 else 0.0
        if new != level:
            start = SWEEP + slot * SLOT
            points += [(start, level), (start + EDGE, new)]
            level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(corner):
    vdd = corner["vdd"]
    lines = ["* bias start-up from a dead supply, standby wake and trim sweep",
             spice.includes(),
             ".option method=trap",
             "",
             "* supplies",
             "* The UP loads draw from their own supply, so power_uw is the bias alone.",
             f"Vsupply  supply   0 PWL(0 0 {RAMP:g} {vdd:g})",
             "Rsupply  supply   vdd 2",
             f"Vload    vdd_load 0 PWL(0 0 {RAMP:g} {vdd:g})",
             f"Vmid     mid      0 PWL(0 0 {RAMP:g} {vdd / 2:g})",
             "",
             "* controls through a source resistance",
             f"Vstby    stby_in  0 PWL(0 0 {SLEEP:g} 0 {SLEEP + EDGE:g} {vdd:g} {WAKE:g} {vdd:g} {WAKE + EDGE:g} 0)",
             "Rstby    stby_in  stby 1k"]
    for bit in range(3, -1, -1):
        lines += [f"Vtrim{bit}   trim{bit}_in 0 PWL({bit_pwl(bit, vdd)})",
                  f"Rtrim{bit}   trim{bit}_in trim{bit} 1k"]
    lines += ["",
              "Xbias    stby trim3 trim2 trim1 trim0 vbp vbn vdd 0 bias",
              "",
              "* sense mirror at vdd/2",
              "Nsense   sense_drain vbn 0 0 nmos_lvt l=40n nfin=8",
              "Vsense   mid sense_drain 0",
              "",
              "* pump gate load, 16 cells"]
    for index in range(LOADS - 1):
        lines += [f"Nload_n{index} load_n{index} vbn 0 0 nmos_lvt l=40n nfin=8",
                  f"Rload_n{index} mid load_n{index} 1k"]
    for index in range(LOADS):
        lines += [f"Nload_p{index} load_p{index} vbp vdd_load vdd_load pmos_lvt l=40n nfin=8",
                  f"Rload_p{index} load_p{index} mid 1k"]
    lines += ["",
              ".save v(vdd) v(stby) i(Vsupply) i(Vsense)",
              ".control",
              f"tran 1p {STOP:g} 0 10p",
              "wrdata bias.txt v(vdd) v(stby) i(Vsupply) i(Vsense)",
              ".endc",
              ".end"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(table, vdd):
    time = table["time"]
    sense = table["sense"]
    drawn = -table["supply"]

    ready = bias.first_crossing(time, table["vdd"], 0.9 * vdd, "rise")
    settled = bias.final_value(time, sense, SLEEP - TAIL, SLEEP - GUARD)
    start = bias.settle_time(time, sense, ready, SLEEP - GUARD, settled)

    asleep = bias.first_crossing(time, table["stby"], 0.5 * vdd, "fall", after=SLEEP)
    awake = bias.final_value(time, sense, SWEEP - TAIL, SWEEP - GUARD)
    wake = bias.settle_time(time, sense, asleep, SWEEP - GUARD, awake)

    currents = bias.slot_values(time, sense, [SWEEP + slot * SLOT for slot in range(CODES)], SLOT)
    dac = bias.dac_figures(currents)
    power = bias.mean_power(time, table["vdd"], drawn, SLEEP - TAIL, SLEEP - GUARD)

    return {"start_ns": start * 1e9,
            "iunit_ua": currents[START_CODE] * 1e6,
            "dac_ratio": dac["ratio"],
            "dac_step_pct": dac["step_pct"],
            "dac_monotonic": dac["monotonic"],
            "wake_ns": wake * 1e9,
            "power_uw": power * 1e6}


def main():
    corner = spice.corner()
    where = spice.folder("bias")
    spice.run(deck(corner), where, "bias", minutes=20)
    table = spice.read_table(where / "bias.txt", VECTORS)
    spice.ended(table, STOP)
    for name, value in figures(table, corner["vdd"]).items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, bias.BiasError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
