.. ----------------------------------------------------------------------------
.. divider_cpu_4.rst   fourth attempt at the divider bench's CPU budget
.. ----------------------------------------------------------------------------

=====================================
divider_cpu, attempt 4: KLU, not kept
=====================================

1 Changes
=========

Single decks of the ring fit and of the loop's ten-cycle run took the same
time points and Newton iterations with KLU as with the sparse solver, in
about a ninth less CPU time, and the ring fit's crossings agreed within
1e-8 of a period.
benches/divider_clock.sp and benches/divider_ring.sp were given option klu
on a working branch that was not merged.

2 Runs
======

The bench ran once at tt through `signoff sim signoff/maplock.toml divider
--corner tt`, beside other runs. The ring's top run gave f_top_ghz = 8.0993
against 8.0987 with the sparse solver (CI run of 8fef9a9). The first
ratio deck's operating point then failed ("Transient op failed, timestep
too small", trouble with node en), and so did its rerun at 2 ps, so the
bench stopped with no fmax_ghz. The ss and ff runs were not made.

3 Outcome
=========

Not kept. The divider bench stays on the sparse solver, and its budget stays
open (4.8 to 5.6 CPU minutes a corner in runs one at a time, attempt
divider_cpu_3, and 8.4 to 8.8 in the CI run of 8fef9a9).
