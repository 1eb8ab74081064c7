.. ----------------------------------------------------------------------------
.. pump_gear_step_2.rst   second attempt at the pump's gear step under mismatch
.. ----------------------------------------------------------------------------

==================================================================
pump_gear_step, attempt 2: larger switches, a quieter dump balance
==================================================================

1 Changes
=========

Three things were changed from attempt 1, one at a time.

- The out and dump switches went from 16 and 12 fins to 48 and 36 fins,
  which cuts their drop from about 30 mV to 10 mV and the spread of the
  drop by about five, with the switch gates doubled to drive them.
- The dump balance's OTA went from a 130 nA tail with 16-fin loads to a
  1 uA tail with 128-fin loads and 1024-fin inputs, its 1 Mohm resistor to
  vbn became 20 Mohm, and nbias got 30 pF.
- The source size was then stepped down, 8192, 4096 and 2048 fins, and a
  40 pF Cdump was tried at 4096 fins.

2 Runs
======

Every figure is from the pump bench's two-cycle seed deck in each gear at
tt, run outside the project with every device of bias, detector, pump and
filter mismatched (attempt 1 gives the measure), from the schematic.

The table below gives the worst change of static phase between adjacent
gears.

=============================================  ========  ==========  ===============
Sources and dump                               Seeds     Worst (ps)  Without seed 9
=============================================  ========  ==========  ===============
8192 fins, 10 pF Cdump, 30 pF nbias            1 to 3    10.7
4096 fins, 10 pF Cdump, 30 pF nbias to vbn     1 to 10   22.6        5.47
4096 fins, 40 pF Cdump, 60 pF nbias to vbn     1 to 10   21.6        11.7
2048 fins, 10 pF Cdump, 30 pF nbias            1 to 10   9.43        4.07
=============================================  ========  ==========  ===============

Seed 9 gave 9.43 ps at 2048 fins and 22.6 ps at 4096 fins. With only the
bias block's devices mismatched it still moved 7.4 ps at 2048 fins, and
without the dump balance its sinks ran 236 mV below vctrl on dump, so the
bias's own vbp and vbn disagree by far more than in the other seeds. Its
move grows with the source's drain charge, like those of attempt 1.

3 Outcome
=========

Missed. With fewer fins the drain charge falls and the current mismatch
rises, and neither size met 5 ps in every seed. The larger Cdump made the
balance ring (a 20 mV step of vctrl overshot by 35% and settled in about
1 us) and made seed 9 worse. Attempt 3 follows.
