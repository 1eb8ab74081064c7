* ----------------------------------------------------------------------------
* osc_divider.sp   fitted ring and dividers of the settling run
* ----------------------------------------------------------------------------

* The phase runs from time 0, not in the operating point, whose 1 F
* capacitor would otherwise charge without bound. Only the divided phase is
* drawn, so the solver steps at the reference rate.
* osc_f0 (Hz at osc_v0), osc_gain (Hz/V) and osc_ratio are global parameters
* fitted to the ring at the corner, and osc_floor, a share of osc_f0, keeps
* the frequency positive. The divided edge takes about
* 20 ps, as the counter's output does, because the detector's delay depends
* on the edge rate and a slower edge would shift the lock phase.
.subckt osc_divider vctrl div vdd vss
Bfreq  vss phase i = time > 0 ? max({osc_floor}*{osc_f0}, {osc_f0} + {osc_gain}*(v(vctrl) - {osc_v0})) : 0
Cphase phase vss 1
Rphase phase vss 1e15
Bdiv   div vss v = {vdd/2}*(1 + tanh(30*sin(2*pi*v(phase)/{osc_ratio} - 1e-3)))
.ends osc_divider
