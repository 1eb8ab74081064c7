.. ----------------------------------------------------------------------------
.. vmon_cpu_2.rst   solver settings for the vmon bench's CPU budget
.. ----------------------------------------------------------------------------

=================================================
vmon_cpu, attempt 2: sparser steps and gear
=================================================

1 Changes
=========

Nearly every time point of the vmon bench lies in its breakpoint windows,
where breakpoints 4 ps apart give about five points each, because ngspice
starts again at a tenth of the last step after every breakpoint. Four ways
to take fewer points were tried at tt on decks of the bench, with the block
of commit 44b180d or those of attempts vmon_kick_1 and vmon_kick_3:

* breakpoints 8 ps apart, with trap and with gear;
* no breakpoints, the step held near 2 ps in the windows by a 20 ps or
  40 ps sine of a B source on 1 pF, with trap and with gear;
* no breakpoints, and the clock's source drive at 1 kohm and 20 fF in place
  of 100 ohm and 2 fF;
* breakpoints 4 ps apart as before, with gear in place of trap.

2 Runs
======

The decks were run with ngspice -b in the run folder, one at a time, on the
working tree above commit 44b180d, on a machine with a load average of 3.2
to 4.9 on 8 cores. The figures are from the schematic.

Breakpoints 8 ps apart stopped with a time step too small at 30.05 ns
(trap) and 98.04 ns (gear). The sine stopped at 2.04 ns with trap. With gear
it finished a short kick deck, but stopped on a seed's sweep at 122 ns
(20 ps) and at 2.03 ns (40 ps). Without
breakpoints the run stopped at the first decision, at 2.03 ns. Gear with
the breakpoints 4 ps apart ended with the same 16 629 points as trap and
the same thresholds (0.2320 and 0.47075 V) in 48.6 CPU seconds, against
65.0 for trap.

The bench with gear then ran through `signoff sim signoff/maplock.toml vmon
--corner C` at commit 75feecb with the block of commit 44b180d. At tt it gave
the thresholds, margins and offsets of the CI run of 8fef9a9 in 3.36 CPU
minutes (load average 3.3 to 3.5). At ss one seed's low threshold moved by
one step of the sweep, so lo_offset_mv read 9 in place of 8 and
offset_share_pct 48.7 in place of 43.2, in 3.80 CPU minutes.

3 Outcome
=========

Not kept. Gear brings the offset share at ss within 1.3 points of its limit
on a change of solver alone, so the bench goes back to trap, with
breakpoints 4 ps apart. It stays over its budget of 1.5 CPU minutes a corner
(failure note 19.4).
