.. ----------------------------------------------------------------------------
.. model_agreement_3.rst   third attempt at the model's agreement
.. ----------------------------------------------------------------------------

=====================================================================
model_agreement, attempt 3: the pump by gear, edges of one kind
=====================================================================

The causes found after the second attempt (design failure note 7.12) were
each taken into the model or the bench:

- The charge a cycle through the detector is measured in each gear at trim 8
  (benches/fit_kick.sp, a 1 ns period), and the model's pump carries each
  gear's gain through the detector over its forced currents and its net
  charge at zero phase error, less what the UP and DN currents give over the
  reset overlap, which the second attempt counted twice.
- Each side's current follows vctrl, as forced at five levels from 0.3 to
  0.7 of vdd in gear 3 (benches/fit_pump.sp).
- Every loop run takes its reference through a kit inverter, and the
  settling run its divided clock through two, as the block fits have them;
  each run starts 50 ps late at its own detector, from a pre-run that gives
  its first divided edge and its reference's delay.
- The model of the settling comparison runs the settling run's own fitted
  oscillator in the band in use; the model of the ten-cycle comparison keeps
  the ring's measured curve reaching both rails.

Runs: `signoff sim signoff/maplock.toml loop --corner tt`, `--corner ss` and
`--corner ff`, schematic, with both model runs on the ring's line; then the
ten-cycle comparison's model alone, with the ring's measured curve, against
the transistor runs of the same three loop runs, from a scratch script that
calls the loop bench's own functions.

======  ================  ===============================
Corner  agree_settle_pct  agree_check_pct (ring's curve)
======  ================  ===============================
tt      4.5               3.1
ss      6.5               12.9
ff      11.8              11.7
======  ================  ===============================

Every comparison is within the 20% of the row. In the settling runs the
model's static phase over the last four cycles now meets the transistors'
within 0.4 ps at tt and ff (6.4 against 6.8 ps at tt) and 2.3 ps at ss
(15.8 against 13.5 ps), and the largest difference left is the
first cycle in gear 1 at ff (6 ps of a 50 ps change), where the model's
first DN pulse is still 12% stronger. With the ring's curve the ten-cycle
comparison at ss is wider than with the line (12.9 against 2.9%), because
the curve through the rails misses the ring's gain at lock by a few per
cent. The figures of record are those of the CI run in the README.
