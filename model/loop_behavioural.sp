* maplock behavioural loop
* ----------------------------------------------------------------------------
* loop_behavioural.sp   ideal detector, pump, ring and divider loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd     = 0.7
.param fref    = 250e6
.param ndiv    = 20
.param fcentre = 5e9
.param kratio  = 0.5
.param vpre    = {vdd/2}
.param icp     = 40e-6
.param rz      = 6.85e3
.param cz      = 16.1e-12
.param cp      = 1.46e-12
.param vstart  = 0.35
.param tskew   = 50e-12
.param cells1  = 16
.param cells2  = 4
.param cells3  = 1
.param tstep1  = {16/fref}
.param tstep2  = {48/fref}
.param tstop   = {88/fref}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
Vref ref 0 pulse(0 {vdd} {tskew} 30p 30p {0.5/fref-30p} {1/fref})

* ----------------------------------------------------------------------------
* Ring as a phase integrator
* ----------------------------------------------------------------------------
* The phase is held in cycles on a 1 F capacitor, and the output is a smooth
* function of it, so the solver never meets a hard edge.
Bfreq 0 phase i = {fcentre}*max(0.3, 1 + {kratio}*(v(vctrl) - {vpre}))
Cphase phase 0 1
.ic v(phase) = 0
Bdiv div 0 v = {vdd/2}*(1 + tanh(8*sin(2*pi*v(phase)/{ndiv} - 1e-3)))

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
.model tobit adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge (out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff (clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0)
.model andgate d_and (rise_delay=30e-12 fall_delay=5e-12)
Abits [ref div] [dref ddiv] tobit
.model high d_pullup
.model low d_pulldown
Ahigh one high
Alow zero low
Aup one dref zero reset up upb flop
Adn one ddiv zero reset dn dnb flop
Areset [up dn] reset andgate
Aanalog [up dn] [vup vdn] toanalog

* ----------------------------------------------------------------------------
* Pump and gears
* ----------------------------------------------------------------------------
Bcells cells 0 v = time < {tstep1} ? {cells1} : time < {tstep2} ? {cells2} : {cells3}
Bpump 0 vctrl i = {icp}*v(cells)*(v(vup) - v(vdn))/{vdd}

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
Brz vctrl czn i = (v(vctrl) - v(czn))/({rz}*(v(cells) > 8 ? 0.25 : v(cells) > 2 ? 0.5 : 1))
Ccz czn 0 {cz}
Ccp vctrl 0 {cp}
.ic v(vctrl) = {vstart} v(czn) = {vstart}

.tran 2p {tstop} uic
.control
run
wrdata loop_behavioural.txt v(ref) v(div) v(vctrl)
.endc
.end
