* maplock ring bench, one band over the control window
* ----------------------------------------------------------------------------
* ring_band.sp   ring frequency of one band at four vctrl levels
* ----------------------------------------------------------------------------

.param band   = 0
.param enable = 20p
.param start  = 0.22n
.param edge   = 30p
.param step   = 2p

* ----------------------------------------------------------------------------
* Levels and dwells
* ----------------------------------------------------------------------------
* The window's upper end, Vpre, the window's lower end and the floor, each
* long enough for its settling and two and a half periods.
.param level1 = {vdd-0.2}
.param level2 = {vdd/2}
.param level3 = 0.2
.param level4 = 0

.param dwell1 = 0.5n
.param dwell2 = 0.5n
.param dwell3 = 0.5n
.param dwell4 = 0.5n

.param t2     = {start + dwell1}
.param t3     = {t2 + dwell2}
.param t4     = {t3 + dwell3}
.param stop   = {t4 + dwell4}

* ----------------------------------------------------------------------------
* Supplies, staircase and codes
* ----------------------------------------------------------------------------
.func bit(code, weight) = floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))

Vdd     vdd       vss  {vdd}
Vss     vss       0    0
Vctl    vctrl_src vss  PWL(0 {level1} {t2} {level1} {t2 + edge} {level2}
+                          {t3} {level2} {t3 + edge} {level3}
+                          {t4} {level3} {t4 + edge} {level4})
Rctl    vctrl_src vctrl 100
Ven     en_src    vss  PWL(0 0 {enable} 0 {enable + edge} {vdd})
Ren     en_src    en   1k
Vband3  band3     vss  {vdd*bit(band, 8)}
Vband2  band2     vss  {vdd*bit(band, 4)}
Vband1  band1     vss  {vdd*bit(band, 2)}
Vband0  band0     vss  {vdd*bit(band, 1)}

* ----------------------------------------------------------------------------
* Ring with the clock inputs of div2 and outgate
* ----------------------------------------------------------------------------
* Only the input stages load out, because the whole blocks make every time
* step several times dearer. The check deck carries both blocks.
Xring   vctrl band3 band2 band1 band0 en out outb vdd vss  ring
Ndivp   din  out  vdd  vdd  pmos_lvt l=20n nfin=4
Ndivn   din  out  vss  vss  nmos_lvt l=20n nfin=4
Ngatep  gin  out  vdd  vdd  pmos_lvt l=20n nfin=2
Ngaten  gin  out  vss  vss  nmos_lvt l=20n nfin=2
Cw_din  din  vss  {cwire}
Cw_gin  gin  vss  {cwire}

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
.save v(out)

.control
set num_threads=1
run
rusage totiter traniter accept time
wrdata ring_band.txt v(out)
.endc
.end
