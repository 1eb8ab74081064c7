.. ----------------------------------------------------------------------------
.. model_cpu_2.rst   second attempt at the model bench's CPU budget
.. ----------------------------------------------------------------------------

=====================================================
model_cpu, attempt 2: the model's step bound by clk_q
=====================================================

In the model's runs a step of 100 ps bounded the solver between the
edges, because the logic counts clk_q through an adc_bridge. In this
attempt the ring model bounds every step to 0.4 of clk_q's half period
(clk_share in model/ring.va, 160 ps at 5 GHz and 54 ps at the ff ring's
14.7 GHz top), and the model bench's cases take a 200 ps step bound
(STEP_MAX in maplock/benches/model.py). The logic and loop benches keep
their 100 ps, below which the new bound acts only above 8 GHz. A cold
start at N = 20 of the first attempt's deck, run to 4.2 us at both bounds
side by side, took 21.9 CPU seconds against 24.8, with 14% fewer time
points and the same lock time (3.218 us), band 9, trim 2 and vlock within
1 uV. The changes of the first attempt stay.

Run: `signoff sim signoff/maplock.toml model --corner tt -j 1` of commit
98afdd9 (build/model-tt-a2), model with schematic fits, with a load
average of 5 to 7 on the 8 cores from other runs. It printed
model_cpu_minutes = 15.06.

The table gives each part's CPU seconds against the run of 1276e0f.

========================= ============= ===========
Part                      1276e0f       98afdd9
========================= ============= ===========
ring, 16 bands            224.1         339.0
pump, forced currents     22.5          35.1
leakage                   25.0          33.2
kick                      63.5          68.7
detector                  8.2           9.3
divider                   38.7          40.3
filter                    6.4           9.0
start runs (16, 20, 24)   131           159
drift cases               136           81
holds, losses, no band    87            87
ring at the extremes      25            38
========================= ============= ===========

The parts that did not change took 1.0 to 1.6 times their time in the run
of 1276e0f, the fits most. The model's runs other than the drift cases
took about their old time on the heavier load, and the drift cases 60% of
it. Scaled back to the load of the run of 1276e0f by the parts that did not
change, the bench comes to about 11.3 CPU minutes, an estimate and not a
figure of any run. The budget is not met in this run.
