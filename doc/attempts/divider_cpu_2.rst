.. ----------------------------------------------------------------------------
.. divider_cpu_2.rst   second attempt at the divider bench's CPU budget
.. ----------------------------------------------------------------------------

==============================================================
divider_cpu, attempt 2: three whole periods a ratio, as before
==============================================================

This attempt keeps the decks, the short ring run, the shared runs through
resets and the sweep steered by N = 24 of the first attempt, and counts
three whole periods after each ratio's first division again, as the bench
did before the first attempt. One period missed a miscount at N = 18 at ss
(design failure note 12.2).

Run: `signoff sim signoff/maplock.toml divider --corner tt -j 1` at commit
ec5cc5d, schematic, beside other runs with a load average of 5 to 7 on 8
cores. The ss and ff runs at the end were made at the first attempt's
commit before this change, and this attempt was not run at ss or ff.

The figures at tt are given below beside the run before the first attempt.

===================  ========  ========
Figure               Before    Attempt 2
===================  ========  ========
f_top_ghz            10.816    10.834
fmax_ghz             33.94     33.94
headroom_pct         213.8     213.3
ratio_errors         0         0
start_errors         0         0
CPU minutes          25.4      8.86
===================  ========  ========

The sweep passed 6, 12, 24 and 33.9 GHz and failed 48 and 40.4 GHz at
N = 24, as before, and every other ratio passed at 33.9 GHz. The run took
60,800 steps against 156,000 before. Its parts are given below.

=====================================  =======  ==========  =====  =====
Run                                    Devices  Simulated   Steps  Wall
=====================================  =======  ==========  =====  =====
ring at its top                        346      2.5 ns      2546   57 s
every ratio at 6 GHz                   166      70.6 ns     26559  204 s
N = 24 at 12, 24, 48, 33.9 and 40.4    166      2.2-8.6 ns  19226  162 s
N = 16 to 22 at 33.9 GHz               166      9.9 ns      12438  109 s
=====================================  =======  ==========  =====  =====

The budget of 8 CPU minutes is not met on this machine. The 6 GHz run,
whose 400 counted periods need steps of at most 3.3 ps, takes 40% of the
bench. Three whole periods are kept, because one missed a miscount at ss.
