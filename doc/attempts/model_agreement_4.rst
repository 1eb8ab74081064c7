.. ----------------------------------------------------------------------------
.. model_agreement_4.rst   fourth attempt at the model's agreement
.. ----------------------------------------------------------------------------

==========================================================================
model_agreement, attempt 4: the model bench's own fits at the trimmed code
==========================================================================

Up to the third attempt, each comparison gave the model a ring of its own:
the settling comparison the settling run's fitted oscillator, the ten-cycle
comparison a curve through the lock point's runs and the rails, both at
trim 8. The model bench's own ring fit was never compared. In this attempt
both comparisons run the model with the fits that the model bench takes
(fits.measure, every part at its levels), and every run takes the trim code
of the model's own cold start at N = 20.

The following was changed:

- The loop bench measures all the model bench's fits and runs the model's
  cold start at N = 20 with the model bench's deck. Its trim code is given to
  both transistor runs and both model runs, and printed as trim.
- The ring fit holds eight levels in place of five: 0 V, the window's lower
  end, the knee at 0.25 V, Vpre and 50 mV either side of it, the window's
  upper end and vdd (benches/fit_ring.sp).
- The cubic of each band weights the three levels about Vpre four times.
  Band 9 at tt, held at 25 mV steps from 0.2 to 0.7 V, shows the ring's gain
  rising from 0.4 GHz/V at 0.2 V to 4.4 GHz/V at 0.33 V and falling to
  0.3 GHz/V at vdd. One cubic can't follow both bends, and the weight keeps
  its gain about Vpre within 7% of the ring's.
- The trim target of the logic was raised by 9% (the whole loop's 5 MHz
  crossover), which this attempt takes.

Runs: `signoff sim signoff/maplock.toml loop --corner tt`, `--corner ss` and
`--corner ff`, schematic, one corner at a time beside the other engineers'
runs. The tt and ss runs are of commit f6b2552, and the ff run of b2f8d08, whose
code is that of f3113c5, whose lock point starts in the band of the ring's fit rather than from a
bisection on transistors.

The two comparisons and the trim code at each corner are given below.

======  ====  ================  ===============  ==========  =================
Corner  trim  agree_settle_pct  agree_check_pct  agree_pct   loop_cpu_minutes
======  ====  ================  ===============  ==========  =================
tt      3     7.8               7.5              7.8         49.0
ss      1     13.8              10.6             13.8        54.8
ff      3     15.2              1.1              15.2        48.5
======  ====  ================  ===============  ==========  =================

At tt the cold start chose band 9 and trim 3, where the pump runs at 0.65 of
its current at trim 8. The largest difference of the settling comparison is
the gear-1 overshoot, which the model carries 4.5 ps further (13.5 against
8.9 ps seven cycles in) and then settles to within 0.1 ps of the
transistors' static phase (4.4 against 4.3 ps). The ten-cycle comparison's
largest difference is its last cycle, 3.6 ps of a 47.4 ps change.

At ss the cold start chose band 3 and trim 1 (0.55 of the current at trim
8). The model again carries the gear-1 overshoot further (18.6 against
10.9 ps seven cycles in) and settles 2.2 ps later (7.9 against 5.7 ps). In
the ten-cycle run the model corrects more slowly, 40.7 ps of change against
45.5 ps over the ten cycles, which is the largest difference (4.8 ps).

At ff the cold start chose band 15 and trim 3. The ten-cycle comparison
agrees within 0.6 ps, and the settling comparison again differs most in the
gear-1 overshoot (11.3 against 3.7 ps seven cycles in), which the model
settles to within 0.4 ps of the transistors (0.4 against 0.8 ps).

Every comparison is within the 20% of the row, and every other row of the
loop bench is met at every corner (lock_ns 72, step_phase_ps 1.5, 2.0 and
3.5, no count or correction errors, power 3.07 mW at tt). The gear-1
overshoot, which the model carries 4.5 to 7.6 ps further than the
transistors at every corner, is what is left to mend in the model's gear-1
pump or filter. The loop bench's CPU time is over its budget on this
machine (design failure note 11.1).

The model bench, run at tt with these fits (commit e601320), met every
row it prints: wake_ns 122, cold_lock_us 3.25, lor_flag_periods 2.71,
lor_drift_pct 0.15 and bw_error_pct 16.9 (10.4 in the CI run of a44c5d9,
before the trim target was raised), with trim 3 at N = 16, 20 and 24. Its
ring fit took 303.0 CPU seconds at eight levels against 253.9 at five in a
run before the change, and the bench 11.7 CPU minutes against 12.2, both
beside other engineers' runs.

Each new test was run once on a scratch copy of the repository with the
fault it guards, and failed there: the ring levels and the deck's level
count on a copy with the five levels of before (which also failed the gain
test), the model's gain about Vpre on a copy whose cubic weights every level
alike (0.89 of the ring's gain at Vpre), and the trim code of every loop deck
on a copy whose ten-cycle decks leave the trim unset.
