.. ----------------------------------------------------------------------------
.. model_cpu_3.rst   third attempt at the model bench's CPU budget
.. ----------------------------------------------------------------------------

==============================================
model_cpu, attempt 3: the final runs by corner
==============================================

The changes of the first two attempts stay, and the drift case waits
1.2 us after its wake in place of 0.8 us (about 0.8 us more of simulated
time over its two runs). No other change to the bench's work was made.

Runs, `signoff sim signoff/maplock.toml model --corner CORNER -j 1`, model
with schematic fits, one at a time beside other runs on the 8 cores:

- ss of commit 8d089e8 (build/model-ss), load average about 7 to 8.
- ff of commit 8d089e8 (build/model-ff), which stopped in the drift case
  (design failure note 10.11) and printed no model_cpu_minutes. `time`
  around signoff gave 14.8 CPU minutes, signoff's own Python included.
- tt of commit 3824a6e (build/model-tt-final), load average about 4 to 5.

The table gives each part's CPU seconds.

========================= ======= ============ =========== ==========
Part                      1276e0f ss 8d089e8   ff 8d089e8  tt 3824a6e
========================= ======= ============ =========== ==========
ring, 16 bands            224.1   357.6        348.8       341.8
pump, forced currents     22.5    33.4         47.8        35.7
leakage                   25.0    28.4         30.1        30.4
kick                      63.5    81.8         70.3        66.4
detector                  8.2     8.8          10.3        9.6
divider                   38.7    35.3         33.5        40.4
filter                    6.4     8.0          7.1         8.0
start runs (16, 20, 24)   131     111          119         126
drift cases               136     86           79          94
holds, losses, no band    87      59           86          82
ring at the extremes      25      35           41          35
model_cpu_minutes         13.05   14.43        none        14.86
========================= ======= ============ =========== ==========

The model's runs took 337 s at tt against 379 s in the run of 1276e0f, on a
machine that ran every unchanged transistor fit 1.1 to 1.6 times slower.
The ring's fit took 341.8 CPU seconds at tt against 224.1, with no band run
twice and each level held for less time, so the fits with the frozen leakage came to about 9.4 CPU
minutes. The budget of 12 is not met on this machine in any of these runs,
and the fits are now most of the bench's time.
