* maplock ring fit, frequency over a vctrl staircase
* ----------------------------------------------------------------------------
* fit_ring.sp   ring frequency of one band over vctrl
* ----------------------------------------------------------------------------

.param band   = 0
.param start  = 0.2n
.param edge   = 20p
.param step   = 3p

* ----------------------------------------------------------------------------
* Levels and dwells
* ----------------------------------------------------------------------------
* The floor, the window's lower end and the knee above it, Vpre and 50 mV
* either side of it, the window's upper end and vdd.
.param level0 = 0
.param level1 = 0.2
.param level2 = 0.25
.param level3 = {vdd/2-0.05}
.param level4 = {vdd/2}
.param level5 = {vdd/2+0.05}
.param level6 = {vdd-0.2}
.param level7 = {vdd}

.param dwell0 = 0.5n
.param dwell1 = 0.5n
.param dwell2 = 0.5n
.param dwell3 = 0.5n
.param dwell4 = 0.5n
.param dwell5 = 0.5n
.param dwell6 = 0.5n
.param dwell7 = 0.5n

.param t1     = {start + dwell0}
.param t2     = {t1 + dwell1}
.param t3     = {t2 + dwell2}
.param t4     = {t3 + dwell3}
.param t5     = {t4 + dwell4}
.param t6     = {t5 + dwell5}
.param t7     = {t6 + dwell6}
.param stop   = {t7 + dwell7}

* ----------------------------------------------------------------------------
* Staircase
* ----------------------------------------------------------------------------
Vctrl   vctrl  0  PWL(0 {level0} {start} {level0}
+                   {t1} {level0}  {t1 + edge} {level1}
+                   {t2} {level1}  {t2 + edge} {level2}
+                   {t3} {level2}  {t3 + edge} {level3}
+                   {t4} {level3}  {t4 + edge} {level4}
+                   {t5} {level4}  {t5 + edge} {level5}
+                   {t6} {level5}  {t6 + edge} {level6}
+                   {t7} {level6}  {t7 + edge} {level7})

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

* The step is set by the fit, 50 steps a cycle of the band's fastest level
* and from 3 to 5 ps. The kit stops the solver at the enable's start-up with
* 4.2 ps or more in the slow bands at tt, with 5 ps at ff, and in some fast
* bands at ff with 3 ps; such a band is run again at 3 ps, or at half its
* step.
* KLU in place of the sparse solver: the same points and iterations, about
* a ninth less CPU time.
.option method=trap klu
.tran 1p {stop} 0 {step}
.save v(ring) v(vctrl)

.control
set num_threads=1
run
wrdata fit_ring.txt v(ring) v(vctrl)
.endc
.end
