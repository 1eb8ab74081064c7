.. ----------------------------------------------------------------------------
.. logic_cpu_2.rst   second attempt at the logic bench's CPU budget
.. ----------------------------------------------------------------------------

============================================
logic_cpu, attempt 2: a 200 ps step ceiling
============================================

After the logic bench's first attempt and the model bench's step bound
(the ring holds each step to 0.4 of clk_q's half period) were merged, the
logic bench at commit 0d9835e printed logic_cpu_minutes = 8.69 with
failures = 0 (`signoff sim signoff/maplock.toml logic --out build/logic -j 1`,
load average 3 to 4 on 8 cores, `time` 8.9 CPU minutes).

This attempt raised the deck's step ceiling (tmax) and the ring's step_max
from 100 ps to 200 ps, as the model bench runs, in a working copy of that
commit. The bench printed logic_cpu_minutes = 6.90 and failures = 18. Six
runs stopped on their records, whose packed flag and code levels were
sampled between integer codes, which failed the 13 cases they carry, and
five cases failed their rules: lor and freeze fell again after a loss of
reference during the renewal, in the bias wait at N = 16 and 24 and in
gear 3, and out_en and ring_en fell while asleep with the reference lost.
The change was not kept.
