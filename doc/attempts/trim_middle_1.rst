.. ----------------------------------------------------------------------------
.. trim_middle_1.rst   first attempt at the trim's middle at tt
.. ----------------------------------------------------------------------------

=========================================================
trim_middle, attempt 1: the trim DAC's feed cut to 24 fins
=========================================================

1 Changes
=========

The model's calibration chose trim codes 4, 5 and 6 at N = 16, 20 and 24
at tt (CI run of 8fef9a9), four codes below the middle of 0 to 15, because
the ring's gain at the lock points is 0.69 to 0.78 of f per volt against the
plan's 0.5. The DAC gives Iunit = Ifeed (16 + code) / (31 - code), so the
code that gives a fixed current moves up by about three when Ifeed falls to
0.75 of its value: code 5 at 32 fins gives 0.81 Ifeed, code 8 at 24 fins
gives 0.78 of the old Ifeed. The feed device Nfeed1 of the bias block went
from 32 to 24 fins (commit 3f020fb), about 30 uA at tt in place of 40.

2 Runs
======

The bias bench ran at tt, ss and ff, and the model bench at tt, ss and ff,
each through `signoff sim signoff/maplock.toml BENCH --corner CORNER` on
commit 3f020fb, one corner after the other, beside other runs. The figures
are from the model fitted to the schematic at each corner, and the bias
bench's from the schematic. The CI run of 8fef9a9 is given in parentheses.

The table below gives the figures.

======================  ================  ================  ================
Figure                  tt                ss                ff
======================  ================  ================  ================
iunit_ua (bias)         30.6 (39.8)       31.1              36.2
trim at N = 16, 20, 24  7, 8, 9 (4, 5, 6) 7, 7, 8 (4, 4, 5) 8, 8, 9 (4, 5, 5)
trim_from_middle        1 (4)             1                 1
trim_spare_codes        6 (4)             7 (4)             6 (4)
bw_error_pct            9.4 (7.6)         1.4 (2.7)         11.5 (8.4)
wake_ns                 154 (158)         201 (209)         118 (114)
cold_lock_us            3.25 (3.24)       3.41 (3.47)       3.21 (3.23)
lor_flag_periods        2.24 (2.19)       2.20 (2.29)       2.16 (2.30)
lor_drift_pct           0.20 (0.21)       0.12 (0.19)       0.19 (0.21)
======================  ================  ================  ================

bias_start is 1.06, 0.66 and 1.06 ns at tt, ss and ff. The pump current at
the trimmed code is within 1% of what it was: 30.29 uA at code 8 against
about 30.2 uA at code 5 before. The bandwidth error moved by the trim's
rounding, because a step of the DAC is about 9%.

3 Outcome
=========

trim_middle_tt is met (one code from the middle at tt), trim_spare keeps
six codes or more at every corner, and every model row is still met.
