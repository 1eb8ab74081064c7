.. ----------------------------------------------------------------------------
.. pump_dump_error_1.rst   first attempt at the dump node's error
.. ----------------------------------------------------------------------------

==================================================================
pump_dump_error, attempt 1: a 10 pF Cdump held by the dump balance
==================================================================

1 Changes
=========

The two OTAs that drove dump were removed. Dump is now held at vctrl by
the dump balance of attempt pump_window_1, whose DC error is below 0.2 mV
with matched devices, and by a Cdump of 10 pF (times cscale) in place of
100 fF. In gear 1 the 16 cells move 48 to 64 fC in 100 ps of UP or DN
alone, which Cdump takes with 5 to 8 mV.

2 Runs
======

A gear-1 run of the pump bench's two-cycle seed deck, with 100 ps of UP
alone in the first cycle and 100 ps of DN alone in the second, at trim 8,
ran in a scratch folder with the blocks of commit 967b4f4, from the
schematic. The table gives the largest |dump - vctrl| after the clear's
release, the largest move of dump and of vctrl from their values just
before each pulse, and |dump - vctrl| just before each pulse.

======  ==============  =========  ==========  =======================
Corner  |dump - vctrl|  Dump move  vctrl move  Before the two pulses
======  ==============  =========  ==========  =======================
tt      30.9 mV         5.0 mV     26.5 mV     0.00 and 0.01 mV
ss      28.7 mV         4.3 mV     24.7 mV     0.05 and 2.64 mV
ff      41.8 mV         8.1 mV     34.8 mV     0.00 and 2.33 mV
======  ==============  =========  ==========  =======================

With cell 0 forced in DC, |dump - vctrl| stays below 0.2 mV over the
window at every code and corner (attempt pump_window_1).

3 Outcome
=========

Missed as the largest |dump - vctrl| over the cycle, met as dump's own
move and in DC. In gear 1, 100 ps of 16 cells' current lands on Cp
(1.46 pF times cscale) before Rz/4 passes it on, so vctrl itself steps by
25 to 35 mV within the pulse, while dump moves the other way. No buffer
can follow that step within 100 ps. What sets the charge carried into
vctrl is |dump - vctrl| at the instant a switch moves, which is below
3 mV before every pulse (design failure note 16.4).
