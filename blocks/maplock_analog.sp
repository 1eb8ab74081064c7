* ----------------------------------------------------------------------------
* maplock_analog.sp   analog top of the maplock PLL
* ----------------------------------------------------------------------------
* Every net here is an output of one of the blocks below, which carries its
* own wire load, so the top adds none.

.subckt maplock_analog ref clear gear1 gear0 force1 force0 freeze stby hold preset vsel1 vsel0
+ band3 band2 band1 band0 trim3 trim2 trim1 trim0 m3 m2 m1 m0 ring_en count_rst out_en
+ clk_out clk_q div vctrl win_lo win_hi freeze_req wide vdd vss

* ----------------------------------------------------------------------------
* Detector, pump, filter and window monitor
* ----------------------------------------------------------------------------
Xpfd     ref div clear up upb dn dnb freeze_req wide vdd vss                   pfd
Xcp      up upb dn dnb gear1 gear0 force1 force0 freeze stby vctrl vbp vbn vdd vss cp
Xfilter  vctrl gear1 gear0 freeze hold preset vsel1 vsel0 lo_ref hi_ref vdd vss filter
Xbias    stby trim3 trim2 trim1 trim0 vbp vbn vdd vss                          bias
Xvmon    vctrl ref lo_ref hi_ref win_lo win_hi vdd vss                         vmon

* ----------------------------------------------------------------------------
* Ring, dividers and output
* ----------------------------------------------------------------------------
Xring    vctrl band3 band2 band1 band0 ring_en ring ringb vdd vss              ring
Xhalf    ring ring_en half halfb vdd vss                                       div2
Xquarter half ring_en clk_q quarterb vdd vss                                   div2
Xcount   half m3 m2 m1 m0 count_rst div vdd vss                                counter
Xgate    ring out_en clk_out vdd vss                                           outgate

.ends maplock_analog
