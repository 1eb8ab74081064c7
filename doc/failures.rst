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
rather than cscale. The row stays in signoff/pending until then. It takes
cold_start at ff with it: with no band at or below 4.0 GHz, the model
bench's cold start at N = 16 raises cal_fail and prints no cold_lock_us at
ff (CI run of 60c0eb8), and that row stands in signoff/pending beside this
one.

1.2 Ring bench too slow
-----------------------

The first survey of 16 bands at four control voltages with the whole div2 and
outgate attached took several CPU minutes per band. The survey now loads the
ring with the clock input stages of div2 and outgate only, at a 2 ps step, and
a second short deck at 1 ps carries the whole loads for the top frequency,
the lock point and power. A tt run still takes about 7 CPU minutes.

2 Dividers
==========

2.1 Counter output rose on the first clock edge
-----------------------------------------------

The first counter retimed the Johnson feedback itself, which is high for half
of the cycle, so div rose on the first clk edge instead of the M-th. The
counter now retimes a decode of the all-zero state and resets the ring to the
state one step past it.

2.2 Johnson ring never shifted
------------------------------

The series pmos that opens the latch in reset was gated by rstb, so it was off
whenever the counter was out of reset. It is now gated by rst.

2.3 Divider bench aborted on an unloaded net
--------------------------------------------

The divider bench stopped with a time step too small at the net en, one of
several bench nets with no wire load. Every bench net now carries the wire
load.

2.4 Speed sweep stopped on an error at ss
-----------------------------------------

The divider bench at ss passed 6, 12 and 24 GHz and then exited with an error
at 48 GHz, where div2 no longer toggled and the counter's clock had no edges
to count. A frequency that the dividers can't follow is a measured failure
of that frequency, so the sweep now judges it by the divided count alone,
which comes out wrong, and bisects on.

3 Bias
======

3.1 DAC ratio below 3 at ss
---------------------------

Bench bias at ss printed dac_ratio = 2.77 in the first cut. vbn was copied
from the vbp diode, and at the top codes vbp falls to 0.13 V, so the copy ran
with 0.24 V across it against 0.53 V on the diode and lost 15%. vbn now has
its own half-scale DAC copy, fed through a pmos pair, and the ratio
at ss is 3.23.

3.2 DAC step above 10% at ff
----------------------------

Bench bias at ff printed dac_step_pct = 10.2 after a first fin plan of
35/30/2/3 fins, whose steps grew toward the top code once the compression
above was removed. Equal fin plans of a 32-fin base with 2, 4, 8 and 16 fin
segments on both sides give at most 9.3% at every corner.

4 Filter
========

4.1 Hold error near its limit at ss
-----------------------------------

Bench filter at ss showed 4.06 mV of hold error while sinking 40 uA. The
output pmos of the buffer dropped to 16 uA at ss, and the first stage's finite
gain had to absorb the large change of its gate voltage. The output stage now
runs at 120 uA, which gives 2.18 mV at ss for about 28 uW more at tt.

4.2 Simulator abort on a vsel edge
----------------------------------

A vsel edge inside a long transient with a 1 ns step limit stopped ngspice
with a time step too small, under both trap and gear, because the mux and
decoder glitch sharply. The bench now makes one preset run for each vsel
level. Any bench that moves vsel inside a long run needs a small step limit
around that edge.

5 Detector and pump
===================

5.1 Steering switches too small
-------------------------------

Switches of 4 fins dropped 95 to 140 mV at 40 uA and starved the sources. The
out switches are now 16 fins (UP) and 12 fins (DN).

5.2 Detector pulses too narrow
------------------------------

With a reset chain of three inverters the UP and DN overlap was about 45 ps,
and the switch gates barely reached full swing, so the charge per cycle no
longer followed the offset linearly. Four long-channel delay stages now give
about 95 ps of overlap.

5.3 Pump bench could not reach the window top at ss
---------------------------------------------------

The filter's preset buffer slews at about 1.4 mV/ns into Cz at cscale 1.2, so
a 150 ns preset left vctrl at 0.41 V. The leakage run now presets for 300 ns.

5.4 Static phase under mismatch above 30 ps (open, stretch row)
----------------------------------------------------------------

Bench pump printed static_phase_ps of 58.7 (tt), 64.0 (ss) and 49.5 (ff) as
the worst of 20 seeds, against the stretch row's 30 ps. In the worst seeds
the bias block's own mismatch drops the unit current to about 10 uA, the
sources run in weak inversion where UP and DN match worst, and the dump
buffer, whose tails are fed from vbp and vbn, lets dump sit 55 mV below
vctrl. A typical seed gives about 12 ps. A bias current that holds under
mismatch and larger source devices are the fixes under study.

5.5 UP and DN currents apart by more than 5%
--------------------------------------------

UP runs 4% below DN at tt and 9% at ss at Vpre, and about 15% low at the top
of the window from a device sweep. The 8-fin source at 40 nm has too little
headroom at 0.7 V. A wider source, with a matching change of the bias diode,
is the planned fix.

6 Output gate
=============

6.1 Plain latch and AND cut a pulse
-----------------------------------

An enable latch with an AND on clk cuts a pulse when en changes just before a
rising edge, and delaying only the AND's clock moves the cut to the falling
edge. The gate now takes clk six inverters late and the latch is
transparent only while both clk and that copy are low.

6.2 False runt at ff
--------------------

The first runt check compared the crossing counts at a quarter, a half and
three quarters of vdd. A window that began inside an edge gave unequal counts,
and the bench printed 40.9% in place of 47.6%. Each excursion past a quarter
or three quarters is now checked for whether it reaches vdd/2.

7 Loop
======

7.1 First behavioural loop started 1.9 ns off
---------------------------------------------

The behavioural loop first placed the reference edge one period after a
divider edge at time zero, so the detector held DN for a whole period and the
loop started about 1.9 ns from lock. The first reference edge now follows the
first divider edge by the intended 50 ps.

7.2 Settling run with no operating point
----------------------------------------

The fitted oscillator of the settling run integrates its frequency on a 1 F
capacitor, which the operating point charged without bound, so ngspice found
no operating point. The phase now runs only for time above zero.

7.3 Time step too small in the detector
---------------------------------------

With a step limit of 20 ps the settling run stopped at the release of clear,
and with 4 or 5 ps at a reference edge tens of nanoseconds in, each time with
a time step too small. The PFD alone reproduces it at the release of clear,
and at a 1 ps limit the same edge is clean, so the solver had stepped into
the flip-flops' fast transition from too far. Tolerances, gmin, a shunt
resistance and the gear method did not help, and breakpoints 1 ps apart
through every edge made the run slower than a small step everywhere. The
settling run now steps at 3 ps or less throughout.

7.4 Whole transistor loop too slow for one run
----------------------------------------------

The gear sequence of 88 reference cycles with every block on transistors
would take about two CPU hours at tt, from about 20 ms of device evaluation a
time point over some 750 BSIM-CMG devices. The loop bench therefore uses the
two runs that the specification allows for a run over 30 minutes: a settling
run with the ring and dividers replaced by an oscillator fitted to the ring at
that corner, and ten reference cycles with every block on transistors, started
in lock. In the settling run the pump cells that share every input are
simulated as one cell with a multiplier on each device, which is exact for
matched devices and halves the devices evaluated at each time point.

7.5 Gear logic never left reset
-------------------------------

In the first settling run with the co-simulated gear timing the gear code
never moved. The reset input was low from time zero, which gives Icarus no
falling edge, so the registers stayed unknown. The bench now asserts reset
with a falling edge shortly after time zero, as a power-on reset does.

7.6 Lock phase moved by the stand-in's slow edge
------------------------------------------------

The fitted divider stand-in first gave an edge of about 80 ps, and the
detector's delay at that edge rate put the lock phase about 18 ps early with
an ideal pump. The stand-in's edge is now about 20 ps, as the counter's
output is.

7.7 Check run at ff started off lock
------------------------------------

The first whole sign-off run started the ten-cycle transistor run at ff
about 1% slow, because the control voltage of lock came from a straight line
through Vpre and Vpre + 50 mV, which missed the curve of band 15 far from
Vpre. The phase ran from -50 ps to +37 ps, and the correction check, which
then compared the movement of vctrl with the first error only, printed a
wrong sign. The lock voltage is now refined by two secant steps, and each
correction is judged against its own cycle's phase error.

7.8 Check run started 0.25% fast
---------------------------------

With the model's run of the same start beside it, the ten-cycle run at tt
drifted from -50 ps to -58 ps before it turned, and ended at -28 ps, while
the model ended at +2 ps (agree_check_pct 185%). The ring ran at 5.013 GHz
in the loop and 5.001 GHz in the lock-point deck at the same vctrl. The
lock-point deck drove the ring's en from an ideal source, and the first stage
couples back into en, which the loop drives through the logic's 1 kohm. The
lock-point deck and the ring fit of the model now drive en through 1 kohm, and
the check run starts within a picosecond a cycle of lock.

7.9 Correction judged from zero inside the static phase offset
--------------------------------------------------------------

Started in lock, the ten-cycle run at tt went from -50 ps to +20 ps and
printed correction_errors = 1: the cycle at +5.7 ps lowered vctrl by 48 uV.
The detector and pump leave about 0.33 fC of net DN charge a cycle at zero
error (UP/DN 3.8% apart through the 96 ps reset overlap, and the switches'
charge), so the loop's own lock phase lies near +7 ps, and a cycle between
zero and that phase is pulled toward it, not away from lock. Each cycle's
kick on vctrl is now fitted against its phase error, and a cycle counts as
wrong when its kick has the opposite sign to its error taken from the
fitted balance phase (at least 5 ps from it). A pump that corrects the wrong
way gives a falling fit, and then every judged cycle counts. The count taken
from zero is still printed, as correction_errors_zero, and the balance phase
as balance_ps. The pump rework of the next round, which brings UP and DN
together, shrinks that offset.

7.10 Model's kick 18% below the transistors' at tt
--------------------------------------------------

In the same run the model's first kick on vctrl at -50 ps was 1.36 mV
against 1.65 mV on transistors, and the model carried no net charge at zero
error, so agree_check_pct was 26.6% against 20% (agree_settle_pct 9.9%). Two
causes were found. The model's ring was one cubic over 0 V to vdd, which
bent through the starved ring's knee near 0.25 V and gave 3.5 GHz/V at the
lock point of band 9 against 4.45 GHz/V measured. The pump's forced currents
carry none of the net DN charge that the detector and the switches leave at
zero error (0.26 fC a cycle in gear 3 at tt). The ring's polynomial is now
fitted above its floor and held at the floor below, and the pump carries the
net charge measured through the detector with the divided clock 30 ps early
and late (benches/fit_kick.sp). agree_check_pct is now 3.9, 4.6 and 8.5% at
tt, ss and ff.

7.11 Model's settling run apart from the transistors' in gear 1
---------------------------------------------------------------

With those fits, agree_settle_pct is 26.2, 31.6 and 50.9% at tt, ss and ff.
In gear 1 the model's first DN pulse at -50 ps lowers vctrl by 24 mV on Cp
against 19.8 mV on transistors, so the model overshoots to +22.6 ps where the
transistors reach +14.4 ps. The charge a cycle measured through the detector
in gear 1 (602 uA and 3.9 fC at tt) is within 4% of the model's, so the
difference lies in the first comparison after the detector's clear, which the
fit does not take, or in the edges of the fitted oscillator's divided clock.
The model also settles 4.3 ps later than the settling run (7.2 against
2.9 ps at tt), because the fit's clocks come through kit inverters and the
settling run's divided edge from the fitted oscillator. The row stays in
signoff/pending with these figures.

7.12 Causes of the settling comparison's miss
---------------------------------------------

Short runs of the settling run's first cycle (1.3 reference periods, with a
0 V source between the pump and vctrl, and again with vctrl held) at tt and
ff, and the charge-a-cycle deck at several held vctrl levels at tt, ss and
ff, found four causes, each of which the model or the bench carried.

- The model counted the UP and DN currents' difference over the reset
  overlap twice: the net charge at zero error measured through the detector
  holds it already, and the forced currents added it again. At ss, where DN
  runs 2.1 uA above UP in gear 3, that added 0.28 fC to the 0.62 fC
  measured, and the model settled at 25 ps against 10 ps on transistors.
- Gear 1 is not gear 3 scaled. At ff the pump's gain through the detector
  in gear 1 is 677 uA against 750 uA of forced current, and its net charge
  at zero error -1.0 fC at 0.33 V against the -3.1 fC that scaling gear 3
  gave, so the model's first DN pulse at -50 ps carried -40 fC against
  -29 fC on transistors.
- The net charge moves with vctrl (-4.5 fC/V in gear 3 at tt, -7.3 fC/V at
  ss), through each side's output conductance, and the fit was taken at
  vdd/2 while ss locks at 0.317 V.
- The runs' edges and rings were not of one kind. The settling run's
  reference came through 100 ohm and its divided clock straight from the
  oscillator's tanh, which left its detector 2.7 ps apart from the fits'
  kit-inverter edges, and the model's band was a cubic through the rails,
  5 to 10% steeper below lock than the settling run's line.

Fix: the charge a cycle is measured in each gear (at a 1 ns period, where it
agrees with 4 ns within 1%), and the model carries each gear's gain through
the detector and its net charge less what its currents give; each side's
current follows vctrl as measured at five levels; every loop run takes its
reference, and the settling run its divided clock, through kit inverters,
and starts 50 ps late at its own detector from a pre-run; and in the loop
bench the model's band in use is the settling run's own oscillator. The
figures after the fix are in the third attempt at the model's agreement.

7.13 Relock from a short standby over 300 ns at ss
---------------------------------------------------

Bench model at ss, with the pump fitted in each gear (7.12), printed a wake
of 358 ns after the standby shorter than the renewal, against the stretch
goal of 300 ns (298 ns at tt, 278 ns at ff; 280 ns at ss before the fix).
The renewal's preset and clear end 206 ns after the release, as before; the
rest is the settling in gear 1, where the phase error comes within 20 ps in
40 ns but then walks by 6 ps over the next 80 ns as Cz settles, above the
100 ppm of the lock criterion, until gear 2. The model before the fix
scaled gear 1 from gear 3; the walk came with gear 1's own gain through the
detector (7% below its forced current at ss) and its own net charge, and
which of the two drives it was not separated. The stretch row stays printed as missed in
signoff/pending; the wake row (500 ns) is met at every corner. A shorter
preset after a release during the renewal, or a gear-1 zero that settles
sooner, are the remedies, left to the pump and logic rework.

Fix: the 206 ns were seq's whole preset wait (the settle register, 48
reference cycles), which it took after every release during the renewal,
though the band count holds vctrl at Vpre through the preset from the
standby entry on. seq now counts that wait from the standby entry and, on a
release during the band count, waits only for what is left of it; a release
during the trim, which forces vctrl off Vpre, still waits the whole of it.
The logic bench's release-during-renewal case now also holds the lock flag
to within 0.5 us of the release. Runs of the model bench with this change
(signoff sim, one corner each) then printed 106 to 110 ns for that wake at
tt, 170 and 174 ns at ss and 86 and 98 ns at ff, each within 8 ns of the
wakes after a whole standby (294, 358 and 278 ns before).

7.14 Wake held frozen in two trials of the model at ss
------------------------------------------------------

A trial of the model bench at ss with the ring fitted at four control
levels (0 V, vdd/2, vdd - 0.2 V and vdd, to save CPU time) failed: after the
2 us standby at N = 20 the loop never relocked. vctrl stayed at Vpre
(0.332 V, where that fit put band 3 0.9% above 5 GHz), the freeze stayed on
from the standby entry, and seq went from RELEASE to LOST and back every 66
reference cycles, clearing the detector each time. N = 16 and 24 relocked.
With the five-level fit (the bench as committed) the same wake relocks in
162 ns, but a second trial, the five-level fit with the model's step bound
at the detector's edges raised from 1 to 2 ps, hung the same way. seq
leaves RELEASE only once the detector's freeze request has dropped, so the
release is marginal; what decides it was not found. Both trials were
dropped; the case stood open in signoff/pending until a logic-bench case
with the ring off by about 1% at Vpre after a wake shows the release to be
sound, or the sequence is changed.

Cause, found in the first trial's own deck rerun with UP, DN and the freeze
request saved: not the sequence but the model's detector. At the standby
entry the clear rose 12 ps after a reference edge, while the divided clock
rose and, as count_rst emptied the counter, crossed its threshold a few
more times. From then on the XSPICE flip-flops' outputs, UP and DN, stayed
high with the clear held; the AND of the two held the reset through the
wake, so no clock edge reached them, DN at vdd held the freeze request, and
seq could never leave RELEASE. The flip-flops' reset then came 1 ps after
the reset input, sooner than their 25 to 33 ps clock delay. Saving the
flip-flops' own inputs as well moved the solver's steps and the failure
went away, so the order of events inside XSPICE was not observed, and a
short deck with the same edges (tests/cases/detector_clear_race.sp) did not
reproduce it.

Fix: the detector is its own subcircuit, maplock_detector, whose flip-flops
reset 1 ps later than their clock delay, with the AND gate's delay less by
the same, so that the reset pulse and every normal edge keep their timing.
The trial's deck, rerun to 6.6, 7.0 and 9.5 us, hung in each with the
detector as it was and relocked at 6.52 us in each with the fix. The short
deck stays as a test of the detector's timing and of its recovery after a
clear that races both edges.

7.15 Pre-run stopped by the solver at ss and ff
------------------------------------------------

Bench loop at ss and ff, with the reference's pulse source driving the kit
inverter's gates directly, stopped its 1.3-period pre-run at the last time
point with "Timestep too small" on the source's branch (at tt the same
failure came with a 1.25-period pre-run). A 100 ohm source resistance
before the inverter, as a clock driver has, cleared it in a run of the
failing deck at ss; every loop deck now has it, and the loop bench then ran
at tt, ss and ff, and in the CI run of 76eed5a.

7.16 Drift flag of the model's drift case decided by a few nanoseconds
-----------------------------------------------------------------------

Bench model at tt, after the reference's and divided clock's edges were
shortened to 4 ps, printed drift_flagged 0: of the two drift cases, the one
calibrated with the ring at its hot extreme and run to its cold one (25%
faster over 2 us) lost lock without raising the drift bit, where the CI run
of 76eed5a had raised it 4 ns before lock fell. In both runs both drift
cases lose lock (drift_lock_kept 0, vctrl at a rail). A frequency ramp of
25% in 2 us leaves a type-2 loop a phase error of about the ramp over the
square of its natural frequency, about 0.5 ns at 5 MHz, which grows as vctrl
nears the rail and the ring's gain falls; DN then stays high for over a
quarter of a period, the detector's freeze request trips, and lock_det drops
lock in the same few cycles in which vmon's win_lo is first sampled. The
drift bit is raised only in lock (lock_det), so the outcome depends on
which comes first. The ramp is a thousand times faster than any temperature
drift, so the case tests the race rather than drift. It stands open in
signoff/pending (case_drift_ramp) until the case runs a ramp slow enough
for the loop to track within its lock window, or the drift bit is taken
from the window while the loop runs rather than only in lock.

7.17 Model and logic benches over their CPU budgets
---------------------------------------------------

The CI run of 76eed5a printed model_cpu_minutes of 15.5, 17.8 and 15.8 at
tt, ss and ff against 12, and logic_cpu_minutes of 11.5 against 8. The fits
took 8.4 to 10.5 of the model's minutes (the ring's 16 bands 4.3 to 6.2 of
them), and the model's runs the rest. In the model's runs the solver took
about 180 time points a reference period in lock: 1 ps steps while the
reference (30 ps edges, both of them) and the divided clock (20 ps) crossed
between their rails, because the detector's bridges see an edge only at a
time point, and the 100 ps bound of clk_q's counting between them. Cause of
the fits' share: each ring band held every control level for 2.9 of its
slowest period, though the ring runs up to twice as fast at vdd, and ran at
a 3 ps step even at ss, where the slowest band's period is 600 ps; the
leakage came from the whole pump of 16 cells.

Fix: the model and logic decks give the reference and the divided clock
4 ps edges, which leaves 1 ps steps of the same timing only across 4 ps
(113 time points a period, 0.61 of the run's CPU time on a start run at
tt); each ring level is held for its own expected period, from the band
measured before; a slow band runs at 50 steps a cycle of its fastest level,
up to 5 ps (within 0.2% of 3 ps at ss; at tt the kit stops the solver above
4.2 ps, and those bands run again at 3 ps); the leakage comes from the pump
bench's quiet deck with the matched cells lumped, as the other pump fits
are (within 2%, half the time); and the divider fit stops after the first
divided edge. In runs of this change beside one to four other benches, the
model bench took 10.9 to 12.7 CPU minutes and the logic bench 7.6; the CI
figures are in the README. CPU minutes rise with the load on the machine by
a third or more, which these budgets leave no room for.

8 Planted fault
===============

8.1 First fault not seen by the ring bench
------------------------------------------

The first planted fault swapped band0 and band1 at the inverters of the
ring's band decoder. The first whole sign-off run found that band_overlap did
not move, because those inverters feed only a NAND and a NOR that are
symmetric in the two bits, and the other decode gates take band1 straight
from the port. The fault now drives thermometer line 8 from band bit 2 in
place of bit 3, which takes band_overlap at ss from 8.8% to -2.0%
(signoff sim of the ring bench at ss on a patched copy).

9 Logic
=======

9.1 Trim force ahead of the trim gear
-------------------------------------

The logic bench failed its three cold starts: pump_force rose on the
reference edge that entered the trim, while the gear code followed half a
period later through the gear timing's falling-edge register. For those 2 ns
the 16 cells of gear 1 forced UP into Rz/4 and the model's vctrl jumped from
0.35 V to 0.68 V. maplock_ctrl now registers the force and passes it only
while the gear code is already the trim code, so it starts one reference
period later and ends before the code leaves the trim.

9.2 Status bits 3 to 7 read wrong through the co-simulation
-----------------------------------------------------------

Through d_cosim with Verilator, reg_rdata[7:3] followed other outputs. ngspice
45's Verilator layer tests each output bit with a 32-bit shift, so bits 32 to
36 of the 37-bit output vector read bits 0 to 4. `make cosim` builds with a
copy of that layer with 64-bit masks, in a temporary folder outside the
project, and the logic bench's register_readback case checks the bits.
Icarus through d_cosim was no way round it, at about 50 times the CPU time.

9.3 Co-simulation library not built on a clean tree
---------------------------------------------------

Once the Verilator build moved outside the project, `make cosim` on a clean
clone failed to move the library into build/cosim, which no step had made.
The rule now makes the folder first.

11 Model agreement
==================

11.1 Loop bench over its CPU budget at tt
-----------------------------------------

Bench loop at tt, with the model bench's whole fit and the model's cold
start added, printed loop_cpu_minutes = 49.0 against a budget of 35 (commit
f6b2552, beside two other engineers' runs, load average 3 to 8 on 8 cores).
Its parts, from the run's own log and file times: the fits 9.0 CPU minutes
(the ring's 16 bands at eight levels 5.8 of them), the lock point's nine ring
runs about 1.5, the cold start 0.3, the two pre-runs about 2.5, and the two
transistor runs about 35. The bench before this change printed 25.7 at tt
in the CI run of a44c5d9, and 43.9 at tt on another machine with nothing
else running (Toolkit notes, Seen at the review of the logic and model), so
most of the excess comes with the machine. In runs of the model
bench at tt beside other runs, the ring fit's eight levels took 303.0 CPU
seconds against 253.9 for its five, and the whole bench 11.7 CPU minutes
against 12.2 before (its budget is 12).

Fix: the lock point starts in the band that the ring's fit puts nearest the
target at Vpre, which drops five of its nine ring runs (about 1.1 CPU minutes),
and the ring runs of the ten-cycle comparison's curve are gone. On the CI
machine of a44c5d9 the bench is estimated at 28 CPU minutes a corner (25.7
plus about 3.8 for the ring fit, less about 1.5 for the runs dropped), an
estimate until a CI run prints it. On this machine the budget is not met,
and the transistor runs alone take it. The ss run of the same commit printed
54.8, and the ff run, with the fix, 48.5 (its ring fit 381.7 CPU seconds).
