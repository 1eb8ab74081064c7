* maplock filter fit, Rz, capacitors, bypass switch and preset buffer
* ----------------------------------------------------------------------------
* fit_filter.sp   filter response to a current or a preset
* ----------------------------------------------------------------------------

.param gear      = 0
.param current   = 10u
.param initial   = 0.35
.param preset_at = 1
.param vsel      = 0
.param stop      = 100n
.param step      = 0.5n

* ----------------------------------------------------------------------------
* Codes and controls
* ----------------------------------------------------------------------------
.func bit(code, weight) = floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))

Vvdd     vdd       0  {vdd}
Vgear1   s_gear1   0  {vdd*bit(gear, 2)}
Rgear1   s_gear1   gear1  1k
Vgear0   s_gear0   0  {vdd*bit(gear, 1)}
Rgear0   s_gear0   gear0  1k
Vvsel1   s_vsel1   0  {vdd*bit(vsel, 2)}
Rvsel1   s_vsel1   vsel1  1k
Vvsel0   s_vsel0   0  {vdd*bit(vsel, 1)}
Rvsel0   s_vsel0   vsel0  1k
Vpreset  s_preset  0  PWL(0 0 {preset_at} 0 {preset_at+30p} {vdd})
Rpreset  s_preset  preset  1k

* ----------------------------------------------------------------------------
* Filter, ring load and pump stand-in
* ----------------------------------------------------------------------------
Xfilter  vctrl gear1 gear0 0 0 preset vsel1 vsel0 lo_ref hi_ref vdd 0 filter
Nload0   0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload1   0 vctrl 0 0 nmos_lvt l=40n nfin=8
Nload2   0 vctrl 0 0 nmos_lvt l=40n nfin=8
Ipump    0 vctrl PWL(0 0 1n {current})

.ic v(vctrl)={initial} v(xfilter.tap)={initial} v(xfilter.n2)={initial} v(xfilter.cz)={initial}
.option method=trap
.tran 10p {stop} 0 {step}
.save v(vctrl) v(xfilter.tap) v(xfilter.cz) @r.xfilter.rz1[i] @r.xfilter.rz2[i]

.control
set num_threads=1
run
wrdata fit_filter.txt v(vctrl) v(xfilter.tap) v(xfilter.cz) @r.xfilter.rz1[i] @r.xfilter.rz2[i]
.endc
.end
