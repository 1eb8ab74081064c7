.. ----------------------------------------------------------------------------
.. ring_corners_1.rst   first attempt at the ring over corners
.. ----------------------------------------------------------------------------

=========================================================
ring_corners, attempt 1: gate-capacitor bank, floor 0.6
=========================================================

The ring keeps its three starved stages and decoder. Every band cell and the
fixed node load became the gate of an nmos_lvt at l=80n, whose charge follows
the device corner (design failure note 13.1). The stage was scaled by 1.35 to
432 and 864 fins in the inverter, and the starving devices were split 344
tuning to 516 floor fins (0.4 of the width in the tuning path). The cells grow
by 1.0473 from 217 fins, and the fixed load has 1747 fins. The ring bench
became the decks benches/ring_band.sp and benches/ring_check.sp.

Run: `signoff sim signoff/maplock.toml ring --corner tt --out build/ring-tt
-j 1` at commit e1a70d1, schematic. It was not run at ss or ff.

The figures of the run are given below.

===================  ==========
Figure               tt
===================  ==========
f_low_ghz            3.181
f_high_ghz           8.255
overlap_pct          5.99
step_pct             5.85
floor_pct            94.1
kvco_ratio           0.401
f_top_ghz            8.543
f_lock_ghz           5.015
power_mw             3.84
band_16, 20, 24      12, 8, 5
vlock_16, 20, 24     0.357, 0.355, 0.378 V
kvco_n16, n20, n24   0.633, 0.643, 0.649
ring_cpu_minutes     5.50
===================  ==========

The rows ring_low, ring_high and band_overlap were met at tt. The tuning gain
at the three lock points was 0.63 to 0.65 of f per volt against the plan's
0.5, from levels 25 mV either side of the lock voltage, where the split had
been chosen from a secant of about 0.52 over 0.3 to 0.4 V. Attempt 2 moves
more of the starving width to the floor devices.
