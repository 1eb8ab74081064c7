# ----------------------------------------------------------------------------
# ring_gen.py   writes blocks/ring.sp from the ring sizes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# Sizes
# C0 is the band-0 ring-node capacitance in fF, r the band ratio, sw the
# switch fins per fF, cfix the fixed node load in fF, scale the fins of one
# unit of stage width, B and Cn the tuning and always-on units of a stage.
p = {"C0": 183, "r": 1.08, "sw": 1.5, "cfix": 76, "scale": 80, "B": 4, "Cn": 4}
C0, r, sw, cfix, scale = p["C0"], p["r"], p["sw"], p["cfix"], p["scale"]
caps = [C0 * (r - 1) * r ** (j - 1) for j in range(1, 16)]
S = scale

def cw(nets):
    w = max(len(n) for n in nets)
    return "\n".join(f"Cw_{n:<{w}} {n:<{w}} vss  {{cwire}}" for n in nets)

def rule(title):
    bar = "* " + "-" * 76
    return f"{bar}\n* {title}\n{bar}"

out = []
out.append(rule("ring.sp   current-starved ring with decoded band bank"))
out.append("* Written by maplock/ring_gen.py. Change the sizes there and run it again.")
out.append("")
# helpers
out.append(rule("Decoder gates"))
out.append("""
.subckt ring_inv a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
.ends ring_inv

.subckt ring_nand a b y vdd vss
Npa y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Npb y  b  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nna y  a  m    vss  nmos_lvt l=20n nfin=2 ; static decode only
Nnb m  b  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Cw_m m vss {cwire}
.ends ring_nand

.subckt ring_nor a b y vdd vss
Npa m  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Npb y  b  m    vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nna y  a  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Nnb y  b  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Cw_m m vss {cwire}
.ends ring_nor
""")
out.append(rule("Starved stage"))
out.append(f"""* The second input is en in the first stage and vdd in the others, so every
* stage has the same stack and load.
.subckt ring_stage in en y vctrl pbias vdd vss
Npa  y   in   vp   vdd  pmos_lvt l=40n nfin={4*S:<4d} ; sets band 0 speed
Npb  y   en   vp   vdd  pmos_lvt l=40n nfin={4*S:<4d} ; holds y high when en is low
Nna  y   in   mid  vss  nmos_lvt l=40n nfin={8*S:<4d} ; stack of two, doubled
Nnb  mid en   vn   vss  nmos_lvt l=40n nfin={8*S:<4d} ; stack of two, doubled
Nnc  vn  vctrl vss vss  nmos_lvt l=40n nfin={p['B']*S:<4d} ; tuning path
Nno  vn  vdd  vss  vss  nmos_lvt l=40n nfin={p['Cn']*S:<4d} ; always-on floor, sets the tuning gain
Npc  vp  pbias vdd vdd  pmos_lvt l=40n nfin={p['B']*S:<4d} ; mirror of the tuning path
Npo  vp  vss  vdd  vdd  pmos_lvt l=40n nfin={p['Cn']*S:<4d} ; always-on floor
{cw(["mid", "vn", "vp"])}
.ends ring_stage
""")
out.append(rule("Band bank of one stage"))
ports = " ".join(f"t{j}" for j in range(15, 0, -1))
lines = [f".subckt ring_bank y {ports} vdd vss"]
lines.append("* Each cell is a capacitor to ground through a switch, held at vdd by a")
lines.append("* high-value resistor when off so the switch never turns on as y swings.")
for j in range(1, 16):
    c = caps[j - 1]
    nf = max(2, round(c * sw))
    lines.append(f"C{j:<2d}  y    b{j:<2d} {{{c:.2f}f*cscale}}")
    lines.append(f"N{j:<2d}  b{j:<2d} t{j:<2d} vss  vss  nmos_lvt l=20n nfin={nf:<3d} ; Ron times C{j} near 2 ps")
    lines.append(f"R{j:<2d}  b{j:<2d} vdd  {{400k*rscale}}")
if cfix > 0:
    lines.append(f"Cfix y    vss  {{{cfix:.1f}f*cscale}}")
lines.append(cw([f"b{j}" for j in range(1, 16)]))
lines.append(".ends ring_bank")
out.append("\n".join(lines) + "\n")
out.append(rule("Output buffer"))
out.append("""
.subckt ring_buffer a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=4 ; div2 and outgate clock inputs
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=4 ; div2 and outgate clock inputs
.ends ring_buffer
""")
# top
body = [".subckt ring vctrl band3 band2 band1 band0 en out outb vdd vss", ""]
body.append(rule("Bias mirror"))
body.append(f"""Nmc  pbias vctrl mc  vss  nmos_lvt l=40n nfin={p['B']*S//4:<4d} ; quarter of a tuning path
Nme  mc   en   vss  vss  nmos_lvt l=40n nfin={p['B']*S//2:<4d} ; no mirror current in standby
Nmp  pbias pbias vdd vdd  pmos_lvt l=40n nfin={p['B']*S//4:<4d} ; quarter of a tuning path
""")
body.append(rule("Ring"))
body.append("""Xs1  n3  en   n1  vctrl pbias vdd vss  ring_stage
Xs2  n1  vdd  n2  vctrl pbias vdd vss  ring_stage
Xs3  n2  vdd  n3  vctrl pbias vdd vss  ring_stage
""")
body.append(rule("Thermometer decode"))
body.append("""Xi0  band0 b0n  vdd vss  ring_inv
Xi1  band1 b1n  vdd vss  ring_inv
Xi2  band2 b2n  vdd vss  ring_inv
Xi3  band3 b3n  vdd vss  ring_inv

Xu1  b1n  b0n  u1   vdd vss  ring_nand
Xu3  b1n  b0n  u3   vdd vss  ring_nor

Xs1n band2 u1    s1n vdd vss  ring_nor
Xs2n band2 band1 s2n vdd vss  ring_nor
Xs3n band2 u3    s3n vdd vss  ring_nor
Xs5n band2 u1    s5n vdd vss  ring_nand
Xs6n band2 band1 s6n vdd vss  ring_nand
Xs7n band2 u3    s7n vdd vss  ring_nand
""")
sn = {1: "s1n", 2: "s2n", 3: "s3n", 4: "b2n", 5: "s5n", 6: "s6n", 7: "s7n"}
tl = []
for j in range(1, 8):
    tl.append(f"Xt{j:<3d}b3n  {sn[j]:<4s} t{j:<3d} vdd vss  ring_nand")
tl.append("")
for j in range(1, 8):
    tl.append(f"Xt{j+8:<3d}b3n  {sn[j]:<4s} t{j+8:<3d} vdd vss  ring_nor")
tl.append("")
tl.append("Xt8  b3n  t8   vdd vss  ring_inv")
body.append("\n".join(tl) + "\n")
body.append(rule("Band banks"))
tports = " ".join(f"t{j}" for j in range(15, 0, -1))
for n in (1, 2, 3):
    body.append(f"Xb{n}  n{n} {tports} vdd vss  ring_bank")
body.append("")
body.append(rule("Output buffers"))
body.append("""* outb is one inverter later than out. A small cross-coupled pair pulls the
* two edges together.
Xo1  n3  a    vdd vss  ring_inv
Xo2  a   out  vdd vss  ring_buffer
Xo3  a   c    vdd vss  ring_inv
Xo4  c   outb vdd vss  ring_buffer
Xo5  out outb vdd vss  ring_inv
Xo6  outb out vdd vss  ring_inv
""")
body.append(rule("Wire loads"))
nets = ["pbias", "mc", "n1", "n2", "n3", "b0n", "b1n", "b2n", "b3n", "u1", "u3"] + [sn[j] for j in (1,2,3,5,6,7)] + [f"t{j}" for j in range(1, 16)] + ["a", "c", "out", "outb"]
body.append(cw(nets))
body.append("")
body.append(".ends ring")
out.append("\n".join(body))
TARGET = Path(__file__).resolve().parent.parent / "blocks" / "ring.sp"


def text():
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else TARGET).write_text(text())
