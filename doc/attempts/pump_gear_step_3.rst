.. ----------------------------------------------------------------------------
.. pump_gear_step_3.rst   third attempt at the pump's gear step under mismatch
.. ----------------------------------------------------------------------------

=================================================================
pump_gear_step, attempt 3: 1024-fin sources and a slow dump balance
=================================================================

1 Changes
=========

From attempt 2, the sources went to 1024 fins at 100 nm in the cells, the
spare half and the bias block's diodes, so each drain holds about 12 fF and
carries about 0.8 ps of static phase a millivolt of dump error. The
balance's OTA keeps its 128-fin loads at the density of vbn, which makes
its tail Iunit/4, and nbias carries 30 pF (times cscale) to ground.

A damped version with 100 pF and 1 kohm in series on nbias (commit
967b4f4) settled a 20 mV step of vctrl within 100 ns at every corner, but
it moved the static phase with the gear (seeds 1, 2 and 3 gave 11.8, 5.7
and 7.0 ps), because its zero lets nbias follow each cycle's dump
disturbance. Without the zero (commit 431d3e8) the same step rings about
four times, with 40% overshoot at tt, and settles in about 300 ns.

2 Runs
======

The pump bench's two-cycle seed deck ran in each gear at tt with every
device of bias, detector, pump and filter mismatched by the pump bench's
mismatch function (attempt 1 gives the measure), in a scratch folder with
the corner's header and the blocks of commit 431d3e8, from the schematic.

The table gives each seed's static phase in each gear and the larger
change between adjacent gears.

====  ==========  ==========  ==========  ===========
Seed  Gear 1 ps   Gear 2 ps   Gear 3 ps   Change ps
====  ==========  ==========  ==========  ===========
1         +14.14      +12.29       +9.79         2.50
2          -9.19       -8.52       -9.40         0.88
3         -10.81       -9.20      -11.88         2.68
4          -2.93       +1.38       +1.03         4.31
5          -6.19       -5.76       -0.38         5.37
6          -0.43       -2.61       -4.54         2.19
7          -4.28       -4.15       -6.77         2.63
8          -0.83       +0.32       +0.83         1.15
9         +22.60      +25.12      +27.05         2.52
10         +3.11       +1.43       +1.68         1.68
====  ==========  ==========  ==========  ===========

Seeds 11 to 20 and the corners ss and ff were not run with these blocks.
With the matched blocks the three gears gave -1.33, +0.35 and +0.68 ps at
tt, -1.47, -0.11 and +0.16 ps at ss and +0.09, +0.91 and +1.21 ps at ff
(commit 967b4f4, whose blocks differ from these only in nbias's network).

3 Outcome
=========

Missed at seed 5 by 0.37 ps against the ceiling of 5 ps, and above the
aim of 3 ps in seeds 4 and 5. Seed 4 moves between gears 1 and 2 and
seed 5 between gears 2 and 3, where cell 0 alone is left, as the cells'
own UP/DN spread would, which at 1024 fins is about 3% a device. More fins raise the drain charge that the
balance's offset acts through, so the next step is a lower offset (larger
loads at a higher tail current, with the dominant pole kept where the
30 pF puts it) and then more fins. The pump bench's 20 seeds at every
corner will give the figure of the row.
