* maplock ring lock point with the loads of the loop
* ----------------------------------------------------------------------------
* loop_ring.sp   ring frequency at one band and held vctrl
* ----------------------------------------------------------------------------
* en is driven through the logic's output resistance, as in the loop. The
* first stage couples back into a driven en, and with en held stiff the ring
* runs 0.25% slower than in the loop, which started the check run off lock.
* ----------------------------------------------------------------------------

.param band  = 9
.param vhold = 0.35
.param stop  = 2.5n

.option method=trap

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
Vdd    vdd         0 {vdd}
Vctrl  vctrl       0 {vhold}
Ven    en_drive    0 pwl(0 0 50p 0 80p {vdd})
Ren    en_drive    en 1k
Vband3 band3_drive 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Rband3 band3_drive band3 1k
Vband2 band2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Rband2 band2_drive band2 1k
Vband1 band1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Rband1 band1_drive band1 1k
Vband0 band0_drive 0 {vdd*(band - 2*floor(band/2))}
Rband0 band0_drive band0 1k

* ----------------------------------------------------------------------------
* Ring with its loop loads
* ----------------------------------------------------------------------------
Xring  vctrl band3 band2 band1 band0 en ring ringb vdd 0 ring
Xhalf  ring en half halfb vdd 0 div2
Xgate  ring en clk_out vdd 0 outgate
Cload  clk_out 0 20f

.tran 1p {stop} 0 2p
.save v(ring)
.control
set num_threads=1
run
wrdata ring.txt v(ring)
rusage tranpoints traniter trantime
.endc
.end
