* maplock window monitor, thresholds from slow sweeps of vctrl
* ----------------------------------------------------------------------------
* vmon.sp   both vmon thresholds, sampled by the reference
* ----------------------------------------------------------------------------
* vctrl falls slowly through the low threshold and then rises through the
* high one, each sweep over cycles reference periods after settle. ladder = 1
* takes the levels from the filter's taps, and ladder = 0 from sources at
* lo_level and hi_level behind the taps' own resistance, for the mismatch
* seeds, where the filter would cost more than vmon. kick = 1 holds vctrl
* at level through 1 Mohm, so that only the filter's Rz, Cz and Cp carry
* the comparators' charge, as the pump's high output impedance leaves them.
* Through 1 Gohm the comparators' gate leakage held vctrl 50 mV low.

.param ladder    = 1
.param kick      = 0
.param level     = 0.350
.param tref      = 4n
.param edge      = 30p
.param first     = 2n
.param settle    = 8n
.param cycles    = 20
.param lo_start  = 0.240
.param lo_stop   = 0.220
.param hi_start  = 0.460
.param hi_stop   = 0.480
.param lo_level  = 0.230
.param hi_level  = 0.470
.param tap_ohm   = 9.27k
.param span      = {cycles*tref}
.param jump      = {settle + span}
.param stop      = {2*jump + 1n}

* ----------------------------------------------------------------------------
* Supply, clock and vctrl
* ----------------------------------------------------------------------------
Vvdd    vdd    0  {vdd}

* The source falls at first, so its kit inverter rises there. Its drive of
* 100 ohm and 2 fF keeps the solver from stalling on the edge.
Vclk    d_clk  0  PULSE({vdd} 0 {first - edge/2} {edge} {edge} {tref/2 - edge} {tref})
Rclk    d_clk  s_clk  100
Cdrive  s_clk  0  2f
Nclkp   clk    s_clk  vdd  vdd  pmos_lvt l=20n nfin=2
Nclkn   clk    s_clk  0    0    nmos_lvt l=20n nfin=2
Cclk    clk    0  {cwire}

* Breakpoints 4 ps apart from 16 ps before each clock edge to 100 ps after
* it, so the solver takes steps of 2 ps or less while the comparators decide
* and precharge, and long ones between. With breakpoints 8 ps apart, or
* through only the first 30 ps of the precharge, it stalled now and then.
* After the falling edge they go on 16 ps apart to 260 ps, through the close
* of vmon's sample switches, where a 100 ps step stalled the solver.
Vtick   tick   0  PWL(0p 0 4p 1 8p 0 12p 1 16p 0 20p 1 24p 0 28p 1 32p 0 36p 1 40p 0
+                  44p 1 48p 0 52p 1 56p 0 60p 1 64p 0 68p 1 72p 0 76p 1 80p 0 84p 1
+                  88p 0 92p 1 96p 0 100p 1 104p 0 108p 1 112p 0 116p 1 120p 0
+                  124p 1 128p 0 132p 1 {tref/2 + 0p} 0 {tref/2 + 4p} 1
+                  {tref/2 + 8p} 0 {tref/2 + 12p} 1 {tref/2 + 16p} 0
+                  {tref/2 + 20p} 1 {tref/2 + 24p} 0 {tref/2 + 28p} 1
+                  {tref/2 + 32p} 0 {tref/2 + 36p} 1 {tref/2 + 40p} 0
+                  {tref/2 + 44p} 1 {tref/2 + 48p} 0 {tref/2 + 52p} 1
+                  {tref/2 + 56p} 0 {tref/2 + 60p} 1 {tref/2 + 64p} 0
+                  {tref/2 + 68p} 1 {tref/2 + 72p} 0 {tref/2 + 76p} 1
+                  {tref/2 + 80p} 0 {tref/2 + 84p} 1 {tref/2 + 88p} 0
+                  {tref/2 + 92p} 1 {tref/2 + 96p} 0 {tref/2 + 100p} 1
+                  {tref/2 + 104p} 0 {tref/2 + 108p} 1 {tref/2 + 112p} 0
+                  {tref/2 + 116p} 1 {tref/2 + 132p} 0 {tref/2 + 148p} 1
+                  {tref/2 + 164p} 0 {tref/2 + 180p} 1 {tref/2 + 196p} 0
+                  {tref/2 + 212p} 1 {tref/2 + 228p} 0 {tref/2 + 244p} 1
+                  {tref/2 + 260p} 0 {tref/2 + 276p} 1 {tref} 0)
+                  r=0 td={first - 16p}
Rtick   tick   0  1meg

.if (kick == 1)
Vctrl   s_ctrl 0  {level}
Rhold   s_ctrl vctrl  1meg
.else
Vctrl   vctrl  0  PWL(0 {lo_start} {settle} {lo_start} {jump} {lo_stop} {jump + 1n} {hi_start}
+                     {2*jump - span + 1n} {hi_start} {2*jump + 1n} {hi_stop})
.endif

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.if (ladder == 1)
Vgear1  gear1  0  {vdd}
Xfilter vctrl gear1 0 0 0 0 0 0 lo_ref hi_ref vdd 0  filter
.else
Vlo     s_lo   0  {lo_level}
Rlo     s_lo   lo_ref  {tap_ohm*rscale}
Vhi     s_hi   0  {hi_level}
Rhi     s_hi   hi_ref  {tap_ohm*rscale}
.endif

* ----------------------------------------------------------------------------
* Monitor, loaded by the logic's inputs
* ----------------------------------------------------------------------------
Xvmon   vctrl clk lo_ref hi_ref win_lo win_hi vdd 0  vmon
Clo     win_lo  0  {cwire}
Chi     win_hi  0  {cwire}

.option method=trap
.tran 1p {stop} 0 100p
.save v(clk) v(vctrl) v(win_lo) v(win_hi) v(lo_ref) v(hi_ref)

.control
set num_threads=1
run
wrdata vmon.txt v(clk) v(vctrl) v(win_lo) v(win_hi) v(lo_ref) v(hi_ref)
rusage tranpoints
.endc
.end
