.. ----------------------------------------------------------------------------
.. logic_cpu_1.rst   first attempt at the logic bench's CPU budget
.. ----------------------------------------------------------------------------

================================================
logic_cpu, attempt 1: shared cold start and probes
================================================

The logic bench runs maplock_ctrl through d_cosim around the model with the
plan's nominal block values. Its budget is 8 CPU minutes, and the CI run of
8893f3e printed logic_cpu_minutes = 11.4 (design failure note 9.11). This
attempt keeps all 58 cases with their rules and expected values, and
changes four things:

- release_renewal and lor_renewal run on the end of cold_n20, after its
  4.04 us window for the cold start, in place of their own run
  renewal_chain, which repeated the same cold start. The second standby
  now comes 0.5 us (the wake time that release_renewal allows) and 8
  periods after the release, in place of 0.67 us.
- lock_slipping watches the slipping loop for 1.6 us after the reference
  step in place of 3.5 us. Its rule needs 1.5 us, lock low from 0.5 us to
  the end, and the phase error, growing 4 ps a period, stays under one
  period for 4 us.
- The band searches stop 240 periods after the release (290 for the one
  that takes an extra trial) in place of 260 and 310, 5.5 and 10.5 periods
  after the hand-over to the trim. The failing calibrations stop, or take
  their reset, at 800 periods in place of 820, at least 21 periods after
  the ring stops.
- The six probes that pack the outputs for the record are XSPICE summers in
  place of B sources, because B sources are evaluated at every iteration.
  In a run of cold_n20 side by side, the two forms gave the same codes at
  every sample and the summers cost 5% less CPU time.

Run: `signoff sim signoff/maplock.toml logic --out build/logic-1 -j 1` on
the bench files of cbaa8e6, committed after the run, model with the plan's nominal block values, with a load average
of about 5 from other runs on the machine. The bench printed cases = 58,
failures = 0, unknown_outputs = 0 and logic_cpu_minutes = 10.15. The run of
1276e0f at the start of this work (build/logic-base) printed 9.48 with a
load average of 2 to 5, so the two printed figures can't be compared.

The decks of both run folders were therefore run again in pairs, each run
of build/logic-base beside the run of the same name from build/logic-1,
with ngspice's rusage and the CPU time of each process, under the same
load. The table below gives the sums.

===================  ============  ============  ============  ==========
Decks                Runs          Simulated us  Time points   CPU min
===================  ============  ============  ============  ==========
build/logic-base     34            113.6         2 314 476     10.97
build/logic-1        33            106.7         2 112 318     9.19
===================  ============  ============  ============  ==========

The new decks cost 16% less. The runs whose cost moved most are given
below, in CPU seconds of the same pairs.

==================  ===========  ===========  ========================
Run                 Base         New          Change
==================  ===========  ===========  ========================
cold_n24            95.3         52.9         slip of 1.6 us
renewal_chain       31.9         none         cases moved to cold_n20
cold_n20            25.7         33.1         renewal cases added
15 band runs        82.5         74.0         80 ns shorter each
reset_chain_b       102.0        86.3         probes only
==================  ===========  ===========  ========================

`signoff sim signoff/maplock.toml logic --out build/logic-2 -j 1` at
811906e, which differs from cbaa8e6 only in comments, printed cases = 58,
failures = 0, unknown_outputs = 0 and logic_cpu_minutes = 8.92, with a
load average of 6 to 7. The bench therefore still misses its budget of 8
on this machine under that load. Scaled by the same 16%, the 11.4 of the CI
run of 8893f3e would be about 9.6, an estimate and not a run.

The rest of the cost is the model's own, and this attempt did not change it.
A reference edge costs about 14 time points, because the step starts again
from 0.1 ps after the pulse source's breakpoint and doubles, and the ring
holds the step to 100 ps, so a calibration period takes about 70 points at
about 190 us of CPU each (rusage of cold_n20 on a lightly loaded machine).
Most of the simulated time is calibration, about 3.4 us for each cold
start, restart or new N that the cases need. A reset in each step needs a
restart that reaches that step, and each new N needs its own calibration.

The planted copies below were made in folders under /tmp from the worktree
with the bench files of cbaa8e6, never in the product, each with its logic
library built by `make cosim` there. Each changed run was then run from its deck of
build/logic-1 against the copy's library and judged by the bench's rules.

===================================  ====================  ============================================
Fault in the copy                    Run and case          Result
===================================  ====================  ============================================
settle register ignores writes       cold_n20,             read 48, wrote 207
                                     register_readback
freeze set without lor               cold_n20,             freeze never
                                     lor_renewal
cal_fail left out of seq's reset     cal_fail_above_band0, cal_fail, rdata not at reset value 3248 ns
                                     reset_fail
lock_det ignores wide                cold_n24,             lock high 77% of the time while slipping
                                     lock_slipping
===================================  ====================  ============================================

The first three are the faults that design failure note 9.10 gives for
these cases. 9.10 gives none for the other cases of the changed runs
(cold_n20, release_renewal, cold_n24, the band cases and the failing
calibrations), and none of them was run on a faulty copy. The last fault
is not from 9.10. It stands for the lock flag of f877efb that design failure
note 9.9 describes, whose RTL was not rerun. The other faults of 9.10 guard
cases in runs that did not change and were not rerun.

The planted fault tests/faults/lor_threshold_ratio.patch, applied to such
a copy, made the bench fail. `signoff sim signoff/maplock.toml logic --out
build/logic-ratio -j 1` in that copy printed failures = 1 (lor_standby,
lor 4.35 periods after the wake request) and logic_cpu_minutes = 9.14.
