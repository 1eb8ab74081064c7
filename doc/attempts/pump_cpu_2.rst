.. ----------------------------------------------------------------------------
.. pump_cpu_2.rst   second attempt at the pump bench's CPU budget
.. ----------------------------------------------------------------------------

==================================================================
pump_cpu, attempt 2: KLU and a longer step between breakpoints
==================================================================

Attempt pump_cpu_1 met the budget at tt with 0.34 minutes to spare. Two
things were added to it (design failure notes 15.1 and 15.4).

- The sweeps and the ripple run use KLU with a 1 Tohm shunt on every node
  (option rshunt). Without the shunt, KLU lost the operating point of the
  seed runs at ff.
- The sweeps' step ceiling between windows is 200 ps in place of 100 ps.

Runs outside the bench
======================

Each change was tried first on single seed decks as in attempt pump_cpu_1.
The figures are from the schematic and are given below.

==========================================  ======  ======  ======  =======  ==========
Deck                                        Corner  Seed    Points  CPU s    Offset ps
==========================================  ======  ======  ======  =======  ==========
unchanged, sparse solver                    ss      1       2066    39.3     +3.265
unchanged, KLU                              ss      1       2066    32.6     +3.265
attempt 1, 200 ps ceiling                   ss      11      1357    30.3     -31.907
attempt 1, 200 ps ceiling                   ff      16      1357    32.1     +48.348
attempt 1, 200 ps ceiling, KLU and shunt    ff      1       1357    23.5     -6.644
attempt 1, 200 ps ceiling, KLU and shunt    ss      14      1357    22.8     +65.434
attempt 1, 200 ps ceiling, KLU and shunt    ff      11      1357    27.2     -42.207
attempt 1, 200 ps ceiling, KLU and shunt    ff      16      1357    29.9     +48.350
==========================================  ======  ======  ======  =======  ==========

The CI run of 8fef9a9 gave -31.91, +48.35, -6.65, +65.43 and -42.21 ps for
these seeds. The load average rose from about 5 to about 8 over these runs,
so their CPU seconds compare only within a pair run at the same time.

Bench runs
==========

Runs: `signoff sim signoff/maplock.toml pump --corner tt -j 1` at commit
157dfea (out build/pump-tt2, load average 4.6 to 6.4) and at commit
9345119, whose ripple run keeps the sparse solver (out build/pump-tt3, load
average 6.4 to 8.8). Both are from the schematic.

The figures are given below beside those of attempt pump_cpu_1.

===================  ==========  ==========  ==========
Figure               7410313     157dfea     9345119
===================  ==========  ==========  ==========
spur_dbc             -90.114     -89.975     -89.974
static_phase_ps      58.402      58.405      58.405
lock_offset_ps       6.1976      6.2003      6.2003
leak_na              1.0418      1.0418      1.0418
icp_ua               38.231      38.231      38.231
pump_cpu_minutes     11.66       10.39       11.57
wall time            367 s       321 s       365 s
===================  ==========  ==========  ==========

Every seed's offset stayed within 0.01 ps of the CI run's. Each seed run
took 1357 time points, the nominal sweep 1907 and the ripple run 2448, and
the whole bench 34 278 against 35 044 in attempt pump_cpu_1.

KLU moved lock_offset_ps by 0.0027 ps, and the spur, which the ripple run
takes at that offset, by 0.14 dB (design failure note 15.5). The run at
9345119 showed that the ripple run's solver was not the cause. The same
CPU time a point was not seen in both runs: at 9345119 the load was about
8.5, where it was about 5.5 at 157dfea, and the run took 11.57 CPU minutes
for fewer steps than attempt pump_cpu_1 took in 11.66 at a load of 4.5.
