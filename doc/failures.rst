.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
maplock design failures
=======================

Each entry names the bench and corner where the failure was seen, its cause
and the fix. Figures are from the schematic unless stated.

1 Ring
======

1.1 Lowest band too fast at ff (open)
-------------------------------------

Bench ring at ff printed f_low_ghz = 4.67 against a limit of 4.0. The band
capacitors are ideal and follow cscale (0.8 at ff) on top of the faster
devices, so band 15 runs 1.64 times its tt frequency at ff and 0.59 times at
ss. The coverage that a 9% band step allows, about 3.7:1 at tt, does not span
that spread. The planned fix is to build the band cells, and perhaps the
fixed node load, as switched MOS capacitors, whose value follows the devices
rather than cscale. The row stays in signoff/pending until then.

1.2 Ring bench too slow
-----------------------

The first survey of 16 bands at four control voltages with the whole div2 and
outgate attached took several CPU minutes per band. The survey now loads the
ring with the clock input stages of div2 and outgate only, at a 2 ps step, and
a second short deck at 1 ps carries the whole loads for the top frequency,
the lock point and power. A tt run still takes about 7 CPU minutes.

2 Bias
======

2.1 DAC ratio below 3 at ss
---------------------------

Bench bias at ss printed dac_ratio = 2.77 in the first cut. vbn was copied
from the vbp diode, and at the top codes vbp falls to 0.13 V, so the copy ran
with 0.24 V across it against 0.53 V on the diode and lost 15%. vbn now has
its own half-scale DAC copy, fed through a pmos pair, and the ratio at ss is
3.23.

2.2 DAC step above 10% at ff
----------------------------

Bench bias at ff printed dac_step_pct = 10.2 after a first fin plan of
35/30/2/3 fins, whose steps grew toward the top code once the compression
above was removed. Equal fin plans of a 32-fin base with 2, 4, 8 and 16 fin
segments on both sides give at most 9.3% at every corner.

3 Filter
========

3.1 Hold error near its limit at ss
-----------------------------------

Bench filter at ss showed 4.06 mV of hold error while sinking 40 uA. The
output pmos of the buffer dropped to 16 uA at ss, and the first stage's finite
gain had to absorb the large change of its gate voltage. The output stage now
runs at 120 uA, which gives 2.18 mV at ss for about 28 uW more at tt.

3.2 Simulator abort on a vsel edge
----------------------------------

A vsel edge inside a long transient with a 1 ns step limit stopped ngspice
with a time step too small, under both trap and gear, because the mux and
decoder glitch sharply. The bench now makes one preset run for each vsel
level. Any bench that moves vsel inside a long run needs a small step limit
around that edge.

4 Loop
======

4.1 First behavioural loop started 1.9 ns off
---------------------------------------------

The behavioural loop first placed the reference edge one period after a
divider edge at time zero, so the detector held DN for a whole period and the
loop started about 1.9 ns from lock. The first reference edge now follows the
first divider edge by the intended 50 ps.

4.2 Settling run with no operating point
----------------------------------------

The fitted oscillator of the settling run integrates its frequency on a 1 F
capacitor, which the operating point charged without bound, so ngspice found
no operating point. The phase now runs only for time above zero.

4.3 Time step too small in the detector
---------------------------------------

With a step limit of 20 ps the settling run stopped at the release of clear,
and with 5 ps at a reference edge 44 ns in, each time with a time step too
small. The PFD alone reproduces it at the release of clear, and at a 1 ps
limit the same edge is clean, so the solver had stepped into the flip-flop's
fast transition from too far. Tolerances, gmin, a shunt resistance and the
gear method did not help. The settling run now places 1 ps breakpoints
through every reference rising edge and the release of clear, and runs at a
longer step between them.

4.4 Whole transistor loop too slow for one run
----------------------------------------------

The gear sequence of 88 reference cycles with every block on transistors
would take about two CPU hours at tt, from about 20 ms of device evaluation a
time point over some 750 BSIM-CMG devices. The loop bench therefore uses the
two runs that the specification allows for a run over 30 minutes: a settling
run with the ring and dividers replaced by an oscillator fitted to the ring at
that corner, and ten reference cycles with every block on transistors, started
in lock.
