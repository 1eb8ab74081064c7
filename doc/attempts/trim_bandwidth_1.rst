.. ----------------------------------------------------------------------------
.. trim_bandwidth_1.rst   first attempt at the bandwidth on the crossover
.. ----------------------------------------------------------------------------

===================================================================
trim_bandwidth, attempt 1: crossover of the whole loop, target 1123
===================================================================

bw_error_pct was taken as the unity-gain crossover of the fitted gear-3
loop at the lock point, signed at every N, and the trim's target count was
raised by 1.0905 for (Cz+Cp)/Cz and the Cp pole (TARGET_Q8 1029 to 1123).

Runs: `signoff sim signoff/maplock.toml model --corner CORNER -j 1` at tt,
ss and ff, model with schematic fits.

The table gives the signed crossover error at each N, with the trim code.

====== ============== ============== ============== ============
Corner N = 16         N = 20         N = 24         bw_error_pct
====== ============== ============== ============== ============
tt     -1.2% (trim 2) +3.8% (trim 2) -3.1% (trim 3) 3.8
ss     -9.8% (trim 0) +6.6% (trim 1) -7.9% (trim 1) 9.8
ff     no lock        +20.0% (trim 3) +4.3% (trim 3) 20.0
====== ============== ============== ============== ============

The row missed at ff by 0.002 points (design failure note 10.6). The phase
step at N = 24 gave -0.1%, -4.1% and +10.2% at tt, ss and ff against -3.1%,
-7.9% and +4.3% from the linear loop at the same lock point.
