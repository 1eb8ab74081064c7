.. ----------------------------------------------------------------------------
.. vmon_1.rst   first sizing of the window monitor
.. ----------------------------------------------------------------------------

=================================================
vmon, attempt 1: 192-fin pairs and a direct latch
=================================================

1 Changes
=========

vmon was built as two clocked comparators, an nmos-input one against hi_ref
and a pmos-input one against lo_ref, each deciding on the rising reference
edge into an SR latch. The input pairs had 192 fins, the latch devices 24
and the tails 48. The filter's ladder gained taps at 4.5/14 and 9.5/14 of
vdd (0.225 and 0.475 V at tt) by splitting Rl5 and Rl2, and each tap
carried 4 pF inside vmon.

2 Runs
======

The bench ran at tt through `signoff sim signoff/maplock.toml vmon --corner
tt` on the working tree before commit 76f967d, with the breakpoints of
failure note 14.1. These figures are from the schematic.

The table below gives its figures.

================  =========
Figure            tt
================  =========
lo_threshold_v    0.2210
hi_threshold_v    0.47875
window_margin_mv  21.0
offset_mv         9
offset_share_pct  42.9
vmon_cpu_minutes  1.43
================  =========

The seeds' thresholds were 0.2170, 0.2270, 0.2230, 0.2300 and 0.2180 V
(low) and 0.4778, 0.4828, 0.4698, 0.4758 and 0.4778 V (high). Both
thresholds lay about 4 mV outside their taps, and a sweep in the other
direction showed the hysteresis of failure note 14.2. At ss, where the taps
are 13.75 mV inside the window, that would have left about 10 mV of margin
against offsets of up to 9 mV. ss and ff were not run.
