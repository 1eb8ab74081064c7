.. ----------------------------------------------------------------------------
.. pump_dump_error_3.rst   third attempt at the dump node's error
.. ----------------------------------------------------------------------------

=================================================================
pump_dump_error, attempt 3: an ideal follower of vctrl onto dump
=================================================================

1 Changes
=========

To find what a buffer would have to do, a scratch copy of blocks/cp.sp of
commit dc96a0c drove dump from an ideal unity-gain copy of vctrl through
200 ohm and then 20 ohm, beside the dump balance and the 10 pF Cdump. The
ideal source is a study of the bound and has no place in the product.

2 Runs
======

The pump bench's own dump deck ran at tt as in attempt pump_dump_error_2,
from the schematic. The table gives the largest |dump - vctrl| over both
cycles for each preset level.

==============  ==========  ==========  ==========
Preset level    No buffer   200 ohm     20 ohm
==============  ==========  ==========  ==========
Vpre            31.08 mV    32.50 mV    26.81 mV
window low      33.21 mV    33.77 mV    27.34 mV
window high     29.68 mV    32.29 mV    26.95 mV
==============  ==========  ==========  ==========

3 Outcome
=========

Missed. Even an ideal follower with 20 ohm of output resistance, 0.2 ns
into the 10 pF, leaves 27 mV, because vctrl steps 25 to 35 mV on Cp within
the 100 ps pulse. A buffer that held dump within 10 mV would need an
output resistance of about 20 ohm with a bandwidth well beyond 10 GHz while
it sinks or sources the idle side's 0.5 to 0.6 mA, which no buffer at
0.7 V and a few milliwatts gives. With the analysis of design failure note
16.4, this shows the row out of reach for a steered pump whose 16 cells
pulse together in gear 1. The change was not kept.
