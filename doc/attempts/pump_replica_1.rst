.. ----------------------------------------------------------------------------
.. pump_replica_1.rst   a replica balance and a unity-gain dump buffer
.. ----------------------------------------------------------------------------

===============================================================
pump_rework, attempt 1 after the withdrawal: a replica balance
===============================================================

1 Changes
=========

Branch wt-pump2 (commit 4128925), not merged. The cells keep the reworked
pump's steered cell, with 2048-fin UP and DN sources at 100 nm kept biased
in standby and in every gear. The dump balance of the withdrawn rework
(design failure note 16.9) is split in two:

- a replica of one cell's source and sink, with its switches held on,
  meets at a node rep that carries no pulse. A p-input OTA moves the sinks'
  shared gate nbias (30 pF) until rep sits at vctrl, so the loop has one
  slow pole on nbias and a fast one on rep, and no pulse or gear step
  enters it;
- a unity-gain p-input OTA with a tail of four unit currents and 4096-fin
  inputs holds dump at vctrl and carries the cells' idle mismatch.

2 Runs
======

Scratch folder /work/run-p3 (not in the repository), with each corner's
header and the blocks of commit 4128925, schematic, decks of benches/ run
outside signoff through the pump bench's own functions:

- benches/pump_window.sp and benches/pump_standby.sp at tt, ss and ff:
  updn_window 0.028, 0.101 and 0.030% (code 3), standby share 100% of the
  unit current (29.9, 31.8 and 35.0 uA);
- benches/pump_sweep.sp and benches/pump_gears.sp matched at tt: lock
  offset +4.51 ps, static phase +3.32, +4.03 and +4.13 ps in gears 1, 2
  and 3, so a matched step of 0.71 and 0.10 ps in the pump alone;
- benches/pump_gears.sp for seeds 1 to 20 at tt: void. The scratch
  runner built the seeds' netlists after the blocks of the working tree
  had been put back to those of 44b180d, so those runs joined the new
  cells with the old cp (no replica, no nbias) and say nothing of this
  pump. Their figures are not given here.

3 Outcome
=========

Not merged. With matched devices the window match and the standby current
are met at the corners run, and the pump's own matched gear step is small,
but the gear step under mismatch, the dump node's error and the loop bench
were not measured on these blocks, so nothing here shows that the step
holds under mismatch or that the settling run keeps its met rows.
