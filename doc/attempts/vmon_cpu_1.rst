.. ----------------------------------------------------------------------------
.. vmon_cpu_1.rst   first attempt at the vmon bench's CPU budget
.. ----------------------------------------------------------------------------

==================================
vmon_cpu, attempt 1: KLU, not kept
==================================

1 Changes
=========

benches/vmon.sp was given option klu on a working branch that was not
merged, as the loop's transistor runs were.

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml vmon --corner
CORNER` on that branch at tt, ss and ff, one after the other, beside other
runs (load average 7 to 9 on 8 cores). The figures are from the schematic.

Every threshold, margin and offset came out as in the CI run of 8fef9a9
(window_margin_mv 30.0, 18.5 and 41.5, offset_share_pct 23.3, 43.2 and
19.3), and vmon_cpu_minutes was 2.74, 3.04 and 2.48 at tt, ss and ff against
2.26, 2.23 and 2.08 in that CI run. With the machine this busy, the runs do
not show whether KLU saved any time on this small deck.

3 Outcome
=========

Not kept. The bench stays on the sparse solver, and its budget of 2 CPU
minutes a corner stays open (failure note 14.3).
