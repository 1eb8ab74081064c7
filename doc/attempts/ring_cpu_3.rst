.. ----------------------------------------------------------------------------
.. ring_cpu_3.rst   third attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

====================================================
ring_cpu, attempt 3: a 100 Gohm shunt on every node
====================================================

1 Change
--------

The lock deck of N = 20 of the reference was run alone at the levels of
attempt 2's run, with and without shunts, to find the largest shunt that
moves no frequency. Its frequencies at the three levels are given below.

=========  =======  =====  =========  =========  =========  =======
Shunt      reltol   Step   Level 1    Level 2    Level 3    Gain
(ohm)               (ps)   (GHz)      (GHz)      (GHz)      (1/V)
=========  =======  =====  =========  =========  =========  =======
none       1e-4     2      4.84542    5.03445    5.16966    0.693
none       1e-4     1      4.84540    5.03514    5.17083    0.696
1e11       1e-3     2      4.84568    5.03375    5.16914    0.690
1e10       1e-3     2      4.84204    5.03789    5.16970    0.712
1e9        1e-3     2      4.84161    5.03813    5.16955    0.714
1e9        1e-4     1      4.84313    5.03857    5.17082    0.712
=========  =======  =====  =========  =========  =========  =======

At commit 2e40ecc both decks take `.option rshunt=1e11`.

2 Run
-----

The run was `signoff sim signoff/maplock.toml ring --corner tt --out
build/ring-tt -j 1` at commit 2e40ecc (schematic, load average about 7).
It printed ring_cpu_minutes = 4.73 from 149,665 iterations and 22,811
points. Its frequencies, ratios and power are within 0.09% of the
reference, its gains within 0.001 (0.766, 0.690 and 0.779) and its lock
voltages within 0.3 mV.

The survey took 5.1 iterations a point, and its operating points 18,775
iterations, because bands 1, 3, 7, 9 and 11 still
fell back to source stepping after gmin stepping had failed, as did the
three lock decks.
