.. ----------------------------------------------------------------------------
.. ring_cpu_1.rst   first attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

==========================================================
ring_cpu, attempt 1: where the time goes, and early starts
==========================================================

1 Measure
---------

The bench at commit 9c417e3 was run with `signoff sim
signoff/maplock.toml ring --corner tt --out build/ring-tt -j 1`
(schematic, load average 0.4 at its start). It printed ring_cpu_minutes =
6.44, and every figure of that run is the reference of attempts 1 to 6.
Each of its 20 decks was then run again alone, two at a time, with `rusage
all` after the run (load average 1 to 6), which gives the sums in design
failure note 13.5. The survey decks took 1,020 to 1,466 time points and 12
to 43 CPU s each, the lock decks 1,397 to 1,942 points and 28 to 52 s, and
the top deck 741 points and 16 s.

The time did not follow the points. Band 13 took 1,332 points in 17.3 s and
band 15 took 1,466 in 42.7 s, because band 15's operating point needed
source stepping (2,760 iterations) and its later steps then took 14.7 s to
factor against 1.3 s in band 13. The ring's first edge comes 0.26 ns after
en in band 0 and 0.45 ns in band 15, and its first periods at the first
level still fall by 0.5 to 1.2% from one period to the next. The first
level's figure therefore depends on where its window lies after en, and
that interval was kept in every attempt.

2 Change
--------

Three things were changed at commit 02a51ea.

- Both decks carry a .nodeset of the bias mirror's nodes (pbias, mq, mp,
  nbias, mc), which float on leakage while en is low. Band 15 run alone
  with guesses for pbias and nbias took 285 operating-point iterations in
  place of 2,760.
- en rises at 20 ps in place of 0.2 ns, and START is 0.22 ns, so the first
  level still starts 0.2 ns after en. The 0.18 ns before en in every run
  held nothing but the operating point.
- The top deck, which needs no survey figure, runs in the survey's pool of
  two, and the bands run slowest first, so that the two slots end close
  together. The lock decks follow the survey in the same pool.

3 Run
-----

The run was `signoff sim signoff/maplock.toml ring --corner tt --out
build/ring-tt -j 1` at commit 02a51ea (schematic), with a load average of
about 6.6 from other runs on the machine. It printed ring_cpu_minutes =
5.89. Its frequencies, ratios and power are within 0.07% of the
reference, and its gains within 0.001 (kvco_n16, 20 and 24 0.766, 0.691 and
0.780, vlock_20 0.3878 V).

The guesses did not hold. Bands 4, 10, 11, 12 and 14 and all four check
decks still fell back to source stepping, because the operating point's
trouble lay elsewhere (attempt 3). The guesses were removed at the next
commit.
