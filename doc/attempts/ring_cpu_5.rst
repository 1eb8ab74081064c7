.. ----------------------------------------------------------------------------
.. ring_cpu_5.rst   fifth attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

========================================================
ring_cpu, attempt 5: check decks at the survey's ceiling
========================================================

1 Change
--------

The check decks ran at a ceiling of 2 ps, taken from the loop bench's ring
deck when they left 1 ps (attempt 3 of ring_corners), while the survey runs
at 3 ps and 2.4 ps at ff. The N = 16 lock deck of the reference, run alone
at 3 ps, took 8,543 transient iterations against 12,485 and gave its three
frequencies 0.01 to 0.035% lower, a lock voltage 0.4 mV higher and a gain
0.003 lower. At commit 64db874 the check decks take the survey's ceiling
(3 ps, 2.4 ps at ff), at 50 steps a cycle of 1.3 times the expected
frequency as before.

2 Run
-----

The run was `signoff sim signoff/maplock.toml ring --corner tt --out
build/ring-tt -j 1` at commit 64db874 (schematic, load average about 8).
The check decks took 3,912 points where attempt 4's took 5,342, and the
whole run 114,693 iterations. It printed ring_cpu_minutes = 3.55.

The figures that moved most are given below. Every other figure is within
0.11% of the reference.

===========  =========  =========
Figure       9c417e3    64db874
===========  =========  =========
kvco_n16     0.767      0.763
kvco_n20     0.690      0.680
kvco_n24     0.779      0.778
vlock_16     0.3140 V   0.3144 V
vlock_20     0.3877 V   0.3888 V
f_lock_ghz   5.0332     5.0298
power_mw     3.854      3.853
===========  =========  =========

kvco_n20 moved by 0.010 of the 0.02 allowed, and vlock_20 by 1.0 mV of the
3 mV.
