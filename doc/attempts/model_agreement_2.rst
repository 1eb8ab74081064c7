.. ----------------------------------------------------------------------------
.. model_agreement_2.rst   second attempt at the model's agreement
.. ----------------------------------------------------------------------------

=================================================================
model_agreement, attempt 2: ring held at its floor, pump's charge
=================================================================

The ring's polynomial was fitted only above each band's floor and held at the
floor below, and the pump gained the net charge a cycle at zero phase error,
measured through the detector in gear 3 with the divided clock 30 ps early
and late.

Runs: `signoff sim signoff/maplock.toml loop --corner tt`, `--corner ss` and
`--corner ff`, schematic.

The two comparisons at each corner are given below.

======  ================  ===============
Corner  agree_settle_pct  agree_check_pct
======  ================  ===============
tt      26.2              3.9
ss      31.6              4.6
ff      50.9              8.5
======  ================  ===============

The ten-cycle comparison now agrees at every corner. The settling run does
not: in gear 1 the model's first DN pulse lowers vctrl by 24 mV against
19.8 mV at tt, and the model settles 4.3 ps later (design failure note 7.11). The charge a
cycle measured in gear 1 agrees with the model's within 4%, so the next
attempt takes the first comparison after the detector's clear and the fitted
oscillator's divided edge into the fit.
