.. ----------------------------------------------------------------------------
.. pump_standby_1.rst   first attempt at the pump's standby current
.. ----------------------------------------------------------------------------

===========================================================
pump_standby, attempt 1: every source kept at its bias
===========================================================

1 Changes
=========

Before this change each cell's source gates were cut from vbp and vbn and
lifted to the rails in standby, and the bias block clamped vbp and vbn, so
no current flowed and 15 gates swung about 0.35 V at a wake. Now no cell
and no part of the bias block reads stby.

- The cells' link, lift and drop devices and their stby inverter are gone.
  A cell that its gear does not use differs from an idle enabled cell only
  in en, and both steer both sources into dump through the same switches.
- The bias block's four standby clamps and its stby inverter are gone, and
  the feed's standby switch is held on (its 0.1 V drop stays, because it
  sets Iunit).
- cp's standby decode is gone, and every cell's stby port is tied to stby.

The standby current of every cell is therefore its unit current, about
30 uA each way at trim 8 and tt, and nothing on vbp, vbn, nbias, su or sd
moves at a wake, so the first pulse after a wake carries the charge of a
settled pulse.

2 Runs
======

No run measured the wake. The netlists of cp_cell, cp and bias of commit
fe3f51e hold no device whose terminal is stby, which was checked by
reading them. The forced sweeps of attempt pump_window_1 give the unit
current at every code and corner.

The pump then draws the current of 16 cells at all times, about 1 mA at
tt and trim 8, in lock and in standby. The power row in lock (today
4.14 mW) rises by about 0.67 mW, within its 20 mW.

3 Outcome
=========

Met by construction. The pump bench's standby_ua and wake_kick_pct will
measure it.
