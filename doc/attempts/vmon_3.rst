.. ----------------------------------------------------------------------------
.. vmon_3.rst   window monitor taps further inside the window
.. ----------------------------------------------------------------------------

================================================
vmon, attempt 3: taps at 4.6/14 and 9.4/14 of vdd
================================================

1 Changes
=========

The filter's ladder taps move from 4.5/14 and 9.5/14 to 4.6/14 and 9.4/14
of vdd by resizing the two split resistors (Rl5a 4.2 kohm, Rl5b 13.8 kohm,
Rl2a 7.8 kohm, Rl2b 1.2 kohm), so every other tap and both totals stay as
they were (failure note 14.6). The bench compares the seeds with the ladder
run and no longer makes a matched run (failure note 14.3).

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml vmon --corner C`,
at ss on commit 90d6672 and at tt and ff on commit 9a3b1a8, whose vmon,
filter and bench files are those of 90d6672. These figures are from the
schematic.

The table below gives them, with the ss run of attempt 2's circuit (commit
76f967d, failure note 14.6) for comparison.

================  ============  =======  =======  =======
Figure            ss, attempt 2  tt       ss       ff
================  ============  =======  =======  =======
lo_threshold_v    0.21375       0.2300   0.2185   0.2415
hi_threshold_v    0.4510        0.46975  0.44625  0.49325
window_margin_mv  13.75         30.0     18.5     41.5
lo_offset_mv      8             7        8        8
hi_offset_mv      6             6        6        5
offset_share_pct  58.2          23.3     43.2     19.3
vmon_cpu_minutes  2.07          2.09     2.13     2.19
================  ============  =======  =======  =======

Both rows are met at every corner. The thresholds sit on their taps within
the sweep's 1 mV step at every corner. Every run is over the budget of 2
CPU minutes by 4 to 10%, which stays open.
