.. ----------------------------------------------------------------------------
.. pump_cpu_4.rst   fourth attempt at the pump bench's CPU budget
.. ----------------------------------------------------------------------------

==================================================================
pump_cpu, attempt 4: one run per seed through gears 3, 2 and 1
==================================================================

The bench now takes every seed's static phase in all three gears, and adds
the window match, the dump node, the standby current, the wake and the spur
with vmon and the running ring. Its budget is 6 CPU minutes a corner.

The seed runs were changed as follows.

- Each seed has one run of benches/pump_gears.sp, with one operating point.
  Gear 3 comes first with the two cycles of benches/pump_seed.sp (offsets of
  -10 and +10 ps at 3 and 7 ns), then gear 2 from 10.5 ns with its pair at 15
  and 19 ns, then gear 1 from 22.5 ns with its pair at 27 and 31 ns. The
  filter steps with the pump.
- Every cycle keeps the breakpoint windows of pump_seed.sp. Each gear step
  has 4 ps breakpoints for 100 ps and 16 ps ones to 400 ps.

The DC answers are taken from DC runs: the window match from one DC deck
(benches/pump_window.sp, ten codes, 11 levels, both forces) and the standby
currents from two operating points (benches/pump_standby.sp).

Runs outside the bench
======================

The gears deck was run for single seeds at tt with the header and seed
netlists of the bench's run at 44b180d (`ngspice -b` in a scratch folder,
two runs at once, load average about 4). The figures are from the
schematic and are given below.

==========================  ======  ======  ======  ==========================
Deck                        Seed    Points  CPU s   Gear-3 offset (44b180d)
==========================  ======  ======  ======  ==========================
pump_seed.sp, two cycles    1       1357            -7.59 ps
gears, 16 ps at the steps   1       4052    83.6    -7.587 ps (-7.59)
gears, 16 ps at the steps   14      4052    80.5    +60.036 ps (+60.05)
gears, 4 ps at the steps    12      4256    116.9   +37.51 ps (+37.51)
==========================  ======  ======  ======  ==========================

A run of the window deck took 61 s with 30 steps a sweep and the trim
re-parsed for each code, 40 s with 10 steps, 33 s with the trim bits
altered in place, and 21.6 s with KLU, which the deck keeps. The operating
points of the standby deck took 4.5 s. Each dump run took about 50 s, and
1.6 ns of the ripple run with the ring took 58 s at a 2 ps ceiling.

Bench runs
==========

Run: `signoff sim signoff/maplock.toml pump --corner tt` from the
worktree's root, schematic. The run of 44b180d (the bench before this
attempt) took 13.72 CPU minutes at a load average of 1.3 to 5.5.

The run at commit 1be8be0 stopped in the run of seed 12 with a time step
too small at 10.519 ns, 19 ps after the step to gear 2, where the gear step
had only 16 ps breakpoints (the cause and fix are in the design failure
notes of the pump bench's measures). The bench printed no figure. Until it
stopped it had taken 2670.8 CPU seconds (44.5 minutes) and 1383 s of wall
time at a load average of 3.3 to 7, for every run but the worst seed's
ripple. At commit 473033b, with the 4 ps breakpoints at each gear step,
every seed's gear-3 offset of the seeds that had finished was within
0.01 ps of the run of 44b180d.

The figures of the block runs at tt (473033b, schematic) are given below.
They come from today's pump, bias and filter, which the redesign of those
blocks is to bring within their limits.

===================  ==========  ==============================================
Figure               tt          Where
===================  ==========  ==============================================
updn_window_pct      15.8        code 12 at 0.500 V
dump_error_mv        458         window high, DN alone (Vpre 356, low 451)
standby_ua           0.00031     every cell's DN sink, about 0.3 nA
standby_pct          0.0010      of cell 0's 30.3 uA at trim 8
wake_kick_pct        92.4        UP alone (1.41 fC against 18.72 fC)
lock_offset_ps       5.170       as before
leak_na              1.056       as before
icp_ua               29.75       as before
===================  ==========  ==============================================

The matched ripple with vmon and the running ring is 74.4 uV, against
6.2 uV with the three 8-fin loads.

Outcome
=======

The budget is missed by a factor of about eight. The bench held the seeds'
gear-3 offsets, and the time points of a seed run rose from 1357 to about
4250, so the 20 seed runs alone take about 85 000 points of a netlist of
about 680 devices. At the 12 us per device and step of a quiet machine that
is about 11.5 CPU minutes, twice the whole budget, before the ripple runs
with the ring (about 5000 points of about 800 devices each at a 2 ps
ceiling), the dump and wake runs and the quiet run. A cycle of the seed deck
costs about 575 points, so even one cycle a gear for 20 seeds (60 cycles,
about 34 500 points) would take about 4.7 CPU minutes on a quiet machine.
The budget can be met only if the seeds' static phase comes from fewer
devices a seed (for example the mismatched pump cells against a lumped
matched rest) or from a charge taken once a gear with the pump's slope from
an operating point, and such a measure must first be shown to hold each
seed's gear-3 offset within 0.5 ps of the two-cycle sweep. The budget stays
open (bench_budgets).
