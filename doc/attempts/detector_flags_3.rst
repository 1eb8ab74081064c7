.. ----------------------------------------------------------------------------
.. detector_flags_3.rst   flags held to the next rising reference edge
.. ----------------------------------------------------------------------------

===========================================================================
detector_flags, attempt 3: an output latch for each flag and a freeze cycle
===========================================================================

1 Changes
=========

The flags cleared 26 to 40 ps after the falling reference edge, sooner than
the logic's clock tree can sample them. Each flag now has two latches of
the same cell. The first records a set since the last falling reference
edge and clears on that edge. The output latch follows it up and clears
only while the reference is high and the first latch is clear, so a flag
set in a cycle holds from the falling edge to the next rising one. The
delayed clear of attempt 2 (20 kohm, 2 fF and an inverter) is removed,
and the freeze timer's resistor goes from 210 kohm to 204 kohm to take back
the output latch's two gate delays, so that freeze_req after a lost
reference comes no later than before. The detector gains 12 transistors.

The first cut set the output latch straight from the timer, in parallel
with the first latch. A run at tt of that circuit (outside the commits
below) printed wide_dn_ps = 111.0 against 101.0 before, because a timer
pulse that ends as the reference rises lost to the output latch's clear.
The output latch is now set from the first latch.

The bench gains one cycle in which the divided clock leads by 1 ns
(freeze_lead), ahead of the aligned last cycle, because no other cycle has
freeze_req high at a falling reference edge. It prints flag_hold_ps,
flag_hold_wide_ps, flag_hold_freeze_ps and stale_flags.

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml detector_flags
--corner C`, one corner at a time. These figures are from the schematic.

At commit c80e32a the ss run stopped with a time step too small at
107.03 ns, at the freeze cycle's falling divided edge, which lay outside
every breakpoint window (failure note 18.1). The tt and ff runs of that
commit met every row. Commit c540fc6 adds breakpoints through that edge.

The table below gives the runs of commit c540fc6, with the load average
over each run from `uptime`.

==========================  ========  ========  ========
Figure                      tt        ss        ff
==========================  ========  ========  ========
flags_in_lock               0         0         0
freeze_in_sweeps            0         0         0
wide_up_ps                  101.0     91.0      101.0
wide_dn_ps                  101.0     101.0     101.0
freeze_delay_ns             0.627     0.620     0.638
freeze_periods              1.157     1.155     1.160
flag_hold_ps                2027.9    2036.9    2023.3
flag_hold_wide_ps           2027.9    2036.9    2023.3
flag_hold_freeze_ps         2028.4    2037.2    2023.4
stale_flags                 0         0         0
detector_flags_cpu_minutes  2.25      2.48      2.47
load average                6.0-7.0   3.7-5.3   5.3-6.0
time points                 43 568    43 568    43 572
==========================  ========  ========  ========

Commit b5766a3, which changes only a comment, ran again at tt, ss and ff
and printed the same figures, with 1.99, 2.09 and 1.79 CPU minutes at
loads of 5.1 to 6.5.

freeze_delay_ns was 0.632, 0.621 and 0.646 at tt, ss and ff in attempt 2,
and every width is as it was. The ff run of commit c80e32a, without the
new breakpoints, took 43 126 time points and printed 1.39 CPU minutes at a
load of 4.0 to 4.7, so the CPU minutes above vary with the load by nearly a
factor of 2.

The fit deck benches/fit_pfd.sp, run outside signoff with the whole pump
as load, gave the times in the table below, in ps, for the detector of
commit 44b180d (before) and of commit c540fc6 (after).

======  ======  ================  ====================  =========  =========
Corner  Build   Reference to UP   UP rise less DN rise  UP pulse   DN pulse
======  ======  ================  ====================  =========  =========
tt      before  26.953            1.331                 98.684     98.804
tt      after   26.959            1.331                 98.685     98.805
ss      before  33.895            1.625                 134.580    134.586
ss      after   33.905            1.629                 134.579    134.589
ff      before  23.080            1.058                 79.927     79.917
ff      after   23.082            1.057                 79.928     79.917
======  ======  ================  ====================  =========  =========

No edge of UP or DN moves by more than 0.01 ps.

3 Outcome
=========

Every row of the bench is met at every corner, and each flag holds for
about 2.0 ns after the falling reference edge, against the 500 ps needed.
The bench's CPU time is over its budget of 1.5 minutes on this loaded
machine (failure note 18.2).
