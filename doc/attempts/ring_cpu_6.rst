.. ----------------------------------------------------------------------------
.. ring_cpu_6.rst   sixth attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

======================================================
ring_cpu, attempt 6: Newton's current test at 100 pA
======================================================

1 Change
--------

Attempt 2 cut Newton's iterations by about a third with a shunt that moved
the gain. ngspice's current test (abstol) is 1 pA by default, far below any
current that the ring's frequency or power rests on. Band 14 and the N = 20
lock deck of attempt 5, run alone, gave the counts below. The first lock
row is that deck's own run in the bench run of attempt 5.

=====================  ==========  ==========  ==========  ==========
Option                 Band 14     Band 14     Lock 20     Lock 20
                       iterations  CPU s       iterations  CPU s
=====================  ==========  ==========  ==========  ==========
as attempt 5           6,961       18.8        5,694       16.1
abstol=1e-10           4,609       9.6         4,198       13.2
vntol=1e-5             7,096       18.9        not run     not run
=====================  ==========  ==========  ==========  ==========

With abstol=1e-10 band 14's four frequencies moved by at most 0.022%, and
the lock deck's three by at most 0.001%, with its gain 0.6798 against
0.6796. At commit 085360a both decks take `.option method=trap
rshunt=1e11 gminsteps=0 abstol=1e-10`.

2 Runs
------

The runs were `signoff sim signoff/maplock.toml ring --corner CORNER --out
build/ring-CORNER -j 1` at commit 085360a (schematic), at tt and then at
ss and ff, one after the other, with a load average of about 6 from other
runs on the machine. No deck was stopped by the solver or run again.

The solver counts and CPU minutes are given below, beside the reference at
tt and the ss and ff runs of attempt 6 of ring_corners, made on a merge of
commit 6417e11 with main, whose ring and bench are those of the reference.

=============  ==========  ===========  ===========  ===========
Corner         Iterations  Time points  CPU minutes  Before
=============  ==========  ===========  ===========  ===========
tt             76,797      21,336       3.05         6.44
ss             79,848      23,307       2.82         9.71
ff             84,352      23,810       2.47         8.61
=============  ==========  ===========  ===========  ===========

The survey took 3.4 iterations a point and the check decks 3.8, where the
reference took 5.9 and 6.2, and the operating points took 2,665 of the tt
run's iterations.

The figures of the three runs are given below, with those before in
parentheses (the reference at tt, and attempt 6 of ring_corners at ss and
ff, given there to three or four digits).

===================  =================  =================  =================
Figure               tt                 ss                 ff
===================  =================  =================  =================
f_low_ghz            2.8054 (2.8054)    2.4001 (2.400)     2.9838 (2.984)
f_high_ghz           7.8990 (7.8990)    6.4009 (6.401)     8.8382 (8.843)
overlap_pct          10.182 (10.183)    8.196 (8.20)       11.903 (11.90)
step_pct             6.348 (6.337)      6.023 (6.02)       6.516 (6.53)
floor_pct            85.24 (85.25)      86.14 (86.1)       83.98 (84.0)
window_low_ratio     0.9112 (0.9112)    0.9217 (0.922)     0.9004 (0.900)
window_high_ratio    1.0651 (1.0650)    1.0550 (1.055)     1.0681 (1.068)
f_top_ghz            8.1070 (8.1071)    6.5878             9.0896
f_lock_ghz           5.0293 (5.0332)    4.9814             4.9928
power_mw             3.851 (3.854)      2.237 (2.24)       5.611 (5.61)
vlock_16 (V)         0.3144 (0.3140)    0.3116             0.3700
vlock_20 (V)         0.3887 (0.3877)    0.3028             0.3520
vlock_24 (V)         0.3056 (0.3054)    0.3138             0.3483
kvco_n16             0.763 (0.767)      0.690 (0.693)      0.805 (0.809)
kvco_n20             0.680 (0.690)      0.694 (0.699)      0.851 (0.857)
kvco_n24             0.777 (0.779)      0.691 (0.695)      0.884 (0.885)
===================  =================  =================  =================

ring_low, ring_high and band_overlap are met at every corner. At tt every
band's frequency at every level is within 0.06% of the reference, the gains
within 0.011, the lock voltages within 1 mV, the window ratios within
0.0001 and the power within 0.09%. At ss and ff the figures agree with
attempt 6 of ring_corners to the digits given there, except the gains,
which lie 0.001 to 0.006 lower, f_high_ghz at ff, 0.05% lower, and
step_pct at ff, 6.516 against 6.53. f_top_ghz, f_lock_ghz and the lock
voltages at ss and ff were not given there, so they are not compared.

3 Result
--------

The bench is within 7 CPU minutes at every corner, by 2.3 to 2.8 times,
at a load average of about 6. The reference took 6.44 at tt at a load under
1, and 11.1 in the CI run of 8fef9a9 at a load of about 10.7, which is 3.6
ms of CPU an iteration for its 182,579 iterations. At that rate the tt run
of this attempt would take about 4.7 CPU minutes. That is an estimate, not
a run, and the next CI run should be read for it.

4 Planted fault
---------------

tests/faults/ring_thermometer_line.patch was applied to a copy of commit
085360a outside the worktree, and `signoff sim signoff/maplock.toml ring
--corner tt --out build/ring-tt -j 1` was run there once (schematic). It
printed overlap_pct = 3.81, order_errors = 1 and step_pct = 13.6, so
band_overlap is met at tt with the fault in. The least overlap is that of
band 3 into band 4, which the fault slows to 5.822 GHz at the window's top
against band 5's 5.865. The same shift applied to the ss run of section 2
puts that overlap near 2.1% at ss, where the row fails. That is an estimate
from the unfaulted run, and the fault was not run at ss or ff.
