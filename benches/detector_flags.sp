* maplock detector flags, lock, width sweeps and a lost reference
* ----------------------------------------------------------------------------
* detector_flags.sp   freeze_req and wide of the transistor detector
* ----------------------------------------------------------------------------
* The divided clock is the sum of six pulse trains. It leads and lags the
* reference by lock_error for lock_cycles, then lags it by sweep_start
* growing by sweep_step a cycle (UP alone), then leads it the same way (DN
* alone). One cycle more leads by freeze_lead, and the last cycle is
* aligned before the divided clock runs on for lost_cycles after the
* reference's last edge. lock_cycles and sweep_cycles must be 2 or more,
* because a pulse train of no pulses runs for ever.
*
* The freeze cycle is there because no other cycle has freeze_req high at a
* falling reference edge, so its hold would go unmeasured. A lost reference
* raises it only after the last falling edge. The aligned cycle after it
* shows whether either flag is still held a cycle late.

.param tref         = 4n
.param edge         = 30p
.param first        = 2n
.param lock_cycles  = 6
.param lock_error   = 5p
.param sweep_cycles = 10
.param sweep_start  = 56p
.param sweep_step   = 10p
.param freeze_lead  = 1n
.param lost_cycles  = 2
.param half         = {floor(lock_cycles/2)}
.param up_first     = {first + lock_cycles*tref}
.param dn_first     = {up_first + sweep_cycles*tref}
.param freeze_at    = {dn_first + sweep_cycles*tref}
.param last         = {freeze_at + tref}
.param stop         = {last + (lost_cycles + 0.5)*tref}

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
Vvdd    vdd      0  {vdd}
Vclear  s_clear  0  PWL(0 {vdd} {first - 1n} {vdd} {first - 1n + edge} 0)
Rclear  s_clear  clear  1k
Vtrim3  trim3    0  {vdd}

* ----------------------------------------------------------------------------
* Reference and divided clock
* ----------------------------------------------------------------------------
* Each train's pulses fall at its edges, so the kit inverter rises there.
Vref    d_ref    0  PULSE(0 {vdd} {first - edge/2} {edge} {edge} {tref/2 - edge} {tref} {lock_cycles + 2*sweep_cycles + 2})
Eref    s_ref    0  vdd d_ref 1
Nrefp   ref      s_ref  vdd  vdd  pmos_lvt l=20n nfin=2
Nrefn   ref      s_ref  0    0    nmos_lvt l=20n nfin=2
Cref    ref      0  {cwire}

Vlate   d_late   0     PULSE(0 {vdd} {first + lock_error - edge/2} {edge} {edge} {tref/2 - edge} {tref} {half})
Vearly  d_early  d_late  PULSE(0 {vdd} {first + half*tref - lock_error - edge/2} {edge} {edge} {tref/2 - edge} {tref}
+                              {lock_cycles - half})
Vup     d_up     d_early PULSE(0 {vdd} {up_first + sweep_start - edge/2} {edge} {edge} {tref/2 - edge}
+                              {tref + sweep_step} {sweep_cycles})
Vdn     d_dn     d_up    PULSE(0 {vdd} {dn_first - sweep_start - edge/2} {edge} {edge} {tref/2 - edge}
+                              {tref - sweep_step} {sweep_cycles})
Vfreeze d_freeze d_dn    PULSE(0 {vdd} {freeze_at - freeze_lead - edge/2} {edge} {edge} {tref/2 - edge} {tref} 1)
Vlost   d_div    d_freeze PULSE(0 {vdd} {last - edge/2} {edge} {edge} {tref/2 - edge} {tref} {lost_cycles + 1})
Ediv    s_div    0  vdd d_div 1
Ndivp   div      s_div  vdd  vdd  pmos_lvt l=20n nfin=2
Ndivn   div      s_div  0    0    nmos_lvt l=20n nfin=2
Cdiv    div      0  {cwire}

* Breakpoints 4 ps apart from 180 ps before each reference edge to 400 ps
* after it, through the freeze cycle's timer and the one after the
* reference is lost, through the freeze cycle's falling divided edge, and
* through the clear's release. Apart from the freeze cycle, the divided
* clock's edges come at most 146 ps from the reference's. With breakpoints
* 8 ps apart, or ending 200 ps after a falling edge, the solver stalled now
* and then as a flag changed, and without breakpoints it stalled at the
* freeze cycle's falling divided edge at ss.
Vtick   tick     0  PWL(0p 0 4p 1 8p 0 12p 1 16p 0 20p 1 24p 0 28p 1 32p 0 36p 1 40p 0
+                    44p 1 48p 0 52p 1 56p 0 60p 1 64p 0 68p 1 72p 0 76p 1 80p 0 84p 1
+                    88p 0 92p 1 96p 0 100p 1 104p 0 108p 1 112p 0 116p 1 120p 0
+                    124p 1 128p 0 132p 1 136p 0 140p 1 144p 0 148p 1 152p 0 156p 1
+                    160p 0 164p 1 168p 0 172p 1 176p 0 180p 1 184p 0 188p 1 192p 0
+                    196p 1 200p 0 204p 1 208p 0 212p 1 216p 0 220p 1 224p 0 228p 1
+                    232p 0 236p 1 240p 0 244p 1 248p 0 252p 1 256p 0 260p 1 264p 0
+                    268p 1 272p 0 276p 1 280p 0 284p 1 288p 0 292p 1 296p 0 300p 1
+                    304p 0 308p 1 312p 0 316p 1 320p 0 324p 1 328p 0 332p 1 336p 0
+                    340p 1 344p 0 348p 1 352p 0 356p 1 360p 0 364p 1 368p 0 372p 1
+                    376p 0 380p 1 384p 0 388p 1 392p 0 396p 1 400p 0 404p 1 408p 0
+                    412p 1 416p 0 420p 1 424p 0 428p 1 432p 0 436p 1 440p 0 444p 1
+                    448p 0 452p 1 456p 0 460p 1 464p 0 468p 1 472p 0 476p 1 480p 0
+                    484p 1 488p 0 492p 1 496p 0 500p 1 504p 0 508p 1 512p 0 516p 1
+                    520p 0 524p 1 528p 0 532p 1 536p 0 540p 1 544p 0 548p 1 552p 0
+                    556p 1 560p 0 564p 1 568p 0 572p 1 576p 0 580p 1 {tref/2 + 0p} 0
+                    {tref/2 + 4p} 1 {tref/2 + 8p} 0 {tref/2 + 12p} 1 {tref/2 + 16p} 0
+                    {tref/2 + 20p} 1 {tref/2 + 24p} 0 {tref/2 + 28p} 1
+                    {tref/2 + 32p} 0 {tref/2 + 36p} 1 {tref/2 + 40p} 0
+                    {tref/2 + 44p} 1 {tref/2 + 48p} 0 {tref/2 + 52p} 1
+                    {tref/2 + 56p} 0 {tref/2 + 60p} 1 {tref/2 + 64p} 0
+                    {tref/2 + 68p} 1 {tref/2 + 72p} 0 {tref/2 + 76p} 1
+                    {tref/2 + 80p} 0 {tref/2 + 84p} 1 {tref/2 + 88p} 0
+                    {tref/2 + 92p} 1 {tref/2 + 96p} 0 {tref/2 + 100p} 1
+                    {tref/2 + 104p} 0 {tref/2 + 108p} 1 {tref/2 + 112p} 0
+                    {tref/2 + 116p} 1 {tref/2 + 120p} 0 {tref/2 + 124p} 1
+                    {tref/2 + 128p} 0 {tref/2 + 132p} 1 {tref/2 + 136p} 0
+                    {tref/2 + 140p} 1 {tref/2 + 144p} 0 {tref/2 + 148p} 1
+                    {tref/2 + 152p} 0 {tref/2 + 156p} 1 {tref/2 + 160p} 0
+                    {tref/2 + 164p} 1 {tref/2 + 168p} 0 {tref/2 + 172p} 1
+                    {tref/2 + 176p} 0 {tref/2 + 180p} 1 {tref/2 + 184p} 0
+                    {tref/2 + 188p} 1 {tref/2 + 192p} 0 {tref/2 + 196p} 1
+                    {tref/2 + 200p} 0 {tref/2 + 204p} 1 {tref/2 + 208p} 0
+                    {tref/2 + 212p} 1 {tref/2 + 216p} 0 {tref/2 + 220p} 1
+                    {tref/2 + 224p} 0 {tref/2 + 228p} 1 {tref/2 + 232p} 0
+                    {tref/2 + 236p} 1 {tref/2 + 240p} 0 {tref/2 + 244p} 1
+                    {tref/2 + 248p} 0 {tref/2 + 252p} 1 {tref/2 + 256p} 0
+                    {tref/2 + 260p} 1 {tref/2 + 264p} 0 {tref/2 + 268p} 1
+                    {tref/2 + 272p} 0 {tref/2 + 276p} 1 {tref/2 + 280p} 0
+                    {tref/2 + 284p} 1 {tref/2 + 288p} 0 {tref/2 + 292p} 1
+                    {tref/2 + 296p} 0 {tref/2 + 300p} 1 {tref/2 + 304p} 0
+                    {tref/2 + 308p} 1 {tref/2 + 312p} 0 {tref/2 + 316p} 1
+                    {tref/2 + 320p} 0 {tref/2 + 324p} 1 {tref/2 + 328p} 0
+                    {tref/2 + 332p} 1 {tref/2 + 336p} 0 {tref/2 + 340p} 1
+                    {tref/2 + 344p} 0 {tref/2 + 348p} 1 {tref/2 + 352p} 0
+                    {tref/2 + 356p} 1 {tref/2 + 360p} 0 {tref/2 + 364p} 1
+                    {tref/2 + 368p} 0 {tref/2 + 372p} 1 {tref/2 + 376p} 0
+                    {tref/2 + 380p} 1 {tref/2 + 384p} 0 {tref/2 + 388p} 1
+                    {tref/2 + 392p} 0 {tref/2 + 396p} 1 {tref/2 + 400p} 0
+                    {tref/2 + 404p} 1 {tref/2 + 408p} 0 {tref/2 + 412p} 1
+                    {tref/2 + 416p} 0 {tref/2 + 420p} 1 {tref/2 + 424p} 0
+                    {tref/2 + 428p} 1 {tref/2 + 432p} 0 {tref/2 + 436p} 1
+                    {tref/2 + 440p} 0 {tref/2 + 444p} 1 {tref/2 + 448p} 0
+                    {tref/2 + 452p} 1 {tref/2 + 456p} 0 {tref/2 + 460p} 1
+                    {tref/2 + 464p} 0 {tref/2 + 468p} 1 {tref/2 + 472p} 0
+                    {tref/2 + 476p} 1 {tref/2 + 480p} 0 {tref/2 + 484p} 1
+                    {tref/2 + 488p} 0 {tref/2 + 492p} 1 {tref/2 + 496p} 0
+                    {tref/2 + 500p} 1 {tref/2 + 504p} 0 {tref/2 + 508p} 1
+                    {tref/2 + 512p} 0 {tref/2 + 516p} 1 {tref/2 + 520p} 0
+                    {tref/2 + 524p} 1 {tref/2 + 528p} 0 {tref/2 + 532p} 1
+                    {tref/2 + 536p} 0 {tref/2 + 540p} 1 {tref/2 + 544p} 0
+                    {tref/2 + 548p} 1 {tref/2 + 552p} 0 {tref/2 + 556p} 1
+                    {tref/2 + 560p} 0 {tref/2 + 564p} 1 {tref/2 + 568p} 0
+                    {tref/2 + 572p} 1 {tref/2 + 576p} 0 {tref/2 + 580p} 1 {tref} 0)
+                    r=0 td={first - 180p}
Rtick   tick     0  1meg
Vtickf  tickf    0  PULSE(0 1 {last + tref - 100p} 4p 4p 4p 16p 100)
Rtickf  tickf    0  1meg
Vtickz  tickz    0  PULSE(0 1 {freeze_at - freeze_lead - 60p} 4p 4p 4p 16p {ceil((freeze_lead - 120p)/16p)})
Rtickz  tickz    0  1meg
Vtickd  tickd    0  PULSE(0 1 {freeze_at - freeze_lead + tref/2 - 60p} 4p 4p 4p 16p 25)
Rtickd  tickd    0  1meg
Vtickc  tickc    0  PULSE(0 1 {first - 1n - 20p} 4p 4p 4p 16p 20)
Rtickc  tickc    0  1meg

* ----------------------------------------------------------------------------
* Detector, loaded by the pump's switch gates
* ----------------------------------------------------------------------------
Xpfd    ref div clear up upb dn dnb freeze_req wide vdd 0  pfd
Nupn    0    up   0    0    nmos_lvt l=20n nfin=48
Nupp    vdd  up   vdd  vdd  pmos_lvt l=20n nfin=304
Ndnn    0    dnb  0    0    nmos_lvt l=20n nfin=224
Ndnp    vdd  dnb  vdd  vdd  pmos_lvt l=20n nfin=64
Cfreeze freeze_req 0 {cwire}
Cwide   wide       0 {cwire}

.option method=trap
.tran 1p {stop} 0 100p
.save v(ref) v(div) v(up) v(dn) v(freeze_req) v(wide)

.control
set num_threads=1
run
wrdata detector_flags.txt v(ref) v(div) v(up) v(dn) v(freeze_req) v(wide)
rusage tranpoints
.endc
.end
