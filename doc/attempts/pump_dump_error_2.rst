.. ----------------------------------------------------------------------------
.. pump_dump_error_2.rst   second attempt at the dump node's error
.. ----------------------------------------------------------------------------

====================================================
pump_dump_error, attempt 2: Cdump of 40 pF in place of 10
====================================================

1 Changes
=========

Cdump was raised from 10 pF to 40 pF (times cscale) in a scratch copy of
blocks/cp.sp of commit dc96a0c, with the dump balance as it is.

2 Runs
======

The pump bench's own dump deck (benches/pump_dump.sp, gear 1, trim 8,
100 ps of UP alone in the first cycle and of DN alone in the second, from
each preset level) ran at tt through the bench's dump_deck and dump_figure
in a scratch folder, with the corner's header and leaf netlist of the pump
bench run of dc96a0c, from the schematic. The table gives the largest
|dump - vctrl| over both cycles and the span of each node after the
release, for the blocks of dc96a0c and for the copy.

==============  ================  ===============  ================  ===============
Preset level    10 pF: |d - v|    10 pF: dump span  40 pF: |d - v|    40 pF: dump span
==============  ================  ===============  ================  ===============
Vpre            31.08 mV          8.10 mV           27.83 mV          1.89 mV
window low      33.21 mV          8.27 mV           30.13 mV          2.07 mV
window high     29.68 mV          7.12 mV           26.50 mV          1.66 mV
==============  ================  ===============  ================  ===============

vctrl spanned 47 to 54 mV over the two cycles in both runs.

3 Outcome
=========

Missed. Four times the capacitance cut dump's own move by four, but the
largest |dump - vctrl| fell by only 3 mV, because it is set by vctrl's own
step on Cp during the pulse (design failure note 16.4). The change was not
kept.
