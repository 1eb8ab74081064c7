.. ----------------------------------------------------------------------------
.. pump_gear_step_1.rst   first attempt at the pump's gear step under mismatch
.. ----------------------------------------------------------------------------

=============================================================
pump_gear_step, attempt 1: sources of 8192 fins in each cell
=============================================================

1 Changes
=========

Each cell's UP source and DN sink went from 8 fins at 40 nm to 8192 fins at
100 nm, with the bias block's vbp and vbn diodes of the same size, and the
sources stayed biased in standby. The model's mismatch is a threshold
offset that scales only with the fin count, so the current sigma of a
source is its gm/I times 20 mV times the square root of 2/nfin. At 30 uA
the 8192-fin devices run in weak inversion (gm/I of 33 to 43 per volt over
the corners) with a current sigma of 1.0 to 1.3%.

Longer devices in strong inversion were tried first on paper and in a
device sweep. At 4 um and 4096 fins the sink's gate is 11 pF, so vbn with
16 cells would carry about 190 pF and settle in about 350 ns from the bias
diode, which neither the bias bench's 10 ns code slots nor the trim's
settle of 8 reference cycles allows. The channel-length modulation of the
kit's devices is about the same from 40 nm to 4 um (3 to 4% between 0.13
and 0.45 V), so length does not flatten the current over the window either.

2 Runs
======

Two measures were used, both from the schematic, outside the project in a
scratch folder with the corner headers of the locked corners.

- A DC estimate: bias and 16 mismatched cells with their outputs and dump
  held at vctrl, each cell's UP and DN currents from two operating points,
  and the static phase of each gear taken as 95 ps times the relative
  difference of the summed DN and UP currents of that gear's cells.
- The pump bench's own measure: the two-cycle seed deck of the pump bench
  (offsets of -10 and +10 ps) in each gear, with every device of bias,
  detector, pump and filter mismatched by the pump bench's mismatch
  function, and the worst change of the zero-charge offset between
  adjacent gears.

The table below gives the worst change between adjacent gears over the
seeds named.

==============================  ======  =====================  ===========
Measure                         Corner  Seeds                  Worst (ps)
==============================  ======  =====================  ===========
DC estimate, 8-fin sources      tt      1 to 3                 19.2
DC estimate, 8192 fins          tt      1 to 20                2.83
DC estimate, 8192 fins          ss      1 to 20                2.05
DC estimate, 8192 fins          ff      1 to 20                3.15
seed deck, 8192 fins            tt      1 to 3                 15.5
==============================  ======  =====================  ===========

3 Outcome
=========

Missed. The transient measure was five times the DC estimate. Runs of seed
1 with only some devices mismatched showed that the source currents moved
it by 1.2 ps and the steering switches by 8.3 ps. The drain of an 8192-fin
source holds about 90 fF, so a source node that sits at a different
voltage on dump and on vctrl carries that difference into vctrl at every
pulse, about 6 ps of static phase for each millivolt at 30 uA. The switch
drops and the dump node's offset from vctrl are the voltages that it
carries (design failure note 16.3). Attempt 2 follows.
