.. ----------------------------------------------------------------------------
.. model_cpu_1.rst   first attempt at the model bench's CPU budget
.. ----------------------------------------------------------------------------

=====================================================
model_cpu, attempt 1: the drift case and a ring dwell
=====================================================

The model bench's budget is 12 CPU minutes a corner (model_cpu_minutes). A
run at tt of commit 1276e0f printed 13.05 (design failure note 10.10). This
attempt changed the following:

- The drift cases run the quasi-static case of the first drift_case
  attempt, which stops 10 mV inside the window in place of ramping over up
  to 6 us.
- Each ring level is held for 2.75 of its expected periods in place of 2.9
  (DWELL in maplock/fits.py). With the estimates 1.10 to 1.21 times the
  measured period at tt, the measured span after the settle still holds 2.7
  to 3.0 periods against the 2.5 that two whole periods on both edges need.
- The kick's six runs go two at a time, as every other fit does.

Run: `signoff sim signoff/maplock.toml model --corner tt -j 1`, model with
schematic fits, on the working tree of commit d06324a with the changes of
the first drift_case attempt (build/model-tt-a1). The bench stopped in the drift
case before it printed model_cpu_minutes, and `time` around signoff gave
16.6 CPU minutes, signoff's own Python included. The machine carried seven
ngspice processes of other runs beside the bench's two.

The table compares each part's CPU seconds with the run of 1276e0f.

========================= ============= ===========
Part                      1276e0f       this run
========================= ============= ===========
ring, 16 bands            224.1         367.2
pump, forced currents     22.5          36.7
leakage                   25.0          30.8
kick                      63.5          66.5
detector                  8.2           9.6
divider                   38.7          40.9
filter                    6.4           7.8
start runs (16, 20, 24)   131           161
drift cases               136           108
========================= ============= ===========

The run times of the model's cases are the differences of the file times of
each deck and its log, one ngspice process a case. Every part that did not
change took 1.1 to 1.6 times as long as in the run of 1276e0f, so the load
of the machine, not the change, set this run's figure. The drift cases
took 20% less time while the rest took about 25% more, which puts them near
half their old cost on the same load. The ring at the shorter dwell shows
no gain against that load. The budget is not met in this attempt.
