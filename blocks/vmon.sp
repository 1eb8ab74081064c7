* ----------------------------------------------------------------------------
* vmon.sp   clocked window monitor of vctrl
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------

.subckt vmon_inv a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; light load
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=2 ; light load
Cw_y y vss {cwire}
.ends vmon_inv

.subckt vmon_nor a b y vdd vss
Npa  m  a  vdd  vdd  pmos_lvt l=20n nfin=4 ; closes 16 fins of switches within 70 ps at ss
Npb  y  b  m    vdd  pmos_lvt l=20n nfin=4 ; closes 16 fins of switches within 70 ps at ss
Nna  y  a  vss  vss  nmos_lvt l=20n nfin=4 ; opens the switches ahead of ck
Nnb  y  b  vss  vss  nmos_lvt l=20n nfin=4 ; matches Nna
Cw_m m  vss {cwire}
Cw_y y  vss {cwire}
.ends vmon_nor

.subckt vmon_clock a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=12 ; 300 fins of clocked gates
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=12 ; 300 fins of clocked gates
Cw_y y vss {cwire}
.ends vmon_clock

* ----------------------------------------------------------------------------
* High comparator, nmos input
* ----------------------------------------------------------------------------
* Precharged while clk is low and decided on its rising edge. a falls when
* inp is above inn, b when it is below, and the latch keeps the decision
* through the next precharge.

.subckt vmon_above inp inn clk q vdd vss
Ntail  tail  clk  vss   vss  nmos_lvt l=20n nfin=64  ; quarter of the pair, fast decision
Nin1   x1    inp  tail  vss  nmos_lvt l=20n nfin=256 ; 2.5 mV sigma for the pair
Nin2   x2    inn  tail  vss  nmos_lvt l=20n nfin=256 ; 2.5 mV sigma for the pair
Nc1    a     b    x1    vss  nmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nc2    b     a    x2    vss  nmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nl1    a     b    vdd   vdd  pmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nl2    b     a    vdd   vdd  pmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Npa    a     clk  vdd   vdd  pmos_lvt l=20n nfin=12  ; precharge within 1 ns
Npb    b     clk  vdd   vdd  pmos_lvt l=20n nfin=12  ; precharge within 1 ns
Npx1   x1    clk  vdd   vdd  pmos_lvt l=20n nfin=12  ; precharge within 1 ns
Npx2   x2    clk  vdd   vdd  pmos_lvt l=20n nfin=12  ; precharge within 1 ns
Npt    tail  clk  vdd   vdd  pmos_lvt l=20n nfin=4   ; tail floated, solver stalled

* The outputs pass through inverters, so the SR latch's state does not
* load a and b unequally, which gave about 4 mV of hysteresis.
Nia1   an    a    vdd   vdd  pmos_lvt l=20n nfin=2
Nia2   an    a    vss   vss  nmos_lvt l=20n nfin=2
Nib1   bn    b    vdd   vdd  pmos_lvt l=20n nfin=2
Nib2   bn    b    vss   vss  nmos_lvt l=20n nfin=2

* hold latch, q = NOR(bn, qb), qb = NOR(an, q)
Nq1    q     bn   q1    vdd  pmos_lvt l=20n nfin=2
Nq2    q1    qb   vdd   vdd  pmos_lvt l=20n nfin=2
Nq3    q     bn   vss   vss  nmos_lvt l=20n nfin=2
Nq4    q     qb   vss   vss  nmos_lvt l=20n nfin=2
Nr1    qb    an   r1    vdd  pmos_lvt l=20n nfin=2
Nr2    r1    q    vdd   vdd  pmos_lvt l=20n nfin=2
Nr3    qb    an   vss   vss  nmos_lvt l=20n nfin=2
Nr4    qb    q    vss   vss  nmos_lvt l=20n nfin=2

Cw_tail tail vss {cwire}
Cw_x1   x1   vss {cwire}
Cw_x2   x2   vss {cwire}
Cw_a    a    vss {cwire}
Cw_b    b    vss {cwire}
Cw_an   an   vss {cwire}
Cw_bn   bn   vss {cwire}
Cw_q1   q1   vss {cwire}
Cw_r1   r1   vss {cwire}
Cw_q    q    vss {cwire}
Cw_qb   qb   vss {cwire}
.ends vmon_above

* ----------------------------------------------------------------------------
* Low comparator, pmos input
* ----------------------------------------------------------------------------
* The pmos pair keeps its overdrive at the window's lower end. Discharged
* while clkb is high and decided when it falls. c rises when inp is below
* inn, d when it is above, and the latch keeps the decision.

.subckt vmon_below inp inn clkb q vdd vss
Ntail  tail  clkb vdd   vdd  pmos_lvt l=20n nfin=64  ; quarter of the pair, fast decision
Nin1   y1    inp  tail  vdd  pmos_lvt l=20n nfin=256 ; 2.5 mV sigma for the pair
Nin2   y2    inn  tail  vdd  pmos_lvt l=20n nfin=256 ; 2.5 mV sigma for the pair
Nc1    c     d    y1    vdd  pmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nc2    d     c    y2    vdd  pmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nl1    c     d    vss   vss  nmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nl2    d     c    vss   vss  nmos_lvt l=20n nfin=48  ; latch offset over the pair's gain
Nrc    c     clkb vss   vss  nmos_lvt l=20n nfin=12  ; discharge within 1 ns
Nrd    d     clkb vss   vss  nmos_lvt l=20n nfin=12  ; discharge within 1 ns
Nry1   y1    clkb vss   vss  nmos_lvt l=20n nfin=12  ; discharge within 1 ns
Nry2   y2    clkb vss   vss  nmos_lvt l=20n nfin=12  ; discharge within 1 ns
Nrt    tail  clkb vss   vss  nmos_lvt l=20n nfin=4   ; tail floated, solver stalled

* outputs buffered as in vmon_above
Nic1   cn    c    vdd   vdd  pmos_lvt l=20n nfin=2
Nic2   cn    c    vss   vss  nmos_lvt l=20n nfin=2
Nid1   dn    d    vdd   vdd  pmos_lvt l=20n nfin=2
Nid2   dn    d    vss   vss  nmos_lvt l=20n nfin=2

* hold latch, q = NAND(cn, qb), qb = NAND(dn, q)
Nq1    q     cn   vdd   vdd  pmos_lvt l=20n nfin=2
Nq2    q     qb   vdd   vdd  pmos_lvt l=20n nfin=2
Nq3    q     cn   q1    vss  nmos_lvt l=20n nfin=2
Nq4    q1    qb   vss   vss  nmos_lvt l=20n nfin=2
Nr1    qb    dn   vdd   vdd  pmos_lvt l=20n nfin=2
Nr2    qb    q    vdd   vdd  pmos_lvt l=20n nfin=2
Nr3    qb    dn   r1    vss  nmos_lvt l=20n nfin=2
Nr4    r1    q    vss   vss  nmos_lvt l=20n nfin=2

Cw_tail tail vss {cwire}
Cw_y1   y1   vss {cwire}
Cw_y2   y2   vss {cwire}
Cw_c    c    vss {cwire}
Cw_d    d    vss {cwire}
Cw_cn   cn   vss {cwire}
Cw_dn   dn   vss {cwire}
Cw_q1   q1   vss {cwire}
Cw_r1   r1   vss {cwire}
Cw_q    q    vss {cwire}
Cw_qb   qb   vss {cwire}
.ends vmon_below

* ----------------------------------------------------------------------------
* Window monitor
* ----------------------------------------------------------------------------

.subckt vmon vctrl clk lo_ref hi_ref win_lo win_hi vdd vss

* clock buffer, light load on the reference
Xck1   clk    clkn   vdd vss  vmon_inv
Xck2   clkn   ck     vdd vss  vmon_clock
Xck3   ck     ckb    vdd vss  vmon_clock

* The ladder taps are 9.3 kohm, so each carries 4 pF against the charge
* of its sample switch.
Clo    lo_ref vss    {4p*cscale}
Chi    hi_ref vss    {4p*cscale}

* comparators
Xabove vhi    rhi    ck     qhi    vdd vss  vmon_above
Xbelow vlo    rlo    ckb    qlo    vdd vss  vmon_below

* outputs
Xhib   qhi    hib    vdd vss  vmon_inv
Xhi    hib    win_hi vdd vss  vmon_inv
Xlob   qlo    lob    vdd vss  vmon_inv
Xlo    lob    win_lo vdd vss  vmon_inv

* ----------------------------------------------------------------------------
* Input samples
* ----------------------------------------------------------------------------
* Listed after the comparators, so that the mismatch seeds draw the
* comparators' offsets in the same order as before the samples were added.
* Each comparator sees vctrl and its tap on its own pair of sample
* capacitors. The switches open as clk rises, ahead of ck, and close 60 to
* 190 ps after clk falls, once the precharge has given back the charge that
* the decision took, so the kickback stays on the samples and never reaches
* Cp. The close waits on dlyb, because the precharge outlasts a gate delay.
* Both inputs of a comparator carry the same switch and capacitor, so its
* kickback and the switches' charge are common to the pair. With one
* sample of vctrl shared by both comparators, the low threshold moved 4 mV
* inward at tt.
Ndp    dlyb   clkn   vdd  vdd  pmos_lvt l=20n nfin=2 ; light load
Ndn    m      clkn   vss  vss  nmos_lvt l=20n nfin=2 ; light load
Rdel   dlyb   m      {3k*rscale}                      ; close after the precharge at ff
Cdel   dlyb   vss    {10f*cscale}                     ; close after the precharge at ff
Xsw    clk    dlyb   swon   vdd vss  vmon_nor

* pmos switches off ahead of ck
Xswb   swon   swonb  vdd vss  vmon_clock

Nvhn   vctrl  swon   vhi  vss  nmos_lvt l=20n nfin=4  ; lag a 1 mV ramp by 0.4 mV at ss
Nvhp   vctrl  swonb  vhi  vdd  pmos_lvt l=20n nfin=4  ; lag a 1 mV ramp by 0.4 mV at ss
Cvhi   vhi    vss    {0.25p*cscale}                   ; 4 fins on 0.25 pF, half the charge of 8 on 0.5
Nrhn   hi_ref swon   rhi  vss  nmos_lvt l=20n nfin=4  ; equal to Nvhn
Nrhp   hi_ref swonb  rhi  vdd  pmos_lvt l=20n nfin=4  ; equal to Nvhp
Crhi   rhi    vss    {0.25p*cscale}                   ; equal to Cvhi
Nvln   vctrl  swon   vlo  vss  nmos_lvt l=20n nfin=4  ; lag a 1 mV ramp by 0.4 mV at ss
Nvlp   vctrl  swonb  vlo  vdd  pmos_lvt l=20n nfin=4  ; lag a 1 mV ramp by 0.4 mV at ss
Cvlo   vlo    vss    {0.25p*cscale}                   ; 4 fins on 0.25 pF, half the charge of 8 on 0.5
Nrln   lo_ref swon   rlo  vss  nmos_lvt l=20n nfin=4  ; equal to Nvln
Nrlp   lo_ref swonb  rlo  vdd  pmos_lvt l=20n nfin=4  ; equal to Nvlp
Crlo   rlo    vss    {0.25p*cscale}                   ; equal to Cvlo

Cw_clkn  clkn  vss {cwire}
Cw_ck    ck    vss {cwire}
Cw_ckb   ckb   vss {cwire}
Cw_hib   hib   vss {cwire}
Cw_lob   lob   vss {cwire}
Cw_m     m     vss {cwire}
Cw_dlyb  dlyb  vss {cwire}
Cw_swon  swon  vss {cwire}
Cw_swonb swonb vss {cwire}
Cw_vhi   vhi   vss {cwire}
Cw_rhi   rhi   vss {cwire}
Cw_vlo   vlo   vss {cwire}
Cw_rlo   rlo   vss {cwire}
.ends vmon
