.. ----------------------------------------------------------------------------
.. logic_bench_2.rst   second run of the repaired logic bench
.. ----------------------------------------------------------------------------

=========================================================
logic_bench, attempt 2: full count before the first period
=========================================================

lor_det now keeps the full count of 63 clk_q cycles until a whole reference
period has been counted while no codes exist, and m + 2 only once codes
exist (design failure note 9.6). It takes the first whole period between
the second and third changes of its synchronised toggle after arming. The
detector model's width flag counts only the time that one output is high
alone (design failure note 9.9), and the slipping case steps the reference
rather than ramping the ring.

Run: `signoff sim signoff/maplock.toml logic --corner tt --out build/logic2
-j 1` at commit 11c3708, model with the plan's nominal block values, with
the other engineers' runs on the machine.

The bench printed cases = 57, failures = 0, unknown_outputs = 0 and
logic_cpu_minutes = 10.13. The bench at f877efb, run the same way at the
start of this work (build/logic-base), printed cases = 45, failures = 0 and
logic_cpu_minutes = 8.71, so the new cases cost about 16% more CPU time
under the same load. In this run the cold starts locked 3.41 us after the
release at N = 16, 20 and 24, and the wake in standby_wake 288 ns after the
request. lor came 1.97 periods after the last reference edge in the bias
wait, 2.00 at the first band trial, 2.22 in gear 1, 2.12 in gear 2, 1.97 in
lock and 2.05 in the renewal's trim, where freeze followed 2.05 periods
after the edge with lor, and 1.27 periods in the gears, from the
detector's freeze request.

With the case lor_bias_floor added, the same command at commit fdccf03
(build/logic3) printed cases = 58, failures = 0, unknown_outputs = 0 and
logic_cpu_minutes = 10.73, with a load average near 3 from the other
engineers' runs. That is 23% above the 8.71 of the bench at f877efb in this
session, and the bench's budget is 8 CPU minutes; scaled from the 4.8 that
the bench at f877efb took on a quiet machine, it would be about 5.9.
