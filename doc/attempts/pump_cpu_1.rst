.. ----------------------------------------------------------------------------
.. pump_cpu_1.rst   first attempt at the pump bench's CPU budget
.. ----------------------------------------------------------------------------

==================================================================
pump_cpu, attempt 1: fine breakpoints where the charge moves
==================================================================

The bench keeps its runs, seeds (1 to 20), offsets and samples, and takes
each cycle's charge as before (design failure note 15.1). Four things were
changed.

- Breakpoints 4 ps apart run from 20 ps before each rising edge to 300 ps
  after it, and from 20 ps before each falling edge to 40 ps after it. The
  rest of each window (to 400 ps after a rising edge, 100 ps after a
  falling one) and the 400 ps after the clear's release have breakpoints
  16 ps apart.
- The sweeps' step ceiling between windows is 100 ps in place of 40 ps.
- The ripple run ends with the second cycle that it measures, 14.01 ns, in
  place of running a fourth cycle to 18 ns that the spur never read.
- The quiet run and the nominal sweep run side by side, then the ripple
  run and the 20 seeds, two at a time (spice.run_together). The bench
  prints pump_cpu_minutes from the CPU time of its child processes.

The quiet deck, benches/pump_quiet.sp, is not changed.

Runs outside the bench
======================

Each change was first tried on one seed deck at a time (`ngspice -b` in a
folder outside the project, with the header and seed netlist of the CI run
of 8fef9a9 at each corner, at most two runs at once), against the same deck
unchanged. The figures are from the schematic and are given below. CPU
seconds are those of the ngspice process at a load average of 2 to 5.5.

==========================================  ======  ======  ======  =========  =============
Deck                                        Corner  Seed    Points  CPU s      Offset ps
==========================================  ======  ======  ======  =========  =============
unchanged                                   tt      1       2066    38.6       -5.392
unchanged                                   ss      1       2066    39.3       +3.265
unchanged                                   ss      14      2066    36.2       +65.428
4 ps apart replaced by 2 ps                 tt      1       3727    59.0       -5.401
4 ps apart replaced by 8 ps                 tt      1       1275    22.5       -5.276
4 ps apart replaced by 8 ps                 ss      1       1275    22.9       +3.762
fine to 200 ps, then 16 ps                  tt      1       1234    26.4       -5.392
fine to 200 ps, then 16 ps                  ss      1       1234    31.0       +2.798
fine to 300 ps, then 16 ps                  ss      1       1369    25.6       +3.265
fine to 300 ps, then 32 ps                  ss      1       1229    22.9       +3.265
fine to 300 ps, then 16 ps, 100 ps ceiling  ss      1       1251    25.1       +3.265
the same, falls fine to 40 ps, with KLU     ss      14      1393    23.1       +65.428
the same, with 40 ps ceiling                tt      14      1512    30.9       +58.400
==========================================  ======  ======  ======  =========  =============

The runs that stopped the solver or moved a figure are in design failure
notes 15.2 and 15.3, and the run with KLU in note 15.4. The bench takes the
change that left every offset within 0.01 ps of the unchanged deck.

Bench run
=========

Run: `signoff sim signoff/maplock.toml pump --corner tt --out build/pump-tt
-j 1` at commit 7410313, schematic, with other benches of the project
running on the machine (load average 4.2 to 4.5 on 8 cores). The run
before is that of the CI run of 8fef9a9, whose pump bench code is the same
as main's.

The figures of the bench are given below, before and after.

===================  ==========  ==========
Figure               Before      After
===================  ==========  ==========
spur_dbc             -90.1143    -90.114
static_phase_ps      58.4017     58.402
lock_offset_ps       6.19778     6.1976
leak_na              1.0418      1.0418
icp_ua               38.2314     38.231
icp_up_ua            37.5164     37.516
icp_dn_ua            38.9464     38.946
pump_cpu_minutes     not given   11.66
wall time            25 min      6.1 min
===================  ==========  ==========

Every seed's zero-charge offset was within 0.01 ps of the CI run's (seeds
9 and 16 by 0.01 ps, the others the same to the two decimals printed).

The time points of each run are given below, before and after.

============================  =============  ============
Run                           Points before  Points after
============================  =============  ============
quiet deck                    2783           2783
nominal sweep, three cycles   2851           1957
ripple                        3923           2444
each seed                     2066           1393
whole bench                   50 877         35 044
============================  =============  ============

The bench met its budget of 12 CPU minutes at tt with 0.34 minutes to
spare, at a load well under that of CI, so a second attempt was made
(attempt pump_cpu_2).
