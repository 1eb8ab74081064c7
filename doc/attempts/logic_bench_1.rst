.. ----------------------------------------------------------------------------
.. logic_bench_1.rst   first run of the repaired logic bench
.. ----------------------------------------------------------------------------

===================================================
logic_bench, attempt 1: threshold of m + 2 at arming
===================================================

The logic of the repairs in design failure notes 9.4 to 9.10 was run with
the bench's new cases. lor_det took m + 2 clk_q cycles as its threshold
until a whole reference period had been counted, in every state, and the
bias wait ran band 0 while no codes existed.

Run: `signoff sim signoff/maplock.toml logic --corner tt --out build/logic1
-j 1` at commit ccac328, model with the plan's nominal block values.

The bench printed cases = 57, failures = 4, unknown_outputs = 0 and
logic_cpu_minutes = 8.61, against failures of at most 0. band_12_13,
band_13_14 and band_14_15 failed with the band search never handed to the
trim, and cal_fail_below_band15 with no cal_fail. Their rings are scaled by
up to 2.3 to put 5 GHz on the slow bands, so band 0 ran near 14 GHz in the
bias wait, about 12 clk_q cycles a period against a threshold of 12 at
N = 20, and lor rose before the first period was counted (design failure
note 9.6).
