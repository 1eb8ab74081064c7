* maplock model detector, a clear inside the reset overlap
* ----------------------------------------------------------------------------
* detector_clear_overlap.sp   test input of tests/test_detector.py
* ----------------------------------------------------------------------------
* The reference and the divided clock rise 7 ps apart at 1 ns, and the clear
* crosses vdd/2 13 ps after the reference, sooner than the clock delay, with
* the fitted delays and the model bench's 200 ps step ceiling, as at the
* standby entry of the model bench's drift case at tt. Both outputs then
* rise and fall again inside the reset pulse. After the clear ends at 3 ns,
* the reference at 5 ns and the divided clock at 5.1 ns must give one UP
* pulse and one short DN pulse. With the reset delay in the AND gate, as the
* detector had before design failure note 10.12, the gate's late rise came
* after its inputs had fallen, and UP and DN never rose again. The test
* includes model/maplock_model.sp under the title line.

.param vdd       = 0.7
.param pfd_delay = 25.72p
.param pfd_reset = 96.44p

Vdd    vdd   0 {vdd}
Vref   ref   0 pwl(0 0 0.998n 0 1.002n {vdd} 2n {vdd} 2.004n 0 4.998n 0 5.002n {vdd} 6n {vdd} 6.004n 0)
Vdiv   div   0 pwl(0 0 1.005n 0 1.009n {vdd} 2n {vdd} 2.004n 0 5.098n 0 5.102n {vdd} 6n {vdd} 6.004n 0)
Vclear clear 0 pwl(0 0 1.003n 0 1.023n {vdd} 3n {vdd} 3.020n 0)
Xdet   ref div clear up dn wide vdd 0 maplock_detector

.tran 10p 8n 0 200p
.control
set num_threads=1
run
wrdata detector.txt v(up) v(dn)
.endc
.end
