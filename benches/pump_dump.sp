* pump bench, dump node against vctrl in gear 1
* ----------------------------------------------------------------------------
* pump_dump.sp   UP alone, then DN alone, from a preset level
* ----------------------------------------------------------------------------

* edges, release and run
.param release = 1.5n
.param half    = 2n
.param edge    = 30p
.param ref1    = 3n
.param ref2    = 7n
.param div1    = 3.1n
.param div2    = 6.9n
.param stop    = 10.01n
.param step    = 200p

* preset level: 0 Vpre, 1 window low, 2 window high
.param level   = 0

* breakpoint windows after each edge
.param lead    = 20p
.param fine    = 300p
.param settle  = 400p
.param fall    = 40p
.param after   = 100p
.param cleared = 400p

.param lo1 = {min(ref1, div1)}
.param hi1 = {max(ref1, div1)}
.param lo2 = {min(ref2, div2)}
.param hi2 = {max(ref2, div2)}

Vvdd  vdd  0 {vdd}
Vhigh high 0 {vdd}

* ----------------------------------------------------------------------------
* Detector, pump, filter and bias
* ----------------------------------------------------------------------------
* trim code 8, gear 1, no standby, no freeze, no hold
Xbias 0 high 0 0 0 vbp vbn vdd 0 bias
Xpfd ref div clear up upb dn dnb freeze_req wide vdd 0 pfd
Xcp up upb dn dnb 0 0 force1 force0 0 0 vctrl vbp vbn vdd 0 cp
Xf vctrl 0 0 0 0 preset vsel1 vsel0 lo_ref hi_ref vdd 0 filter

* starving gates of the three ring stages
Nload0 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload1 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload2 0 vctrl 0 0 nmos_lvt l=40n nfin=8

* ----------------------------------------------------------------------------
* Controls and clocks
* ----------------------------------------------------------------------------
Vclear   s_clear   0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rclear   s_clear   clear   1k
Vpreset  s_preset  0 PWL(0 {vdd} {release} {vdd} {release+edge} 0)
Rpreset  s_preset  preset  1k
Vvsel1   s_vsel1   0 dc {vdd*(level == 2)}
Rvsel1   s_vsel1   vsel1   1k
Vvsel0   s_vsel0   0 dc {vdd*(level == 1)}
Rvsel0   s_vsel0   vsel0   1k
Vforce1  s_force1  0 dc 0
Rforce1  s_force1  force1  1k
Vforce0  s_force0  0 dc 0
Rforce0  s_force0  force0  1k

* each clock rises at the kit inverter's output
Vref  s_ref 0 PWL(0 {vdd}
+     {ref1} {vdd} {ref1+edge} 0 {ref1+half} 0 {ref1+half+edge} {vdd}
+     {ref2} {vdd} {ref2+edge} 0 {ref2+half} 0 {ref2+half+edge} {vdd})
Nrefp ref s_ref vdd vdd pmos_lvt l=20n nfin=2
Nrefn ref s_ref 0 0 nmos_lvt l=20n nfin=2
Cref  ref 0 {cwire}
Vdiv  s_div 0 PWL(0 {vdd}
+     {div1} {vdd} {div1+edge} 0 {div1+half} 0 {div1+half+edge} {vdd}
+     {div2} {vdd} {div2+edge} 0 {div2+half} 0 {div2+half+edge} {vdd})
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
Vtick0  tick0  0 PULSE(0 1 {release-lead} 16p 16p 16p 64p {ceil((cleared+lead)/64p)})
Vtick1  tick1  0 PULSE(0 1 {lo1-lead} 4p 4p 4p 16p {ceil((hi1+fine-lo1+lead)/16p)})
Vtick2  tick2  0 PULSE(0 1 {hi1+fine} 16p 16p 16p 64p {ceil((settle-fine)/64p)})
Vtick3  tick3  0 PULSE(0 1 {lo1+half-lead} 4p 4p 4p 16p {ceil((hi1+fall-lo1+lead)/16p)})
Vtick4  tick4  0 PULSE(0 1 {hi1+half+fall} 16p 16p 16p 64p {ceil((after-fall)/64p)})
Vtick5  tick5  0 PULSE(0 1 {lo2-lead} 4p 4p 4p 16p {ceil((hi2+fine-lo2+lead)/16p)})
Vtick6  tick6  0 PULSE(0 1 {hi2+fine} 16p 16p 16p 64p {ceil((settle-fine)/64p)})
Vtick7  tick7  0 PULSE(0 1 {lo2+half-lead} 4p 4p 4p 16p {ceil((hi2+fall-lo2+lead)/16p)})
Vtick8  tick8  0 PULSE(0 1 {hi2+half+fall} 16p 16p 16p 64p {ceil((after-fall)/64p)})
Rtick0  tick0  0 1meg
Rtick1  tick1  0 1meg
Rtick2  tick2  0 1meg
Rtick3  tick3  0 1meg
Rtick4  tick4  0 1meg
Rtick5  tick5  0 1meg
Rtick6  tick6  0 1meg
Rtick7  tick7  0 1meg
Rtick8  tick8  0 1meg

* KLU and the node shunt, as in the seeds' deck
.option method=trap klu rshunt=1e12
.tran 1p {stop} 0 {step}
.save v(vctrl) v(xcp.dump)

.control
set num_threads=1
run
wrdata pump_dump.txt v(vctrl) v(xcp.dump)
.endc
.end
