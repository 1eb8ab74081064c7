.. ----------------------------------------------------------------------------
.. pump_matched_move_1.rst   first look at the loop's matched gear-step move
.. ----------------------------------------------------------------------------

==============================================================
pump_matched_move, attempt 1: one gear step of the open loop
==============================================================

1 Deck
======

The loop bench's settling run gives step_phase_ps of 6.50, 1.63 and
0.66 ps at tt, ss and ff with matched devices, against 1.09 ps at tt
before the ring was reworked. A scratch deck takes the detector, pump,
bias, filter and the ring's three input devices through eight reference
cycles at a fixed phase offset (the two-cycle zero-charge offset of the
first gear), with the gear bits stepped half a period after the fourth
reference edge as the gear logic does, at trim 8 and vctrl preset to
vdd/2. It runs open loop, so each cycle's charge on Cp and Cz shows both
the change of static phase and any kick that the step gives.

2 Runs
======

The runs are from the schematic at tt, in a scratch folder with the
corner's header. The blocks before the change are those of commit
44b180d, and after it those of commit 967b4f4.

The table gives the charge of each cycle in fC, the step falling between
the fourth and the fifth.

==========  ====  ==============================  ==============================
Blocks      Step  Cycles 1 to 4                   Cycles 5 to 8
==========  ====  ==============================  ==============================
44b180d     1-2   -0.453 -0.482 -0.482 -0.440     -0.170 -0.184 -0.184 -0.184
44b180d     2-3   -0.052 -0.056 -0.056 -0.020     -0.016 -0.017 -0.017 -0.017
967b4f4     1-2   -0.289 -0.317 -0.381 -0.347     -0.109 -0.163 -0.162 -0.161
==========  ====  ==============================  ==============================

In the blocks before the change dump jumped by 7.4 mV at the 1-2 step and
came back within one cycle. In gear 1 the charge of a cycle divided by the
16 cells' current is about 1.0 ps (0.7 ps after the change), and in gear 2
about 1.5 ps (1.3 ps after), so the static phase of the open loop moves by
about 0.5 ps at the step, and the first cycle after it differs from the
settled ones by less than 0.02 fC.

An intermediate version, whose off cells reached dump through an extra
switch that closed at the step, kicked nbias by 3.5 mV and gave 2 fC a
cycle after the 1-2 step (design failure note 16.5).

3 Outcome
=========

Not found in the pump and bias. The blocks before and after the change
move the open loop's static phase by about 0.5 ps and give no kick, so
the 6.50 ps at tt must come from the loop itself (design failure note
16.6). The settling run was not made.
