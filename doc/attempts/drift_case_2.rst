.. ----------------------------------------------------------------------------
.. drift_case_2.rst   second attempt at the quasi-static drift case
.. ----------------------------------------------------------------------------

=======================================================
drift_case, attempt 2: 0.8 us to relock before the ramp
=======================================================

The case is that of the first attempt, with 0.8 us from the wake to the
ramp (DRIFT_WAKE) in place of 0.6 us, because the loop locked 408 ns after
the wake from the hot extreme. The relock is now timed by the lock flag
after the wake and printed, and it no longer stops the bench.

Run: `signoff sim signoff/maplock.toml model --corner tt -j 1` of commit
98afdd9 (build/model-tt-a2), model with schematic fits.

The table gives the bench's printed lines of the two drift cases.

============ ====== ====================== ======== =========== ========= ======== ========
From         Band   Scales: relock, end    Relock   Ramp, run   Lock      vctrl    Phase
============ ====== ====================== ======== =========== ========= ======== ========
cold (1.104) 10     0.9948, 0.9791         288 ns   2.35, 1.61  kept      0.480 V  40 ps
hot (0.882)  7      0.9315, 0.9395         408 ns   1.91, 1.27  kept      0.220 V  68 ps
============ ====== ====================== ======== =========== ========= ======== ========

Ramp, run gives the ramp's duration to the window's end and the part of it
that the run covers, in us. Both cases raised the drift bit with lock held,
so the bench printed drift_lock_kept = 1, drift_flagged = 1,
drift_vctrl_margin_v = 0.0196 and drift_phase_ps = 68.5. From the hot
extreme the 68 ps include the tail of the relock in the band below its
knee: the phase error moved from about -20 ps over the last cycles before
the ramp to about -55 ps on it.
