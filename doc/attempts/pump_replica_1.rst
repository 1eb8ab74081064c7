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
- benches/pump_gears.sp for seeds 1 to 20 at tt, with the matched
  operating point as nodesets: every seed pumped net UP in every cycle,
  about 10 to 13 fC a cycle with cell 0 alone and 150 to 220 fC in gear 1,
  whatever the offset. Nine seeds gave no zero-charge offset at all, and the
  other eleven gave static phases of -220 to +478 ps and changes between
  adjacent gears of up to 283 ps.

3 Outcome
=========

Not met, and not merged. With matched devices the window match, the
standby current and the pump's own gear step are met, but under mismatch
every seed's DN falls about 10% short of UP in every active cell, which is
far above the 1.75% a 2048-fin source should spread. The cause was not
found in this work: the replica balance's operating point under the seed
(OTA offset, or nbias not settled from the matched nodesets within the
1.5 ns before the first edge) is the first candidate to read. The loop
bench was not run on these blocks.
