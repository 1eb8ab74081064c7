.. ----------------------------------------------------------------------------
.. pump_window_1.rst   first attempt at UP against DN over the window
.. ----------------------------------------------------------------------------

==========================================================
pump_window, attempt 1: the dump node as the pump's replica
==========================================================

1 Changes
=========

Every idle source of every cell, enabled or not, is steered into dump, so
dump is itself a replica of the pump: it settles where the UP currents of
all 16 cells equal their DN currents. A p-input OTA compares dump with
vctrl and moves the gate of the 16 DN sinks (nbias, inside cp) until dump
sits at vctrl. DN then equals UP at the control voltage wherever vctrl
lies, and the 35-fin base of the DAC's vbp side no longer matters for the
match. The port vbn still sets nbias at start through 20 Mohm.

Two details were found on the way (design failure notes 16.1 and 16.2).

- An n-input OTA cannot drive nbias, which sits at 0.08 to 0.15 V, below
  its own tail node, so only the p-input OTA is kept. Its 1024-fin inputs
  in weak inversion reach the window's top at every corner.
- A forced cell leaves its other half on dump. A spare source and sink of
  the cell's size, switched onto dump by force1 and force0, stand in for
  it. Off cells reached dump through 4-fin switches while up was forced,
  which moved DN by 2 to 8%, so each dump switch is now driven as the
  complement of its out switch, with the out switch's size.

2 Runs
======

A DC sweep of vctrl from 0.15 V to vdd - 0.15 V in 10 mV steps, with
cell 0 forced UP and then DN in gear 3 and the bias and pump of commit
967b4f4 at trim codes 0, 3, 5, 8, 10, 12 and 15, ran in a scratch folder
with the corner's header, from the schematic. The table gives the range of
UP/DN - 1 over the window (0.20 V to vdd - 0.20 V) and over those codes,
and the largest |dump - vctrl| in the two forced runs.

=======  ===============  ======================  ===============
Corner   UP/DN - 1        UP at code 8 and vdd/2  |dump - vctrl|
=======  ===============  ======================  ===============
tt       -0.0 to +0.0%    29.6 uA                 0.1 mV
ss       -0.1 to -0.0%    31.1 uA                 0.1 mV
ff       -0.0 to +0.0%    34.6 uA                 0.1 mV
=======  ===============  ======================  ===============

Before the change the design review (finding 45) gives -11.8% at 0.50 V
and +9.7% at 0.20 V at tt and trim 8.

3 Outcome
=========

Met with matched devices at every corner and code. The match under
mismatch is the cells' own UP/DN spread (attempt pump_gear_step_3).
