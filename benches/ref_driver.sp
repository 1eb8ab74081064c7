* ----------------------------------------------------------------------------
* ref_driver.sp   reference of the loop runs, through a kit inverter
* ----------------------------------------------------------------------------
* The reference comes from a kit inverter, as in the block fits, so that the
* detector's two inputs have edges of one kind. Its source has 100 ohm,
* without which the solver fails at the end of a pre-run at ss and ff.
* ref_first (the inverter's first rising edge), tref, vdd and cwire are
* global parameters of the deck that includes it.
.subckt ref_driver ref vdd vss
Vrefsrc refdrive vss pulse({vdd} 0 {ref_first - 15p} 30p 30p {tref/2 - 30p} {tref})
Rrefsrc refdrive refsrc 100
Nrefp   ref      refsrc vdd vdd pmos_lvt l=20n nfin=2
Nrefn   ref      refsrc vss vss nmos_lvt l=20n nfin=2
Cref    ref      vss {cwire}
.ends ref_driver
