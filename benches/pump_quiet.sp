* pump bench, forced current and leakage
* ----------------------------------------------------------------------------
* pump_quiet.sp   cell 0 forced current and idle leakage
* ----------------------------------------------------------------------------

.param release = 2n
.param up_on   = 4n
.param up_off  = 9n
.param dn_on   = 12n
.param dn_off  = 17n
.param low     = 25n
.param hold    = 300n
.param settle  = 40n
.param span    = 150n
.param lead    = 2n
.param edge    = 30p
.param before  = 20p
.param high    = {low+hold+settle+span}
.param stop    = {high+hold+settle+span}
.param trim    = 8
.param freeze  = 0

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

Vvdd    vdd    0 {vdd}
Vhigh   high   0 {vdd}
Vtrim3  trim3  0 {vdd*bit(trim, 3)}
Vtrim2  trim2  0 {vdd*bit(trim, 2)}
Vtrim1  trim1  0 {vdd*bit(trim, 1)}
Vtrim0  trim0  0 {vdd*bit(trim, 0)}
Vfreeze frozen 0 {vdd*freeze}

* ----------------------------------------------------------------------------
* Detector, pump, filter and bias
* ----------------------------------------------------------------------------
* Gear 3, no standby, no hold. A frozen pump forces no current.
Xbias 0 trim3 trim2 trim1 trim0 vbp vbn vdd 0 bias
Xpfd ref div clear up upb dn dnb freeze_req wide vdd 0 pfd
Xcp up upb dn dnb high 0 force1 force0 frozen 0 vctrl vbp vbn vdd 0 cp
Xf vctrl high 0 0 0 preset vsel1 vsel0 lo_ref hi_ref vdd 0 filter

* starving gates of the three ring stages
Nload0 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload1 0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload2 0 vctrl 0 0 nmos_lvt l=40n nfin=8

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* The detector is held clear. Cell 0 is forced UP, then DN, at the preset
* level vdd/2, and vctrl is then preset to each window end and let go.
Vclear   s_clear   0  dc {vdd}
Rclear   s_clear   clear  1k
Vpreset  s_preset  0  PWL(0 {vdd} {release} {vdd} {release+edge} 0
+                         {low} 0 {low+edge} {vdd} {low+hold} {vdd} {low+hold+edge} 0
+                         {high} 0 {high+edge} {vdd} {high+hold} {vdd} {high+hold+edge} 0)
Rpreset  s_preset  preset  1k
Vvsel1   s_vsel1   0  PWL(0 0 {high-lead} 0 {high-lead+edge} {vdd})
Rvsel1   s_vsel1   vsel1  1k
Vvsel0   s_vsel0   0  PWL(0 0 {low-lead} 0 {low-lead+edge} {vdd} {high-lead} {vdd} {high-lead+edge} 0)
Rvsel0   s_vsel0   vsel0  1k
Vforce1  s_force1  0  PWL(0 0 {up_on} 0 {up_on+edge} {vdd} {up_off} {vdd} {up_off+edge} 0)
Rforce1  s_force1  force1  1k
Vforce0  s_force0  0  PWL(0 0 {dn_on} 0 {dn_on+edge} {vdd} {dn_off} {vdd} {dn_off+edge} 0)
Rforce0  s_force0  force0  1k

* idle clocks, low, each from a kit inverter
Vref  s_ref 0 dc {vdd}
Nrefp ref s_ref vdd vdd pmos_lvt l=20n nfin=2
Nrefn ref s_ref 0 0 nmos_lvt l=20n nfin=2
Cref  ref 0 {cwire}
Vdiv  s_div 0 dc {vdd}
Ndivp div s_div vdd vdd pmos_lvt l=20n nfin=2
Ndivn div s_div 0 0 nmos_lvt l=20n nfin=2
Cdiv  div 0 {cwire}

* ----------------------------------------------------------------------------
* Breakpoints
* ----------------------------------------------------------------------------
* ASAP7 needs steps of about 1 ps through a control edge, while the quiet
* rest runs at up to 1 ns. Eight 4 ps breakpoints from 20 ps ahead of each
* edge bring the step down there.
Vtick0  tick0  0 PULSE(0 1 {release-before} 4p 4p 4p 16p 8)
Vtick1  tick1  0 PULSE(0 1 {up_on-before} 4p 4p 4p 16p 8)
Vtick2  tick2  0 PULSE(0 1 {up_off-before} 4p 4p 4p 16p 8)
Vtick3  tick3  0 PULSE(0 1 {dn_on-before} 4p 4p 4p 16p 8)
Vtick4  tick4  0 PULSE(0 1 {dn_off-before} 4p 4p 4p 16p 8)
Vtick5  tick5  0 PULSE(0 1 {low-lead-before} 4p 4p 4p 16p 8)
Vtick6  tick6  0 PULSE(0 1 {low-before} 4p 4p 4p 16p 8)
Vtick7  tick7  0 PULSE(0 1 {low+hold-before} 4p 4p 4p 16p 8)
Vtick8  tick8  0 PULSE(0 1 {high-lead-before} 4p 4p 4p 16p 8)
Vtick9  tick9  0 PULSE(0 1 {high-before} 4p 4p 4p 16p 8)
Vtick10 tick10 0 PULSE(0 1 {high+hold-before} 4p 4p 4p 16p 8)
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

.option method=trap
.tran 1p {stop} 0 1n
.save v(vctrl) v(xf.cz)

.control
set num_threads=1
run
wrdata pump_quiet.txt v(vctrl) v(xf.cz)
.endc
.end
