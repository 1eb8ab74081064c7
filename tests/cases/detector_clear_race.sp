* maplock model detector, a clear that races both clock edges
* ----------------------------------------------------------------------------
* detector_clear_race.sp   test input of tests/test_detector.py
* ----------------------------------------------------------------------------
* The reference and the divided clock rise 7 ps apart at 1 ns, and the clear
* rises 10 ps after the reference, sooner than the 25 ps clock delay, as at
* a standby entry that falls on a reference edge. After the clear ends at
* 3 ns, the reference at 5 ns and the divided clock at 5.1 ns must give one
* UP pulse and one short DN pulse. With the flip-flops' reset delay of 1 ps
* that the detector had before design failure note 7.14, this case did not
* hold UP and DN high, as the model bench's run did; it checks the
* detector's timing and its recovery after such a clear. The test includes
* model/maplock_model.sp under the title line.

.param vdd       = 0.7
.param pfd_delay = 25p
.param pfd_reset = 96p

Vdd    vdd   0 {vdd}
Vref   ref   0 pwl(0 0 0.998n 0 1.002n {vdd} 2n {vdd} 2.004n 0 4.998n 0 5.002n {vdd} 6n {vdd} 6.004n 0)
Vdiv   div   0 pwl(0 0 1.005n 0 1.009n {vdd} 2n {vdd} 2.004n 0 5.098n 0 5.102n {vdd} 6n {vdd} 6.004n 0)
Vclear clear 0 pwl(0 0 1.008n 0 1.012n {vdd} 3n {vdd} 3.004n 0)
Xdet   ref div clear up dn wide vdd 0 maplock_detector

.tran 1p 8n 0 1p
.control
set num_threads=1
run
wrdata detector.txt v(up) v(dn)
.endc
.end
