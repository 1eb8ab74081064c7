.. ----------------------------------------------------------------------------
.. detector_flags_1.rst   first timers of the detector's flags
.. ----------------------------------------------------------------------------

==========================================================
detector_flags, attempt 1: timers of 41 kohm and 210 kohm
==========================================================

1 Changes
=========

The detector gained freeze_req and wide. Each flag has a timer node that is
pulled high at once and falls through a resistor into a gate capacitance
while its condition holds (DN set for freeze_req, exactly one flip-flop set
for wide), and a latch that the timer sets and a pulse 60 to 120 ps after
the falling reference edge clears. The flags read the flip-flops' states
through one small inverter each (failure note 14.4).

2 Runs
======

benches/detector_flags.sp ran at tt outside signoff, with lock_cycles = 2,
sweep_cycles = 10, sweep_start = 40 ps and sweep_step = 10 ps, on the
working tree before commit 76f967d. With 250 kohm in the freeze timer
freeze_req came 0.83 ns after the first divider edge without a reference,
1.21 reference periods after the last reference edge, too near 1.25 for
ss. With 180 kohm and 45 kohm a second such run printed 0.55 ns (1.14
periods) and widths of 104 ps (UP) and 116 ps (DN), and the timers were set
to 210 kohm and 41 kohm.

The bench then ran at tt through `signoff sim signoff/maplock.toml
detector_flags --corner tt` at commit 76f967d. These figures are from the
schematic.

The table below gives them.

==========================  ======
Figure                      tt
==========================  ======
flags_in_lock               0
freeze_in_sweeps            0
wide_up_ps                  100.1
wide_dn_ps                  101.9
freeze_delay_ns             0.631
freeze_periods              1.158
detector_flags_cpu_minutes  0.93
==========================  ======
