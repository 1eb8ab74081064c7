* ----------------------------------------------------------------------------
* behavioural.sp   ideal stand-ins with the ports of the blocks
* ----------------------------------------------------------------------------

.model behavioural_bit    adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model behavioural_level  dac_bridge (out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model behavioural_flop   d_dff (clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0)
.model behavioural_reset  d_or (rise_delay=30e-12 fall_delay=5e-12)
.model behavioural_and    d_and (rise_delay=1e-12 fall_delay=1e-12)
.model behavioural_high   d_pullup
.model behavioural_low    d_pulldown

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
.subckt pfd ref div clear up upb dn dnb vdd vss
Abits   [ref div clear] [dref ddiv dclear] behavioural_bit
Ahigh   one  behavioural_high
Alow    zero behavioural_low
Aup     one dref zero reset qup qupb behavioural_flop
Adn     one ddiv zero reset qdn qdnb behavioural_flop
Aboth   [qup qdn] both behavioural_and
Areset  [both dclear] reset behavioural_reset
Alevels [qup qupb qdn qdnb] [up upb dn dnb] behavioural_level
.ends pfd

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------
* Cells on: 16, 4, 1 and 1 for gear codes 0 to 3.
.subckt cp up upb dn dnb gear1 gear0 force1 force0 freeze stby out vbp vbn vdd vss
.param icp_unit = 40e-6
Bcells cells vss v = v(gear1) > {vdd/2} ? 1 : v(gear0) > {vdd/2} ? 4 : 16
Bpump  vss out  i = v(freeze) > {vdd/2} ? 0 : {icp_unit}*v(cells)*
+                   (max(v(up), v(force1)) - max(v(dn), v(force0)))/{vdd}
.ends cp

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
.subckt filter vctrl gear1 gear0 freeze hold preset vsel1 vsel0 vdd vss
.param rz = {6.85k*rscale} cz = {16.1p*cscale} cp = {1.46p*cscale}
Bshare share vss v = (v(gear1) > {vdd/2} ^ v(gear0) > {vdd/2}) ? 0.5 : v(gear1) > {vdd/2} ? 1 : 0.25
Brz    vctrl cz i = (v(vctrl) - v(cz))/({rz}*(v(freeze) > {vdd/2} ? 0.25 : v(share)))
Bpre   vctrl vss i = v(preset) > {vdd/2} ? (v(vctrl) - {vdd/2})/100 : 0
Bprez  cz   vss i = v(preset) > {vdd/2} ? (v(cz) - {vdd/2})/100 : 0
Ccz    cz vss {cz}
Ccp    vctrl vss {cp}
.ends filter

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* The phase is kept in cycles on a 1 F capacitor and the outputs are smooth
* functions of it, so the solver meets no hard edge. ring_ftop, ring_ratio,
* ring_kratio and ring_floor are global parameters fitted to the ring bench.
.subckt ring vctrl band3 band2 band1 band0 en out outb vdd vss
Bband  code vss v = 8*(v(band3) > {vdd/2}) + 4*(v(band2) > {vdd/2}) + 2*(v(band1) > {vdd/2}) + (v(band0) > {vdd/2})
Bfreq  vss phase i = v(en) > {vdd/2} ? {ring_ftop}*pow({ring_ratio}, -v(code))*max({ring_floor}, 1 + {ring_kratio}*(v(vctrl) - {vdd/2})) : 0
Cphase phase vss 1
Rphase phase vss 1e15
Bout   out  vss v = {vdd/2}*(1 + tanh(8*sin(2*pi*v(phase) - 1e-3)))
Boutb  outb vss v = {vdd} - v(out)
.ends ring

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------
.subckt div2 in en q qb vdd vss
Abits   [in en] [din den] behavioural_bit
Adiv    din dq behavioural_half
.model behavioural_half d_fdiv (div_factor=2 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
Alevels [dq] [q] behavioural_level
Bqb     qb vss v = {vdd} - v(q)
.ends div2

.subckt counter clk m3 m2 m1 m0 rst div vdd vss
Abits   [clk] [dclk] behavioural_bit
Adiv    dclk ddiv behavioural_count
.model behavioural_count d_fdiv (div_factor={count_ratio} high_cycles={count_ratio/2} i_count=0 rise_delay=5e-12 fall_delay=5e-12)
Alevels [ddiv] [div] behavioural_level
.ends counter
