.. ----------------------------------------------------------------------------
.. logic_cpu_3.rst   third attempt at the logic bench's CPU budget
.. ----------------------------------------------------------------------------

==========================================
logic_cpu, attempt 3: XSPICE step tolerance
==========================================

ngspice sets its truncation tolerance to 1 when XSPICE devices are in a
deck, and a scratch run of cold_n24 in the first attempt took 11% fewer
time points in its first 5 us with xtrtol = 7 (design failure note 9.11).
This attempt added `xtrtol=7` to the logic deck's options in a working copy
of commit 0d9835e, with the 100 ps step ceiling kept.

The bench printed logic_cpu_minutes = 8.51 with failures = 0 and
unknown_outputs = 0 over 58 cases (`signoff sim signoff/maplock.toml logic
--out build/logic3 -j 1`, load average about 4 on 8 cores, `time` 8.75
CPU minutes), against 8.69 for the same commit without it at a load of 3
to 4 (attempt 2). The saving is within the spread between runs of one deck
under different loads, the tolerance loosens every XSPICE device's steps,
and the bench stays over its budget of 8, so the change was not kept.

The logic bench's budget is not met after three attempts. What is left is
the model's cost at each time point, most of it in its B sources, and the
calibrations that the cases need.
