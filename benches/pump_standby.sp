* pump bench, each cell's own standby current
* ----------------------------------------------------------------------------
* pump_standby.sp   source currents in standby and cell 0 active
* ----------------------------------------------------------------------------

.param trim = 8

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

Vvdd    vdd    0 {vdd}
Vhigh   high   0 {vdd}
Vtrim3  trim3  0 {vdd*bit(trim, 3)}
Vtrim2  trim2  0 {vdd*bit(trim, 2)}
Vtrim1  trim1  0 {vdd*bit(trim, 1)}
Vtrim0  trim0  0 {vdd*bit(trim, 0)}

* ----------------------------------------------------------------------------
* Pump and bias
* ----------------------------------------------------------------------------
* Gear 1 with vctrl held at Vpre. Standby and freeze are asserted, as the
* sequencer leaves them in standby, and the detector's outputs are idle.
Xbias stby trim3 trim2 trim1 trim0 vbp vbn vdd 0 bias
Xcp 0 high 0 high gear1 gear0 force1 force0 freeze stby vctrl vbp vbn vdd 0 cp
Vgear1 gear1 0 0
Vgear0 gear0 0 0
Vhold vctrl 0 {vdd/2}

Vstby    s_stby    0 {vdd}
Rstby    s_stby    stby    1k
Vfreeze  s_freeze  0 {vdd}
Rfreeze  s_freeze  freeze  1k
Vforce1  s_force1  0 0
Rforce1  s_force1  force1  1k
Vforce0  s_force0  0 0
Rforce0  s_force0  force0  1k

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
* Each source's own drain current is read from the kit's operating-point
* variable ids, so no cell is inferred from a total. Standby first, then
* cell 0 forced UP and forced DN with standby and freeze released, in the
* trim gear as the calibration forces it, because in gear 1 force drives
* every cell.
.option method=trap klu

.control
set num_threads=1
op
let up0 = @n.xcp.xcell0.nupsrc[ids]
let dn0 = @n.xcp.xcell0.ndnsrc[ids]
let up1 = @n.xcp.xcell1.nupsrc[ids]
let dn1 = @n.xcp.xcell1.ndnsrc[ids]
let up2 = @n.xcp.xcell2.nupsrc[ids]
let dn2 = @n.xcp.xcell2.ndnsrc[ids]
let up3 = @n.xcp.xcell3.nupsrc[ids]
let dn3 = @n.xcp.xcell3.ndnsrc[ids]
let up4 = @n.xcp.xcell4.nupsrc[ids]
let dn4 = @n.xcp.xcell4.ndnsrc[ids]
let up5 = @n.xcp.xcell5.nupsrc[ids]
let dn5 = @n.xcp.xcell5.ndnsrc[ids]
let up6 = @n.xcp.xcell6.nupsrc[ids]
let dn6 = @n.xcp.xcell6.ndnsrc[ids]
let up7 = @n.xcp.xcell7.nupsrc[ids]
let dn7 = @n.xcp.xcell7.ndnsrc[ids]
let up8 = @n.xcp.xcell8.nupsrc[ids]
let dn8 = @n.xcp.xcell8.ndnsrc[ids]
let up9 = @n.xcp.xcell9.nupsrc[ids]
let dn9 = @n.xcp.xcell9.ndnsrc[ids]
let up10 = @n.xcp.xcell10.nupsrc[ids]
let dn10 = @n.xcp.xcell10.ndnsrc[ids]
let up11 = @n.xcp.xcell11.nupsrc[ids]
let dn11 = @n.xcp.xcell11.ndnsrc[ids]
let up12 = @n.xcp.xcell12.nupsrc[ids]
let dn12 = @n.xcp.xcell12.ndnsrc[ids]
let up13 = @n.xcp.xcell13.nupsrc[ids]
let dn13 = @n.xcp.xcell13.ndnsrc[ids]
let up14 = @n.xcp.xcell14.nupsrc[ids]
let dn14 = @n.xcp.xcell14.ndnsrc[ids]
let up15 = @n.xcp.xcell15.nupsrc[ids]
let dn15 = @n.xcp.xcell15.ndnsrc[ids]
print up0 dn0 up1 dn1 up2 dn2 up3 dn3 up4 dn4 up5 dn5 up6 dn6 up7 dn7 up8 dn8 up9 dn9 up10 dn10 up11 dn11 up12 dn12 up13 dn13 up14 dn14 up15 dn15
let vdd = v(vdd)
set vdd = $&vdd
alter vstby dc = 0
alter vfreeze dc = 0
alter vgear1 dc = $vdd
alter vgear0 dc = $vdd
alter vforce1 dc = $vdd
op
let unit_up = @n.xcp.xcell0.nupsrc[ids]
print unit_up
alter vforce1 dc = 0
alter vforce0 dc = $vdd
op
let unit_dn = @n.xcp.xcell0.ndnsrc[ids]
print unit_dn
.endc
.end
