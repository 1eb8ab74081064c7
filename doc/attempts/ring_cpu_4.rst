.. ----------------------------------------------------------------------------
.. ring_cpu_4.rst   fourth attempt at the ring bench's CPU budget
.. ----------------------------------------------------------------------------

=====================================
ring_cpu, attempt 4: no gmin stepping
=====================================

1 Change
--------

The operating point of the N = 16 lock deck with the 100 Gohm shunt, run
alone, took 2,795 iterations for two operating points, with gmin stepping
failing both times before source stepping found the point. With
`gminsteps=0` it went straight to source stepping and took 314, and the
transient run gave the three levels' frequencies within 0.004% of the run
without the option. At commit 8bbafad both decks take `.option
rshunt=1e11 gminsteps=0`.

2 Run
-----

The run was `signoff sim signoff/maplock.toml ring --corner tt --out
build/ring-tt -j 1` at commit 8bbafad (schematic, load average 8.8 at its
end). Its operating points took 2,825 iterations where those of attempt 3
took 32,799, and the whole run 121,200 iterations. It printed
ring_cpu_minutes = 4.94, more than attempt 3's 4.73, at 2.5 ms of CPU an
iteration against 1.9 ms in attempt 3, from the load.

Its frequencies, ratios and power are within 0.11% of the reference, its
gains within 0.002 (0.766, 0.689 and 0.778) and its lock voltages within
0.2 mV.
