.. ----------------------------------------------------------------------------
.. vmon_kick_4.rst   one pair of samples per comparator
.. ----------------------------------------------------------------------------

======================================================
vmon_kick, attempt 4: a pair of samples per comparator
======================================================

1 Changes
=========

Each comparator takes vctrl and its own tap from its own pair of sample
capacitors, behind equal switches, so that its kickback and the switches'
charge are common to its two inputs and never reach the other comparator.
A first trial had 8 + 8 fins on 0.5 pF, with the switch gates driven by a
2-fin NOR and a 2-fin inverter and the close delayed through 3 kohm and
20 fF. The kept circuit has 4 + 4 fins on 0.25 pF, a 4-fin NOR, the clock
inverter of 12 fins for the pmos gates and 10 fF, so that the pmos switches
are off before ck rises at ss and the close ends within 190 ps of the
falling edge at ss. It adds 16 transistors, five capacitors and one
resistor to vmon, whose ports are unchanged. The sample circuit is listed
after the comparators (failure note 19.5).

2 Runs
======

The first trial ran on the working tree above commit 75feecb, outside
signoff, at tt (ladder sweep) and at tt, ss and ff (kick section). The kept
circuit ran through `signoff sim signoff/maplock.toml vmon --corner C` at
commit a43ea6b, one corner after the other, on a machine with a load average
of 4 to 7. All figures are from the schematic.

The first trial found the thresholds of commit 44b180d at tt (0.2300 and
0.46975 V), with every sample within 0.2 mV of its source at each rising
edge, and kicks of 4.5, 30.3 and 36.7 uV at tt, 6.6, 16.5 and 28.3 uV at ss
and 2.8, 53.1 and 56.6 uV at ff (Vpre, low + 2 mV, high - 2 mV). At ss its
pmos switches were still turning off when ck crossed half the supply.

The table below gives the kept circuit's bench figures.

================  ========  ========  ========
Figure            tt        ss        ff
================  ========  ========  ========
lo_threshold_v    0.2300    0.2185    0.2415
hi_threshold_v    0.46975   0.44625   0.49325
window_margin_mv  30.0      18.5      41.5
lo_offset_mv      6         8         6
hi_offset_mv      6         6         8
offset_share_pct  20.0      43.25     19.16
kick_pre_uv       1.78      3.33      0.92
kick_lo_uv        15.4      7.92      26.8
kick_hi_uv        17.8      13.8      28.1
kick_uv           17.8      13.8      28.1
vmon_cpu_minutes  4.27      5.12      4.66
================  ========  ========  ========

The kick section of the bench at commit a43ea6b gave 124.3, 1170.2 and
962.2 uV at tt, 207.9, 893.0 and 527.2 uV at ss and 82.6, 1812.4 and
1667.4 uV at ff on the block of commit 44b180d, so the largest step fell
66, 65 and 64 times at tt, ss and ff, and every level's step at least 38
times. In a ladder sweep at ss the samples of vctrl lagged the 1 mV a
period ramp by 0.24 mV falling and 0.41 mV rising, and the thresholds stayed
those of commit 44b180d.

3 Outcome
=========

Kept. Both rows are met at every corner. The thresholds and margins are
those of the CI run of 8fef9a9, and the offset shares are 20.0, 43.25 and
19.16% against 23.3, 43.2 and 19.3% there. The bench stays over its CPU
budget (failure note 19.4).
