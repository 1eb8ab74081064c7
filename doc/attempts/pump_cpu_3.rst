.. ----------------------------------------------------------------------------
.. pump_cpu_3.rst   third attempt at the pump bench's CPU budget
.. ----------------------------------------------------------------------------

==================================================================
pump_cpu, attempt 3: plain decks, and seeds from the matched op
==================================================================

The breakpoints, seeds, offsets and samples are those of attempt
pump_cpu_2. Three things were changed (design failure notes 15.1 and 15.5).

- The sweeps are plain decks. benches/pump_sweep.sp holds three cycles and
  serves the nominal sweep and the ripple run on the sparse solver, and
  benches/pump_seed.sp holds two cycles and serves the seeds with KLU and
  the node shunt. Python sets the edges, the release, the stop and the step
  ceiling, and writes each seed's netlist as before, with its four top
  blocks renamed to the matched names (bias, pfd, cp and filter), so that
  both decks name them alike. The breakpoint trains are laid out by the
  decks and are those of attempt pump_cpu_2 to within 1e-23 s.
- Each seed's operating point starts from the matched one. The bench reads
  the initial transient solution from the nominal sweep's log and passes
  it to the seeds as .nodeset lines.
- Every sweep has the 200 ps step ceiling, the nominal sweep included.

Runs outside the bench
======================

The operating point of seed 1 at tt (the bench's seed deck stopped at 1 ps,
KLU and the shunt) took 2.41 CPU seconds with gmin stepping, 0.24 s from
the nodesets of the CI run's nominal sweep and 0.40 s from those of the
nominal sweep at f72f4b7. With the latter its node voltages differed from
those reached by gmin stepping by at most 0.13 mV, at the upbias nodes of
pump cells 6, 9, 12 and 13. The whole runs of seed 14 at tt and at ss gave
58.405 and 65.435 ps with the nodesets, against 58.405 and 65.434 ps
without them. Seed 14 at tt still went through gmin stepping.

Bench runs
==========

Runs: `signoff sim signoff/maplock.toml pump --corner CORNER -j 1`,
schematic, at commit f72f4b7 (plain decks without the nodesets, tt), at
8c1f182 (with the nodesets and a 100 ps ceiling in the nominal sweep, tt)
and at f1b2d36 (this attempt, tt, then ss and ff one after the other; the
ff run read the decks of d121e1d, which differ from f1b2d36 only in two
comment lines each). Other benches of the project were running on the
machine, at a load average of 6 to 9 on 8 cores.

The tt figures are given below.

===================  ==========  ==========  ==========  ==========
Figure               CI 8fef9a9  f72f4b7     8c1f182     f1b2d36
===================  ==========  ==========  ==========  ==========
spur_dbc             -90.1143    -90.206     -90.151     -90.206
static_phase_ps      58.4017     58.405      58.404      58.404
lock_offset_ps       6.19778     6.1833      6.1835      6.1833
leak_na              1.0418      1.0418      1.0418      1.0418
icp_ua               38.2314     38.231      38.231      38.231
pump_cpu_minutes     not given   12.49       11.38       11.89
wall time            25 min      385 s       351 s       370 s
===================  ==========  ==========  ==========  ==========

In the run at f1b2d36 every seed's offset was within 0.01 ps of the CI
run's, and 19 of the 20 seeds reached their operating point without gmin
stepping. Each seed run took 1357 time points, the nominal sweep 1910, the
ripple run 2448 and the quiet deck 2783, 34 281 in all.

The ss and ff figures of commit f1b2d36 are given below beside those of the
CI run.

===================  ==========  ==========  ==========  ==========
Figure               ss, CI      ss          ff, CI      ff
===================  ==========  ==========  ==========  ==========
spur_dbc             -83.3307    -83.321     -91.3208    -91.477
static_phase_ps      65.4279     65.435      53.1526     53.156
lock_offset_ps       15.4052     15.372      3.98178     4.0121
leak_na              1.61427     1.6143      1.72958     1.7296
icp_ua               36.7808     36.781      45.3962     45.396
pump_cpu_minutes     not given   12.52       not given   11.62
wall time            25 min      397 s       24 min      366 s
===================  ==========  ==========  ==========  ==========

At ss and ff every seed's offset was within 0.01 ps of the CI run's, and
no seed went through gmin stepping. The seed runs took 1357 time points at
both corners, and the whole bench 34 289 at ss and 34 410 at ff, against
50 877 at tt in the CI run. lock_offset_ps moved by -0.033 ps at ss and
+0.030 ps at ff, and the spur with it by +0.01 and -0.16 dB, as in design
failure note 15.5. The icp_up_ua and icp_dn_ua figures were as in the CI
run at every corner (34.972 and 38.589 at ss, 44.786 and 46.006 at ff).

Outcome
=======

The bench printed 11.89, 12.52 and 11.62 CPU minutes at tt, ss and ff,
against a budget of 12, so ss is over it by 0.52 minutes in this run, and
the wall time fell from about 25 minutes to about 6. This attempt and the
two runs before it took 11.38 to 12.49 minutes at tt at loads of 6 to 9,
and attempt pump_cpu_2 took 10.39 at a load of about 5.5, so the figure
moves by about a tenth with the machine's load, and the budget is not
shown to hold at the CI run's load of about 10.7. The time points, which do
not depend on load, fell by 33%. Outside the bench KLU took about a sixth
less CPU time a step, and the nodesets saved about 2 s of each seed's
operating point. The budget stays open in signoff/pending (bench_budgets).

Changes not made, with what they would save: breakpoints 32 ps apart
through the release (about 50 points a seed, but ff seed 16 stopped, note
15.3), fine breakpoints from each rising edge rather than 20 ps before it
(41 points a seed, but seed 14 at ss moved by 0.08 ps, note 15.2), KLU in
the nominal sweep and the ripple run (about 0.2 CPU minutes), and KLU in
the quiet deck, which the model's fits share (about 0.2 CPU minutes).
