.. ----------------------------------------------------------------------------
.. vmon_2.rst   buffered latches and larger pairs in the window monitor
.. ----------------------------------------------------------------------------

====================================================
vmon, attempt 2: buffered latch inputs, reset tails
====================================================

1 Changes
=========

Each comparator output drives its SR latch through an inverter, each tail
is held at its rail during the precharge, the input pairs take 256 fins,
the latch devices 48 and the tails 64 (failure notes 14.1 and 14.2).

2 Runs
======

The bench ran at tt through `signoff sim signoff/maplock.toml vmon --corner
tt` at commit 76f967d. These figures are from the schematic.

The table below compares them with attempt 1.

================  =========  =========
Figure            attempt 1  attempt 2
================  =========  =========
lo_threshold_v    0.2210     0.2250
hi_threshold_v    0.47875    0.47475
window_margin_mv  21.0       25.0
lo_offset_mv      9          7
hi_offset_mv      9          6
offset_share_pct  42.9       28.0
vmon_cpu_minutes  1.43       2.27
================  =========  =========

The thresholds now sit on their taps within the sweep's 1 mV step. The
seeds' thresholds were 0.2240, 0.2240, 0.2180, 0.2290 and 0.2250 V (low)
and 0.4748, 0.4778, 0.4688, 0.4728 and 0.4738 V (high). The run took 2.27
CPU minutes against a budget of 2 (failure note 14.3).
