.. ----------------------------------------------------------------------------
.. divider_cpu_3.rst   third attempt at the divider bench's CPU budget
.. ----------------------------------------------------------------------------

===================================================================
divider_cpu, attempt 3: sine clock, resumed runs, wider steering
===================================================================

The bench keeps the short ring run, the ratios of one frequency in one run
through resets, three whole periods a ratio and the sweep that doubles from
6 GHz and bisects twice. Three things were changed (design failure note
12.4).

- The clock-fed runs use a new deck, benches/divider_clock.sp, whose clock
  is a sine from its lowest point, squared by the same two kit inverters.
  A pulse source sets four breakpoints a cycle, and the solver shortens its
  step after each, so a run took about 36 steps a cycle against a ceiling
  of 25. With the sine it takes 25. The sine's rising crossings sit where
  the pulse's edges had their middles, so every reset is released at the
  same phase of the clock as before. benches/divider_ratios.sp is no longer
  run.
- A run that stops with a time step too small keeps the segments it
  finished before the stop, and only the other ratios are run again, from
  their own resets. The fine step (2 ps) is taken only after a run that
  finishes no segment. Before, the whole 6 GHz run was repeated at 2 ps.
- The sweep is steered by N = 24, and every other ratio is run at the
  frequency found. A ratio that fails there joins the steering ratios, and
  the sweep is repeated with the runs already made. A pass is read as a
  pass at every lower frequency and a failure as a failure at every higher
  one, as the bench already did for the ratios that it ran only at the
  frequency found. A ratio that passes above a frequency where it failed
  stops the bench with no figure. Before, a failure at the frequency found
  repeated the sweep with every ratio at every frequency.

Runs: `signoff sim signoff/maplock.toml divider --corner CORNER -j 1` at
tt, ss and ff, in that order, at commit 6f6020d, schematic, one at a time
with a load average of 2 to 4 on 8 cores. The run before at tt is that of
failure note 12.4 at b06165f, made while other runs of this work were on
the machine, and the runs before at ss and ff are those of the CI run of
3b84db4, whose divider code is the same.

The figures are given below, before and after. f_top_ghz is given once,
because the ring's run is unchanged and the run before at tt and the ss and
ff runs that failure note 12.4 read printed the same.

===================  ============  ============  ============
Figure               tt            ss            ff
===================  ============  ============  ============
f_top_ghz            10.834        7.173         15.087
fmax_ghz             33.94, 33.94  24.0, 24.0    40.4, 40.36
headroom_pct         213.3, 213.3  235, 234.6    168, 167.5
ratio_errors         0, 0          0, 0          0, 0
start_errors         0, 0          not given, 0  not given, 0
CPU minutes          7.09, 4.19    10.9, 4.78    11.2, 4.90
===================  ============  ============  ============

Each sweep passed and failed at the same frequencies as the run before at
tt and the ss and ff runs of failure note 12.4:
N = 24 passed 33.9 GHz and failed 40.4 GHz at tt, passed 28.5 GHz at ss,
where N = 18 failed, and passed 40.4 GHz at ff, where every ratio passed.
At ss the repeated sweep ran N = 18 alone at 12 and 24 GHz, which it passed,
and the ratios 16, 20 and 22 stand at 24 GHz on their passes at 28.5 GHz.
With the sine clock every edge of the divider's input came 1.1 to 1.9 ps
later at 6 GHz at tt than with the pulse, and every divided edge 1.2 to
1.7 ps later.

The steps of each run at tt are given below, before and after.

=====================================  =======  ============  ===========
Run                                    Devices  Steps before  Steps after
=====================================  =======  ============  ===========
ring at its top, 2.5 ns                346      2546          2546
every ratio at 6 GHz, 70.6 ns          166      26559         21587
N = 24 at 12, 24, 48, 33.9, 40.4 GHz   166      19226         13348
N = 16 to 22 at 33.9 GHz               166      12438         8549
=====================================  =======  ============  ===========

Runs of the 6 GHz deck outside the bench at 4 ps steps stopped at 64.8 ns
at tt and at 1.6 ns at ff, and ran through at ss, so the ceiling stays
3.3 ps.

At ss the repeated sweep took 4080 steps, where that of the ss run in
failure note 12.4 took 23,900. At ff the 6 GHz run stopped at 21.1 ns after N = 24, and its second run
stopped at 33.1 ns after N = 22 and 20. The third ran N = 18 and 16 to the
end, and the three took 24,129 steps, against 21,587 for one run at tt and
41,232 for the repetition at 2 ps in the run that failure note 12.4 read.

The CPU minutes after are 4.19, 4.78 and 4.90 at a load average of 2 to
4. The run before at tt printed 7.09 beside other runs of this work, and
its ring run alone took 59 s of wall time where the same run took 31 s in
the run after, so part of the difference at tt is load. The steps of the
clock-fed runs, which do not depend on load, fell from 58,223 to 43,484 at
tt, and by about 40% at ss and ff against the ss and ff runs that failure
note 12.4 read (81,701 to 47,314 at ss, and over 73,110 to 46,247 at ff).

The bench was run once more at tt, ss and ff, one after the other, at
commit 478d100, whose code differs from 6f6020d only in comments, with
other runs on the machine (load average 3.5 to 4). Every run took the same
steps as before and printed the same figures. The CPU minutes of these runs
are given below.

======  =============  ===========
Corner  CPU minutes    fmax_ghz
======  =============  ===========
tt      4.82           33.94
ss      5.60           24.0
ff      5.57           40.36
======  =============  ===========

Every corner is within the budget of 8 and within 6. The CI runs have run
at a load median of 8.6 to 9.6 on 8 cores, above that of these runs, and
the CPU minutes of every bench have moved by about a quarter between them.
A quarter over the ss run's 5.60 is 7.0, so the margin in CI is not yet
shown, and the next CI run should be read for it.
