.. ----------------------------------------------------------------------------
.. vmon_kick_3.rst   taps sampled beside vctrl
.. ----------------------------------------------------------------------------

==============================================
vmon_kick, attempt 3: taps sampled as well
==============================================

1 Changes
=========

Each tap went to its comparator through its own switch and sample
capacitor, closed and opened with the switch of vctrl, so that both inputs
of a comparator carried sample capacitance. vctrl kept one sample for both
comparators. The first trial had 1 pF behind 8 + 8 fins for vctrl and 1 pF
behind 2 + 2 fins for each tap, and the second 0.5 pF behind 8 + 8 fins for
all three, with the close 140 ps after the falling edge at tt (3 kohm).

2 Runs
======

The kick section and the ladder sweep of benches/vmon.sp ran on the working
tree above commit 44b180d, outside signoff. The figures are from the
schematic.

The table below gives them at tt.

=================  ============  ============
Figure             trial 1       trial 2
=================  ============  ============
lo_threshold_v     0.2320        0.2340
hi_threshold_v     0.47075       0.46975
kick at Vpre       2.59 uV       not run
kick, low + 2 mV   15.1 uV       not run
kick, high - 2 mV  18.3 uV       not run
=================  ============  ============

In trial 1 at ss, with 3 kohm, the tap samples stood 2.4 mV (high) and
4.4 mV (low) off their taps after the precharge, just before the switches
closed. In trial 2 every sample was within 0.2 mV of its source at each
rising edge at tt.

3 Outcome
=========

Not kept. The low threshold moved 2 and then 4 mV inward, because the nmos
comparator's kickback reached the shared sample of vctrl while the pmos one
decided, and never reached lo_ref's sample (failure note 19.3).
