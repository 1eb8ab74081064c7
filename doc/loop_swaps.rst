.. ----------------------------------------------------------------------------
.. loop_swaps.rst   record of the block swaps in the closed loop
.. ----------------------------------------------------------------------------

============================
maplock loop, block by block
============================

1 Method
========

The loop was first closed on behavioural blocks, and the blocks were then
replaced by their transistor subcircuits a few at a time, with the loop
required to lock after each swap. Every run starts at tt with the band and
control voltage of lock for N = 20, the detector cleared, and the reference
50 ps after the first compared divider edge. The loop takes gear 1 for 16
reference cycles, gear 2 for 32 and gear 3 for 40. The stand-ins are in
model/behavioural.sp and model/osc_divider.sp, and the runs use the loop
bench (maplock/benches/loop.py) with its --behavioural option, except the
first, which is the deck model/loop_behavioural.sp.

2 Results
=========

The table below lists each run with the blocks that were on transistors.
Lock time is from the first compared edge to the cycle after which the phase
stays within 20 ps of its final value and the mean divider period over four
cycles within 100 ppm. Step is the larger phase move of the two gear steps.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 12 12 24

   * - Run
     - On transistors
     - Lock (ns)
     - Step (ps)
     - Final error (ps)
     - Source of the figures
   * - 0
     - none (ideal PFD, pump, filter, ring and divider)
     - 48
     - 2.3
     - 1.5
     - model/loop_behavioural.sp, ngspice, behavioural
   * - 1
     - PFD and bias
     - 24
     - 1.1
     - -18.2
     - loop bench, --behavioural cp,filter, schematic
   * - 2
     - PFD, pump, bias and filter, with the fitted ring and dividers
     - 24
     - 0.85
     - 3.4
     - loop bench settling run, CI run of commit eb7d6d1 at tt, schematic
   * - 3
     - every block, ten cycles in gear 3 from lock
     - n/a
     - n/a
     - -28.4 (from -50.0)
     - loop bench check run, CI run of commit eb7d6d1 at tt, schematic

Run 1 used a divided edge of about 80 ps in the stand-in, and part of its
final error of -18 ps is the detector's delay at that slower edge. The
stand-in's edge was then made about 20 ps, as the counter's output is, for
run 2. Run 3 counts N = 20 ring cycles in every divider period and moves
vctrl down after a divider edge 50 ps early, which is the right sign, and
it draws 3.11 mW from the supply.
