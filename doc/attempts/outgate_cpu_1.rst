.. ----------------------------------------------------------------------------
.. outgate_cpu_1.rst   first attempt at the output-gate bench's CPU budget
.. ----------------------------------------------------------------------------

============================================================
outgate_cpu, attempt 1: a 2 ps standby run on a shorter plan
============================================================

1 Changes
=========

The bench's standby run took about 140 of its 275 CPU seconds at tt, at a
1 ps step over 8.6 ns. At commit 185c279 it runs at the survey's 2 ps step,
the ring stops 14 periods after its start in place of 20, and the gates
open 8 periods after the wake in place of 16 (the ring starts about 0.65 ns
after its enable, four periods at 5 GHz). The run is 5.8 ns long. Every run
now ends half a step past its last needed time (failure note 6.5). Of the
window's ends, only the one on the target's side is run, because the other
does not bear on the interpolation of the control voltage. The bench prints
its CPU minutes (outgate_cpu_minutes).

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml outgate --corner
CORNER` at commit 185c279, one corner after the other, beside other runs
(load average 4 to 9 on 8 cores). The figures are from the schematic. The
runs of ad86f5a before the change are given in parentheses, and their CPU
minutes come from `time` around `signoff sim`.

The table below gives the figures.

===================  ==============  ==============  ==============
Figure               tt              ss              ff
===================  ==============  ==============  ==============
min_pulse_pct        48.81 (48.82)   47.89 (47.8)    47.23 (47.2)
period_ps            201.4 (200.3)   201.0           200.7
outgate_cpu_minutes  2.33 (6.2)      2.76 (6.0)      2.66 (6.1)
===================  ==============  ==============  ==============

The control voltage at tt moved from 0.308 to 0.300 V, because the one-ring
window run measures the lower end 0.5% faster than the two-ring run did,
which is the trapezoidal rule's error at 2 ps on a 200 ps period. The
period is the survey's target within 0.7% at every corner.

3 Outcome
=========

standby_pulse holds at every corner, and the bench takes under half its
former time, but it stays over its budget of 2 CPU minutes a corner. Most of
what is left is the four runs of the band search (about 25 CPU seconds
each), each 3 ns long so that the ring, which starts 0.65 ns after its
enable, gives at least five rising edges in the run's second half.
