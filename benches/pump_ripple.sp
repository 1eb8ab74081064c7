* pump bench, ripple with the product's load on vctrl
* ----------------------------------------------------------------------------
* pump_ripple.sp   three cycles with vmon and the running ring
* ----------------------------------------------------------------------------

* edges, release and run. The divided edges are fb1 to fb3, because a
* parameter named div2 would clash with the divider's subcircuit.
.param release = 1.5n
.param half    = 2n
.param edge    = 30p
.param ref1    = 3n
.param ref2    = 7n
.param ref3    = 11n
.param fb1    = 2.985n
.param fb2    = 7n
.param fb3    = 11.015n
.param stop    = 14.01n
.param step    = 2p
.param band    = 9

* breakpoint windows after each edge
.param lead    = 20p
.param fine    = 300p
.param settle  = 400p
.param fall    = 40p
.param after   = 100p
.param cleared = 400p

.param lo1 = {min(ref1, fb1)}
.param hi1 = {max(ref1, fb1)}
.param lo2 = {min(ref2, fb2)}
.param hi2 = {max(ref2, fb2)}
.param lo3 = {min(ref3, fb3)}
.param hi3 = {max(ref3, fb3)}

Vvdd  vdd  0 {vdd}
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Detector, pump, filter and bias
* ----------------------------------------------------------------------------
* trim code 8, gear 3, no standby, no freeze, no hold
Xbias 0 high 0 0 0 vbp vbn vdd 0 bias
Xpfd ref div clear up upb dn dnb freeze_req wide vdd 0 pfd
Xcp up upb dn dnb high 0 force1 force0 0 0 vctrl vbp vbn vdd 0 cp
Xf vctrl high 0 0 0 preset vsel1 vsel0 lo_ref hi_ref vdd 0 filter

* ----------------------------------------------------------------------------
* Loads on vctrl
* ----------------------------------------------------------------------------
* vmon on the filter's taps, clocked by the reference, and the ring running
* in the band of the lock point with its loop loads (fb2 and outgate)
Xvmon  vctrl ref lo_ref hi_ref win_lo win_hi vdd 0 vmon
Xring  vctrl band3 band2 band1 band0 en ring ringb vdd 0 ring
Xhalf  ring en half halfb vdd 0 div2
Xgate  ring en clk_out vdd 0 outgate
Cload  clk_out 0 20f

Ven    en_drive    0 pwl(0 0 50p 0 80p {vdd})
Ren    en_drive    en 1k
Vband3 band3_drive 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Rband3 band3_drive band3 1k
Vband2 band2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Rband2 band2_drive band2 1k
Vband1 band1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Rband1 band1_drive band1 1k
Vband0 band0_drive 0 {vdd*(band - 2*floor(band/2))}
Rband0 band0_drive band0 1k

* ----------------------------------------------------------------------------
* Controls and clocks
* ----------------------------------------------------------------------------
Vclear   s_clear   0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rclear   s_clear   clear   1k
Vpreset  s_preset  0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rpreset  s_preset  preset  1k
Vvsel1   s_vsel1   0 dc 0
Rvsel1   s_vsel1   vsel1   1k
Vvsel0   s_vsel0   0 dc 0
Rvsel0   s_vsel0   vsel0   1k
Vforce1  s_force1  0 dc 0
Rforce1  s_force1  force1  1k
Vforce0  s_force0  0 dc 0
Rforce0  s_force0  force0  1k

* each clock rises at the kit inverter's output
Vref  s_ref 0 PWL(0 {vdd}
+     {ref1} {vdd} {ref1+edge} 0 {ref1+half} 0 {ref1+half+edge} {vdd}
+     {ref2} {vdd} {ref2+edge} 0 {ref2+half} 0 {ref2+half+edge} {vdd}
+     {ref3} {vdd} {ref3+edge} 0 {ref3+half} 0 {ref3+half+edge} {vdd})
Nrefp ref s_ref vdd vdd pmos_lvt l=20n nfin=2
Nrefn ref s_ref 0 0 nmos_lvt l=20n nfin=2
Cref  ref 0 {cwire}
Vdiv  s_div 0 PWL(0 {vdd}
+     {fb1} {vdd} {fb1+edge} 0 {fb1+half} 0 {fb1+half+edge} {vdd}
+     {fb2} {vdd} {fb2+edge} 0 {fb2+half} 0 {fb2+half+edge} {vdd}
+     {fb3} {vdd} {fb3+edge} 0 {fb3+half} 0 {fb3+half+edge} {vdd})
Ndivp div s_div vdd vdd pmos_lvt l=20n nfin=2
Ndivn div s_div 0 0 nmos_lvt l=20n nfin=2
Cdiv  div 0 {cwire}

* ----------------------------------------------------------------------------
* Breakpoints
* ----------------------------------------------------------------------------
* 4 ps apart while the detector and pump carry charge after a rising edge
* and while the flip-flop masters switch after a falling one, 16 ps apart
* while the rest settles. ngspice restarts at a tenth of the gap after
* each breakpoint, and the kit stops the solver on a long step without them.
* The ring starts with en at 50 ps and needs steps of a few ps there.
Vring   tickr  0 PULSE(0 1 40p 4p 4p 4p 16p 25)
Rring   tickr  0 1meg
Vtick0  tick0  0 PULSE(0 1 {release-lead} 16p 16p 16p 64p {ceil((cleared+lead)/64p)})
Vtick1  tick1  0 PULSE(0 1 {lo1-lead} 4p 4p 4p 16p {ceil((hi1+fine-lo1+lead)/16p)})
Vtick2  tick2  0 PULSE(0 1 {hi1+fine} 16p 16p 16p 64p {ceil((settle-fine)/64p)})
Vtick3  tick3  0 PULSE(0 1 {lo1+half-lead} 4p 4p 4p 16p {ceil((hi1+fall-lo1+lead)/16p)})
Vtick4  tick4  0 PULSE(0 1 {hi1+half+fall} 16p 16p 16p 64p {ceil((after-fall)/64p)})
Vtick5  tick5  0 PULSE(0 1 {lo2-lead} 4p 4p 4p 16p {ceil((hi2+fine-lo2+lead)/16p)})
Vtick6  tick6  0 PULSE(0 1 {hi2+fine} 16p 16p 16p 64p {ceil((settle-fine)/64p)})
Vtick7  tick7  0 PULSE(0 1 {lo2+half-lead} 4p 4p 4p 16p {ceil((hi2+fall-lo2+lead)/16p)})
Vtick8  tick8  0 PULSE(0 1 {hi2+half+fall} 16p 16p 16p 64p {ceil((after-fall)/64p)})
Vtick9  tick9  0 PULSE(0 1 {lo3-lead} 4p 4p 4p 16p {ceil((hi3+fine-lo3+lead)/16p)})
Vtick10 tick10 0 PULSE(0 1 {hi3+fine} 16p 16p 16p 64p {ceil((settle-fine)/64p)})
Vtick11 tick11 0 PULSE(0 1 {lo3+half-lead} 4p 4p 4p 16p {ceil((hi3+fall-lo3+lead)/16p)})
Vtick12 tick12 0 PULSE(0 1 {hi3+half+fall} 16p 16p 16p 64p {ceil((after-fall)/64p)})
Rtick0  tick0  0 1meg
Rtick1  tick1  0 1meg
Rtick2  tick2  0 1meg
Rtick3  tick3  0 1meg
Rtick4  tick4  0 1meg
Rtick5  tick5  0 1meg
Rtick6  tick6  0 1meg
Rtick7  tick7  0 1meg
Rtick8  tick8  0 1meg
Rtick9  tick9  0 1meg
Rtick10 tick10 0 1meg
Rtick11 tick11 0 1meg
Rtick12 tick12 0 1meg

* The running ring stops the solver on steps over a few ps, as in the ring's
* own decks, and KLU with the node shunt takes a sixth less time a step.
.option method=trap klu rshunt=1e12
.tran 1p {stop} 0 {step}
.save v(vctrl) v(xf.cz)

.control
set num_threads=1
run
wrdata pump_ripple.txt v(vctrl) v(xf.cz)
.endc
.end
