* maplock pump bench, own drain current of sources that share a node
* ----------------------------------------------------------------------------
* pump_opvar.sp   test input of tests/test_pump_bench.py
* ----------------------------------------------------------------------------
* Two cells' UP sources of 8 and 2 fins drive one held node, as the pump's
* cells drive dump, and a third drives a node of its own. The kit's
* operating-point variable ids of each source must give its own current:
* the two shared ones add up to the held source's current and differ by
* about their fin ratio, and the lone one equals its own source's current.
* The test includes the kit's typical model file under the title line.

.subckt source out bias vdd nf=8
Nsrc out bias vdd vdd pmos_lvt l=40n nfin={nf}
.ends source

Vvdd   vdd   0 0.7
Vbias  bias  0 0.35
Xcell0 dump  bias vdd source nf=8
Xcell1 dump  bias vdd source nf=2
Xcell2 alone bias vdd source nf=8
Vdump  dump  0 0.3
Valone alone 0 0.3

.control
set num_threads=1
op
let own0   = @n.xcell0.nsrc[ids]
let own1   = @n.xcell1.nsrc[ids]
let own2   = @n.xcell2.nsrc[ids]
let shared = i(vdump)
let lone   = i(valone)
print own0 own1 own2 shared lone
.endc
.end
