* maplock ring fit, frequency over a vctrl staircase
* ----------------------------------------------------------------------------
* fit_ring.sp   ring frequency of one band over vctrl
* ----------------------------------------------------------------------------

.param band  = 0
.param dwell = 0.5n
.param start = 0.2n
.param stop  = {start+5*dwell}
.param edge  = 20p
.param inner = 0.2
.param step  = 3p

* ----------------------------------------------------------------------------
* Staircase
* ----------------------------------------------------------------------------
* Five levels, each held for one dwell: 0, the window ends inner and
* vdd - inner, vdd/2 between them, and vdd.
Vctrl   vctrl  0  PWL(0 0 {start} 0
+                   {start+1*dwell} 0            {start+1*dwell+edge} {inner}
+                   {start+2*dwell} {inner}      {start+2*dwell+edge} {vdd/2}
+                   {start+3*dwell} {vdd/2}      {start+3*dwell+edge} {vdd-inner}
+                   {start+4*dwell} {vdd-inner}  {start+4*dwell+edge} {vdd})

* ----------------------------------------------------------------------------
* Codes and enable
* ----------------------------------------------------------------------------
.func bit(code, weight) = floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))

Vdd     vdd    0  {vdd}
Vband3  band3  0  {vdd*bit(band, 8)}
Vband2  band2  0  {vdd*bit(band, 4)}
Vband1  band1  0  {vdd*bit(band, 2)}
Vband0  band0  0  {vdd*bit(band, 1)}
Ven     en_drive 0  PWL(0 0 50p 0 80p {vdd})
Ren     en_drive en 1k

* ----------------------------------------------------------------------------
* Ring with its loop loads
* ----------------------------------------------------------------------------
Xring   vctrl band3 band2 band1 band0 en ring ringb vdd 0   ring
Xhalf   ring en half halfb vdd 0                            div2
Xgate   ring en clk_out vdd 0                               outgate
Cload   clk_out 0 20f

* The step is held to 3 ps, because the kit stops the solver at the ring
* bias node (xring.pbias) with steps of 5 ps or more, and at some bands of
* the fast corner with 3 ps. Such a band is run again with a finer step.
.option method=trap
.tran 1p {stop} 0 {step}
.save v(ring) v(vctrl)

.control
set num_threads=1
run
wrdata fit_ring.txt v(ring) v(vctrl)
.endc
.end
