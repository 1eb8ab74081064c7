.. ----------------------------------------------------------------------------
.. ring_cpu_2.rst   second attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

=================================================
ring_cpu, attempt 2: a 1 Gohm shunt on every node
=================================================

1 Change
--------

The operating point's singular-matrix warnings named the internal nodes of
the band cells' gate capacitors (drain, source and body tied), and not the
mirror. Operating points of band 14 run alone gave the iterations below
(two operating points each, the deck's own and that of a .op line).

=================================  ==========  ===============
Option                             Iterations  Source stepping
=================================  ==========  ===============
none                               3,293       yes
guesses for pbias and nbias        2,496       yes
itl1=500                           3,293       yes
rshunt=1e12                        397         no
=================================  ==========  ===============

Whole transient runs of band 14 and of the N = 16 lock deck, alone, gave
the counts below. The shunt of 1e12 did not help the lock deck, whose
operating point needed 1e10 or less.

=================  ==========  ==========  ==========  ==========
rshunt             Band 14     Band 14     Lock 16     Lock 16
                   iterations  CPU s       iterations  CPU s
=================  ==========  ==========  ==========  ==========
none               10,654      27.8        16,201      38.7
1e12               7,857       13.9        14,612      28.2
1e10               5,698       20.5        7,137       20.6
1e9                4,832       8.7         7,019       14.0
=================  ==========  ==========  ==========  ==========

The CPU seconds moved with the machine's load, so the iterations are the
firmer measure here and below. At commit e9065ba both decks take `.option rshunt=1e9` in place of the
guesses of attempt 1, and each log carries ngspice's iteration and point
counts from `rusage`.

2 Run
-----

The run was `signoff sim signoff/maplock.toml ring --corner tt --out
build/ring-tt -j 1` at commit e9065ba (schematic, load average about 6).
It printed ring_cpu_minutes = 3.27 from 100,294 iterations and 22,767
points, with 3.5 iterations a point where the reference took 5.9.

Its survey figures are within 0.1% of the reference in every band and
level. The lock points moved, as given below.

===========  =========  =========
Figure       9c417e3    e9065ba
===========  =========  =========
kvco_n16     0.767      0.777
kvco_n20     0.690      0.714
kvco_n24     0.779      0.784
vlock_20     0.3877 V   0.3867 V
f_lock_ghz   5.0332     5.0382
===========  =========  =========

kvco_n20 moved by 0.024, over the 0.02 allowed, so this shunt is not kept
(design failure note 13.6).
