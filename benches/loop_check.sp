* maplock loop check on transistors
* ----------------------------------------------------------------------------
* loop_check.sp   ten reference cycles of the whole loop
* ----------------------------------------------------------------------------

.param band       = 9
.param trim       = 8
.param ratio      = 20
.param gear       = 2
.param vlock      = 0.35
.param tref       = 4n
.param ref_first  = 16n
.param clear_free = 15n
.param stop       = 50n

.include "ref_driver.sp"
* KLU in place of the sparse solver: the same points and iterations, about
* a ninth less CPU time.
.option method=trap klu

* ----------------------------------------------------------------------------
* Supply, reference and releases
* ----------------------------------------------------------------------------
Vdd     vdd             0 {vdd}
Xref    ref vdd 0 ref_driver
Vclear  clear_drive     0 pwl(0 {vdd} {clear_free} {vdd} {clear_free + 30p} 0)
Rclear  clear_drive     clear 1k
Vring   ring_en_drive   0 pwl(0 0 50p 0 80p {vdd})
Rring   ring_en_drive   ring_en 1k
Vcount  count_rst_drive 0 pwl(0 {vdd} 200p {vdd} 230p 0)
Rcount  count_rst_drive count_rst 1k

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
Vforce1 force1_drive    0 0
Rforce1 force1_drive    force1 1k
Vforce0 force0_drive    0 0
Rforce0 force0_drive    force0 1k
Vfreeze freeze_drive    0 0
Rfreeze freeze_drive    freeze 1k
Vstby   stby_drive      0 0
Rstby   stby_drive      stby 1k
Vhold   hold_drive      0 0
Rhold   hold_drive      hold 1k
Vpreset preset_drive    0 0
Rpreset preset_drive    preset 1k
Vvsel1  vsel1_drive     0 0
Rvsel1  vsel1_drive     vsel1 1k
Vvsel0  vsel0_drive     0 0
Rvsel0  vsel0_drive     vsel0 1k
Vout_en out_en_drive    0 {vdd}
Rout_en out_en_drive    out_en 1k

* codes, one bit a source
Vband3  band3_drive     0 {vdd*(floor(band/8) - 2*floor(band/16))}
Rband3  band3_drive     band3 1k
Vband2  band2_drive     0 {vdd*(floor(band/4) - 2*floor(band/8))}
Rband2  band2_drive     band2 1k
Vband1  band1_drive     0 {vdd*(floor(band/2) - 2*floor(band/4))}
Rband1  band1_drive     band1 1k
Vband0  band0_drive     0 {vdd*(band - 2*floor(band/2))}
Rband0  band0_drive     band0 1k
Vtrim3  trim3_drive     0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
Rtrim3  trim3_drive     trim3 1k
Vtrim2  trim2_drive     0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Rtrim2  trim2_drive     trim2 1k
Vtrim1  trim1_drive     0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Rtrim1  trim1_drive     trim1 1k
Vtrim0  trim0_drive     0 {vdd*(trim - 2*floor(trim/2))}
Rtrim0  trim0_drive     trim0 1k
Vm3     m3_drive        0 {vdd*(floor(ratio/16) - 2*floor(ratio/32))}
Rm3     m3_drive        m3 1k
Vm2     m2_drive        0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
Rm2     m2_drive        m2 1k
Vm1     m1_drive        0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
Rm1     m1_drive        m1 1k
Vm0     m0_drive        0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
Rm0     m0_drive        m0 1k
Vgear1  gear1_drive     0 {vdd*floor(gear/2)}
Rgear1  gear1_drive     gear1 1k
Vgear0  gear0_drive     0 {vdd*(gear - 2*floor(gear/2))}
Rgear0  gear0_drive     gear0 1k

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
Xtop ref clear gear1 gear0 force1 force0 freeze stby hold preset vsel1 vsel0
+ band3 band2 band1 band0 trim3 trim2 trim1 trim0 m3 m2 m1 m0 ring_en count_rst out_en
+ clk_out clk_q div vctrl win_lo win_hi freeze_req wide vdd 0 maplock_analog
Cload clk_out 0 20f
Cflag0 win_lo     0 {cwire}
Cflag1 win_hi     0 {cwire}
Cflag2 freeze_req 0 {cwire}
Cflag3 wide       0 {cwire}

.ic v(vctrl)={vlock} v(xtop.xfilter.tap)={vlock} v(xtop.xfilter.n2)={vlock} v(xtop.xfilter.cz)={vlock}
.tran 1p {stop} 0 2p
.save v(ref) v(div) v(vctrl) v(xtop.ring) i(vdd) v(win_lo) v(win_hi) v(freeze_req) v(wide)
.control
set num_threads=1
run
wrdata check.txt v(ref) v(div) v(vctrl) v(xtop.ring) i(vdd) v(win_lo) v(win_hi) v(freeze_req) v(wide)
rusage tranpoints traniter trantime
.endc
.end
