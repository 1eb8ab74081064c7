.. ----------------------------------------------------------------------------
.. model_agreement_1.rst   first attempt at the model's agreement
.. ----------------------------------------------------------------------------

===========================================
model_agreement, attempt 1: forced pump fit
===========================================

The loop bench ran the model from the start of each transistor run, with the
detector's reset pulse and delay, the forced currents of one pump cell at each
trim code and of the whole pump in each gear, the filter's measured Rz, Cz and
Cp, and the band in use fitted as one cubic from 0 V to vdd.

Run: `signoff sim signoff/maplock.toml loop --corner tt`, schematic.

The first run gave agree_check_pct = 185%, because the check run on
transistors started 0.25% fast (design failure note 7.8). With the ring's
enable driven as in the loop the check run started in lock, and the second
run gave agree_settle_pct = 9.9% and agree_check_pct = 26.6%, against at most
20%. The model's kick on vctrl at -50 ps was 18% below the transistors', from
the cubic's gain at the lock point (3.5 against 4.45 GHz/V) and the net DN
charge a cycle that the forced currents leave out (design failure note 7.10).
