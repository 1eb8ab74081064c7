.. ----------------------------------------------------------------------------
.. pump_wake_kick_1.rst   first attempt at the first pulse after a wake
.. ----------------------------------------------------------------------------

================================================
pump_wake_kick, attempt 1: Cdump of 40 pF
================================================

1 Changes
=========

The first pulse after a wake carried 13.7% more charge than the third with
the divided edge 50 ps late, and 9.5% more with it 50 ps early, in the pump
bench's wake deck at tt on the blocks of dc96a0c (freeze released with the
clear, schematic). Every one-sided gear-1 pulse moves dump by a few
millivolts, which the dump balance takes back only over about 300 ns, so
each later pulse shares a larger offset between the sources' drains and
vctrl. Cdump was raised from 10 pF to 40 pF in a scratch copy of
blocks/cp.sp, to cut that move by four.

2 Runs
======

The deck ran at tt through the bench's wake_deck and wake_charges in a
scratch folder, with the corner's header and leaf netlist of the pump bench
run of dc96a0c, from the schematic.

=============  ============================  ============================
Blocks         Pulses, UP alone (fC)         Pulses, DN alone (fC)
=============  ============================  ============================
dc96a0c        16.22, 14.57, 14.26 (13.7%)   -16.75, -15.47, -15.30 (9.5%)
Cdump 40 pF    16.40, 15.00, 14.59 (12.4%)   -16.85, -15.78, -15.54 (8.5%)
=============  ============================  ============================

3 Outcome
=========

Missed. The first pulse moved little, so dump's own move is not the whole
cause, and the row stays open in signoff/pending. The change was not kept.
