* maplock ring bench, lock point with div2 and outgate
* ----------------------------------------------------------------------------
* ring_check.sp   ring at one band and three vctrl levels
* ----------------------------------------------------------------------------

.param band   = 0
.param enable = 20p
.param start  = 0.22n
.param edge   = 30p
.param step   = 1p

* ----------------------------------------------------------------------------
* Levels and dwells
* ----------------------------------------------------------------------------
* The expected lock voltage and 50 mV either side of it. The top of the ring
* is band 0 with every level at vdd.
.param level1 = {vdd/2-0.05}
.param level2 = {vdd/2}
.param level3 = {vdd/2+0.05}

.param dwell1 = 0.5n
.param dwell2 = 0.5n
.param dwell3 = 0.5n

.param t2     = {start + dwell1}
.param t3     = {t2 + dwell2}
.param stop   = {t3 + dwell3}

* ----------------------------------------------------------------------------
* Supplies, staircase and codes
* ----------------------------------------------------------------------------
* The ring has a supply of its own, so that its power is read apart from the
* loads.
.func bit(code, weight) = floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))

Vdd     vdd       vss  {vdd}
Vss     vss       0    0
Vring   vring     vss  {vdd}
Vctl    vctrl_src vss  PWL(0 {level1} {t2} {level1} {t2 + edge} {level2}
+                          {t3} {level2} {t3 + edge} {level3})
Rctl    vctrl_src vctrl 100
Ven     en_src    vss  PWL(0 0 {enable} 0 {enable + edge} {vdd})
Ren     en_src    en   1k
Vband3  band3     vss  {vdd*bit(band, 8)}
Vband2  band2     vss  {vdd*bit(band, 4)}
Vband1  band1     vss  {vdd*bit(band, 2)}
Vband0  band0     vss  {vdd*bit(band, 1)}

* ----------------------------------------------------------------------------
* Ring with div2 and outgate
* ----------------------------------------------------------------------------
Xring   vctrl band3 band2 band1 band0 en out outb vring vss  ring
Xdiv    out  vdd  half  halfb  vdd  vss  div2
Xgate   out  vdd  gated  vdd  vss  outgate
Cload   gated vss 20f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Every node gets 100 Gohm to ground, because the kit's devices leave
* internal nodes that the matrix barely holds. Before it, the pivot order
* left by the operating point made some runs' steps up to ten times dearer
* to factor. A shunt of 10 Gohm or less also cut Newton's iterations
* by a third, but moved the lock levels' frequencies by up to 0.1%, so it is
* not used. Gmin stepping failed in most runs before source stepping found
* the operating point, so it is skipped.
*
* Newton's test on currents is 100 pA in place of 1 pA, where the ring's and
* the mirror's currents are microamps and more. The change cut Newton's
* iterations by a third and moved no frequency by more than 0.03%.
.option method=trap rshunt=1e11 gminsteps=0 abstol=1e-10
.tran 1p {stop} 0 {step}
.save v(out) i(vring)

.control
set num_threads=1
run
rusage totiter traniter accept time
wrdata ring_check.txt v(out) i(vring)
.endc
.end
