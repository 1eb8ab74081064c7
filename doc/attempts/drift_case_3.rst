.. ----------------------------------------------------------------------------
.. drift_case_3.rst   third attempt at the quasi-static drift case
.. ----------------------------------------------------------------------------

============================================================
drift_case, attempt 3: ss and ff, and 1.2 us before the ramp
============================================================

The case of the second attempt was run at ss and ff at the end of the work,
each once. A calibration already past the relock point is no longer moved
(commit d128b28), which none of these runs needed.

Runs, `signoff sim signoff/maplock.toml model --corner CORNER -j 1`, model
with schematic fits:

- ss, commit 8d089e8 (build/model-ss): every figure printed.
- ff, commit 8d089e8 (build/model-ff): the bench stopped in the drift case
  from the hot extreme, whose loop had not been locked in gear 3 over the
  20 cycles before the ramp (design failure note 10.11), and printed no
  figure.

The table gives the drift cases at ss.

============ ====== ====================== ======== =========== ========= ======== ========
From         Band   Scales: relock, end    Relock   Ramp, run   Lock      vctrl    Phase
============ ====== ====================== ======== =========== ========= ======== ========
cold (1.254) 6      1.1849, 1.1659         328 ns   4.44, 3.04  kept      0.445 V  31 ps
hot (1.000)  3      1.0638, 1.0802         328 ns   3.29, 2.19  kept      0.220 V  40 ps
============ ====== ====================== ======== =========== ========= ======== ========

At ss the bench printed drift_lock_kept = 1, drift_flagged = 1,
drift_vctrl_margin_v = 0.0197 and drift_phase_ps = 39.9. The hot extreme is
the ss corner itself (105 C, 0.665 V), so its ratio is 1.000.

At ff the ring ran 0.806 of its corner frequency at the hot extreme, and
the lock flag rose 0.79 us after the wake, 0.8 us being the wait before the
ramp. The ramp now starts 1.2 us after the wake (DRIFT_WAKE), and a case
that is not locked before its ramp counts as lock lost rather than ending
the bench (commit 3824a6e). The ff run's two drift decks, copied with the
ramp and the stop 0.4 us later and run by hand with ngspice outside
signoff, gave the following when read by the bench's drift_result.

============ ======== ========= ====== ======== ========
From         Relock   Lock      Drift  vctrl    Phase
============ ======== ========= ====== ======== ========
cold (1.000) 288 ns   kept      raised 0.5154 V 53 ps
hot (0.806)  764 ns   kept      raised 0.2192 V 61 ps
============ ======== ========= ====== ======== ========

The bench itself was not run at ff again, so ff has no printed drift
figures of the final case.

The bench at tt of commit 3824a6e (build/model-tt-final), with the ramp
1.2 us after the wake, printed drift_lock_kept = 1, drift_flagged = 1,
drift_vctrl_margin_v = 0.0196 and drift_phase_ps = 54.2. From the cold
extreme the case gave the figures of the second attempt (lock 288 ns after
the wake, vctrl 0.480 V, 40 ps). From the hot extreme the lock flag came
408 ns after the wake, and the drift bit rose at 0.220 V with the phase
54 ps from its mean over the 20 cycles before the ramp, against 68 ps when
the ramp started 0.8 us after the wake.
