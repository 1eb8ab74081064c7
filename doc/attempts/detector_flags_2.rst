.. ----------------------------------------------------------------------------
.. detector_flags_2.rst   dummy load on div and a level clear
.. ----------------------------------------------------------------------------

===========================================================
detector_flags, attempt 2: matched input loads, level clear
===========================================================

1 Changes
=========

A run of benches/fit_pfd.sp at tt outside signoff, with the detector of
commit b06165f and with that of commit 9a3b1a8 and the pump as load, gave
the times in the table below. The flags' clear timing loaded ref with one
small inverter, and UP rose 1.2 ps later against DN than before. Commit
758432e adds an unused inverter on div, and commit 50a79b2 clears the flags
while the reference has been low for about 50 ps (failure note 14.7).

The table below gives the fit deck's times at tt, in ps. These figures are
from the schematic.

==============================  ========  ========  ========
Time                            b06165f   9a3b1a8   758432e
==============================  ========  ========  ========
reference to UP (pfd_delay)     25.72     27.00     26.97
UP rise less DN rise            1.40      2.56      1.36
UP pulse (pfd_reset)            97.75     98.24     98.67
DN pulse                        97.85     99.50     98.82
==============================  ========  ========  ========

The delay and the reset pulse that the model fits grow by about 1 ps. 0.86
ps of the delay is the slower edge of the reference's own net.

2 Runs
======

The bench ran through `signoff sim signoff/maplock.toml detector_flags
--corner C` at commit 50a79b2. The table below gives its figures.

==========================  ======  ======  ======
Figure                      tt      ss      ff
==========================  ======  ======  ======
flags_in_lock               0       0       0
freeze_in_sweeps            0       0       0
wide_up_ps                  101.0   91.0    101.0
wide_dn_ps                  101.0   101.0   101.0
freeze_delay_ns             0.632   0.621   0.646
freeze_periods              1.158   1.155   1.161
detector_flags_cpu_minutes  2.11    1.53    1.31
==========================  ======  ======  ======

The sweeps step by 10 ps, so each width is known to within 5 ps. Every
row is met at every corner. The runs of commit 758432e, before the level
clear, printed the same figures within 0.01 ps and 0.001 ns.

3 Pump bench
============

The pump bench ran at tt through `signoff sim signoff/maplock.toml pump
--corner tt` at commit 50a79b2, about 15 minutes of wall time on a machine
shared with other benches. It printed spur_dbc = -90.11, static_phase_ps =
58.40 (20 seeds), lock_offset_ps = 6.20, leak_na = 1.04, icp_ua = 38.23,
icp_up_ua = 37.52 and icp_dn_ua = 38.95. These figures are from the
schematic. The CI run of 3b84db4 printed -90.6 dBc and 58.7 ps. ref_spur
stays met and static_phase stays missed. The seeds' offsets are drawn
device by device in netlist order, so the detector's new devices change
every later device's draw, and static_phase_ps is not a like-for-like
comparison. The earlier run of the bench at commit 758432e stopped in
seed 12 (failure note 14.7).
