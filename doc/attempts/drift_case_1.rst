.. ----------------------------------------------------------------------------
.. drift_case_1.rst   first attempt at the quasi-static drift case
.. ----------------------------------------------------------------------------

===================================================================
drift_case, attempt 1: a moved standby, then a ramp at 40 ps of lag
===================================================================

The drift case calibrates the loop at N = 20 by a cold start with the ring
at one extreme of temperature and supply (0 C and 1.05 vdd, or 105 C and
0.95 vdd), scaled by the transistor ring's frequency there over its
frequency at the corner, in the band and at the lock voltage of the cold
start at the corner. In this attempt the case runs as follows:

1. 0.3 us after the corner's lock flag, a 1.5 us standby renews the codes
   with the ring still at the first extreme and then stops the ring.
2. While the ring is stopped, 250 ns before the wake, its scale moves over
   100 ns to the value that puts vctrl 30 mV inside the window's end
   (DRIFT_RELOCK), as in the moved wakes. The wake keeps the codes.
3. 0.6 us after the wake the scale ramps on toward the value of the
   window's end, at the rate that a type-2 loop follows within 40 ps
   (DRIFT_ERROR) with the least gain over those 30 mV, with no shrink.
4. The run stops where vctrl is expected 10 mV inside the end (DRIFT_STOP),
   past vmon's level 20 mV inside it. A drift bit that is still low there
   counts as missed, and so does one that was high before the ramp.

Below the lowest of the three levels about Vpre each ring band is now
straight between its own points at 0 V, the window's lower end and the knee
at 0.25 V, and meets the cubic at that level (model/ring.va and
maplock/model.py). Above it the cubic is that of before. In band 9 at tt the
model's gain between 0.2 and 0.25 V is 0.27 of f per volt, the transistor
ring's own, where it had none before.

Run: `signoff sim signoff/maplock.toml model --corner tt -j 1`, model with
schematic fits, on the working tree of commit d06324a with the changes
later committed as 98afdd9, except that the wake's settle (DRIFT_WAKE) was
0.6 us, the step bound of the model was 100 ps, and the relock was timed by
the loop's settling. That timing found no settled phase before the ramp in
the case from the hot extreme, so the bench stopped with a LoopError and
printed no drift figures. The figures below come from the run's two drift
tables read by the bench's own drift_case after the run.

The table gives what the two drift cases did.

============ ====== ======= ======== ====== ======== ====== ======== ========
From         Band   Scale   Relock   End    Lock     Drift  vctrl    Phase
============ ====== ======= ======== ====== ======== ====== ======== ========
cold (1.104) 10     0.9948  0.4700 V 0.9791 kept     raised 0.4801 V 40 ps
hot (0.882)  7      0.9315  0.2287 V 0.9395 kept     raised 0.2196 V 28 ps
============ ====== ======= ======== ====== ======== ====== ======== ========

Scale is the ring's scale at the relock, End its scale at the window's end,
vctrl the control voltage when the drift bit rose (a margin of 19.9 and
19.6 mV inside the window) and Phase the largest move of the phase error
from its mean over the 20 cycles before the ramp. From the hot extreme the
lock flag came 408 ns after the wake (288 ns from the cold extreme), with the
loop in the model's band below its knee, so the case now waits 0.8 us after
the wake before its ramp.
