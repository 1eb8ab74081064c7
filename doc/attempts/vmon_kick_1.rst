.. ----------------------------------------------------------------------------
.. vmon_kick_1.rst   one sample switch on vctrl, slow close
.. ----------------------------------------------------------------------------

=====================================================
vmon_kick, attempt 1: one sample of vctrl on 0.2 pF
=====================================================

1 Changes
=========

Both comparators took their input from one node, vs, with 0.2 pF and a
transmission gate of 2 + 2 fins from vctrl. The gate was opened by
NOR(clk, clkd), so one gate after the rising edge of clk, and closed when
clkd fell, clkd being clk delayed by an RC of 20 kohm and 20 fF and an
inverter, about 300 ps after the falling edge. A second trial took 7.5
kohm, and a third delayed only the falling edge, through 5 kohm and 20 fF
in series with the pull-down, with a close about 180 ps after the falling
edge at tt. The taps went to the comparators as before.

2 Runs
======

The kick section of benches/vmon.sp (kick = 1, vctrl held through 1 Mohm
and the filter, two periods of warm-up and four measured) and the ladder
sweep ran at tt on the working tree above commit 44b180d, through the
bench's own Python functions outside signoff. The figures are from the
schematic.

The first two trials stopped with a time step too small, at 4.30 ns and at
2.20 ns, where clkd switched between the bench's breakpoint windows
(failure note 19.2). The third ran with the breakpoints taken on to 260 ps
after the falling edge.

The table below gives the third trial's kick against the block of commit
44b180d, from the same deck at tt.

=============  ================  ==============
Level          44b180d (uV)      attempt 1 (uV)
=============  ================  ==============
Vpre           124.3             0.93
low + 2 mV     1170.7            3.61
high - 2 mV    962.5             4.72
=============  ================  ==============

3 Outcome
=========

Not kept. The ladder sweep at tt found the low threshold at 0.2300 V, but
win_hi never rose up to 0.4793 V, 9 mV past the tap. The nmos comparator's
kickback pulled vs about 9 mV down during its decision, against 4 pF on
hi_ref (failure note 19.3).
