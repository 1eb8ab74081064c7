.. ----------------------------------------------------------------------------
.. divider_cpu_1.rst   first attempt at the divider bench's CPU budget
.. ----------------------------------------------------------------------------

=====================================================================
divider_cpu, attempt 1: plain decks, ratios through resets, one steer
=====================================================================

The divider bench now runs two plain decks, benches/divider_ring.sp and
benches/divider_ratios.sp, which maplock/benches/divider.py only
parameterises, runs and measures. The circuits are those of the runs they
replace: the ring at band 0 with vctrl at vdd, loaded by div2, the second
div2, the counter and the output gate's clock input, and the clock-fed chain
of two kit inverters, div2, the second div2, the counter and the detector's
input inverter.

The following was changed.

- The ring runs 2.5 ns, and its top is the mean frequency over an even
  number of periods after 1 ns, because div2 loads alternate rising edges
  and the ring is still settling before 1 ns. The ring-fed count at N = 16
  is gone, so ring_count_errors is no longer printed. The headroom row
  compares the ring's top with a frequency that every ratio passes from the
  driven clock, and that clock runs above the ring's top from the sweep's
  second step on.
- The ratios of one frequency share one run. Each ratio starts from its own
  reset, released at the same clock phase as the first, and its ratio bits
  change in the middle of that reset, so every segment starts as a run of
  its own would. A segment holds the first division from reset (start
  check) and one whole period more (count check), where the runs before held
  three, on the reasoning that the chain is periodic after its first division
  (shown wrong at ss, design failure note 12.2).
- The sweep is steered by N = 24 alone, the ratio that failed first at 48
  and 40.4 GHz in the run before. The other four ratios are then run at the
  frequency found. Should one of them fail there, the sweep is repeated with
  every ratio at every frequency it passes. A figure therefore rests on every
  ratio at 6 GHz and at fmax_ghz, and on N = 24 between them.
- Steps are 25 a cycle and at most 3.3 ps, where they were 50 a cycle and at
  most 2 ps. A run that fails or stops early is repeated once at 50 a cycle
  and at most 2 ps, because a 6 GHz run at 5 ps steps diverged as en rose.
  The step and the clock's edge are rounded to four digits, because a step
  that divides the clock's period exactly stopped the solver at the clock's
  breakpoints at 24 and 48 GHz.
- The bench prints divider_cpu_minutes, the CPU time of its ngspice runs.

Runs: `signoff sim signoff/maplock.toml divider --corner tt -j 1` at
commit 1276e0f (before, divider code of 8893f3e) and at commit 5fbc3b1
(after), schematic, one after the other beside other runs with a load
average of 5 to 7 on 8 cores. The CPU minutes before are those of `time`
around signoff, and after they are the bench's own divider_cpu_minutes
(`time` around signoff gave 6.48).

The figures of both runs at tt are given below.

===================  ========  ========
Figure               Before    After
===================  ========  ========
f_top_ghz            10.816    10.834
fmax_ghz             33.94     33.94
headroom_pct         213.8     213.3
ratio_errors         0         0
start_errors         0         0
ring_count_errors    0         not run
CPU minutes          25.4      6.41
===================  ========  ========

Both sweeps passed 6, 12, 24 and 33.9 GHz and failed 48 and 40.4 GHz at
N = 24, and at 48 GHz div2 toggled twice and then stopped in both. The
ring's top moved up by 0.17%, because the run before averaged from 0.3 ns
and took in the ring's start, and that moved the headroom by 0.5 points.

The runs after are given below with their cost.

=====================================  =======  ==========  =====  =====
Run                                    Devices  Simulated   Steps  Wall
=====================================  =======  ==========  =====  =====
ring at its top                        346      2.5 ns      2546   71 s
every ratio at 6 GHz                   166      37.3 ns     14069  142 s
N = 24 at 12, 24, 48, 33.9 and 40.4    166      1.2-4.6 ns  10520  110 s
N = 16 to 22 at 33.9 GHz               166      5.5 ns      6895   68 s
=====================================  =======  ==========  =====  =====

The 6 GHz run is now the largest part. Its 37 ns hold 200 counted periods
and steps of at most 3.3 ps, because a 6 GHz run at 5 ps diverged.

The runs at ss and ff, one after the other at the same commit, are given
below beside the CI run of 8893f3e.

======  ===========  ========  ================  ============  ===========
Corner  f_top_ghz    fmax_ghz  headroom_pct      ratio_errors  CPU minutes
======  ===========  ========  ================  ============  ===========
ss      7.173        28.54     297.9 (CI 235)    0             6.04
ff      15.087       40.36     167.5 (CI 168)    0             7.49
======  ===========  ========  ================  ============  ===========

At ff signoff reported the rows as not measured, although the bench printed
them (design failure note 12.3). At ss the sweep passed 28.54 GHz, where the CI run failed and stopped at
24.0. The one-period count missed a miscount in the second whole period at
N = 18 there (design failure note 12.2), so this attempt does not keep the
figure's meaning and is replaced by the second.
