.. ----------------------------------------------------------------------------
.. loop_cpu_3.rst   third attempt at the loop bench's CPU budget
.. ----------------------------------------------------------------------------

===============================================================
loop_cpu_minutes, attempt 3: KLU and the fits side by side
===============================================================

1 Changes
=========

- The ten-cycle run, the settling run and the ring fit take option klu
  (benches/loop_check.sp, benches/loop_settle.sp, benches/fit_ring.sp). The
  ten-cycle deck of the CI run of 8fef9a9, cut to 6 ns and run by hand
  twice side by side, took 3033 points and 11 058 iterations with either
  solver, in 127.8 CPU seconds with the sparse one and 113.3 with KLU. A
  ring-fit deck (band 8 at tt) took 2195 points either way, 19.3 against
  17.0 CPU seconds, with ring crossings that agree within 1e-8 of a period.
- The fits run side by side within the bench's two ngspice slots: the ring
  fit beside the pump, detector and filter fits, then the divider's beside
  the lock point (commits cdd7e5c and 185c279).

The trim DAC's feed was cut to 24 fins in the same runs (attempt
trim_middle_1), so the model's cold start chose trim 8, 7 and 8 at tt, ss
and ff in place of 5, 4 and 5, at nearly the same pump current.

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml loop --corner
CORNER` on commit 0c2a22c (the merge of both changes is 1800fd6), the three
corners at once beside other runs (load average 6 to 9 on 8 cores). The
figures are from the schematic, with the model fitted at each corner. The
CI run of 8fef9a9 (load average about 10.7) is given in parentheses.

The table below gives the figures.

=========================  ================  ================  ================
Figure                     tt                ss                ff
=========================  ================  ================  ================
check run, analysis s      772 (1021)        793 (1068)        795 (949)
settling run, analysis s   1023 (1501)       1149 (1581)       1125 (1308)
fits before the runs, s    340 (757)         332               573
loop_cpu_minutes           41.0 (46.4)       44.2 (46.4)       48.2 (48.8)
lock_ns                    60 (60)           44 (40)           48 (44)
step_phase_ps              6.50 (5.20)       1.63 (1.40)       0.66 (1.17)
agree_pct                  12.2 (12.6)       9.7 (13.4)        8.1 (10.6)
power_mw                   4.14 (4.15)       2.52 (2.53)       6.04 (6.05)
=========================  ================  ================  ================

The fits' wall time is the ring fit's and then the divider fit's. The runs'
points and iterations are within 0.1% of the CI run's at every corner, so
the CPU seconds differ by the solver and by the machine's load, which moves
a run's time by a third or more on this machine.

3 Outcome
=========

Every row of the bench is met at every corner, and its runs take fewer CPU
seconds, but the bench stays over its budget of 35 CPU minutes a corner in
these runs. The two transistor runs are four fifths of what is left, and
their step ceilings were tried before (attempts loop_cpu_1 and 2).
