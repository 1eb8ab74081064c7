.. ----------------------------------------------------------------------------
.. vmon_kick_2.rst   one larger sample of vctrl
.. ----------------------------------------------------------------------------

==================================================
vmon_kick, attempt 2: one sample of vctrl on 1 pF
==================================================

1 Changes
=========

As attempt 1, third trial, with the sample on 1 pF behind 8 + 8 fins, and
then on 1.5 pF behind 12 + 12 fins, so that the kickback on the sample came
nearer to that on the taps.

2 Runs
======

The kick section and the ladder sweep of benches/vmon.sp ran at tt on the
working tree above commit 44b180d, outside signoff. The figures are from the
schematic.

The table below gives them. The block of commit 44b180d found 0.2300 and
0.46975 V with the same deck.

=================  =============  ===============
Figure             1 pF, 8 fins   1.5 pF, 12 fins
=================  =============  ===============
lo_threshold_v     0.2300         0.2300
hi_threshold_v     0.47275        0.47175
kick at Vpre       2.43 uV        3.51 uV
kick, low + 2 mV   15.0 uV        22.5 uV
kick, high - 2 mV  18.2 uV        27.3 uV
=================  =============  ===============

3 Outcome
=========

Not kept. The kick fell 50 to 80 times, but the high threshold moved 3 and
2 mV outward, which at ss would have taken the offset share near 50%
(failure note 19.3).
