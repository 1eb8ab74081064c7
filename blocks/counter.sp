* ----------------------------------------------------------------------------
* counter.sp   programmable Johnson counter, M of 8 to 12
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* TSPC flip-flop, inverting, reset low
* ----------------------------------------------------------------------------
.subckt counter_ff_low clk d rst s vdd vss
Np1   x    d    vdd  vdd  pmos_lvt l=20n nfin=2 ; stack of three, doubled
Np2   u    clk  x    vdd  pmos_lvt l=20n nfin=2 ; stack of three, doubled
Np3   a    rst  u    vdd  pmos_lvt l=20n nfin=2 ; opens the latch in reset
Nn1   a    d    vss  vss  nmos_lvt l=20n nfin=1 ; single device
Nn2   a    rst  vss  vss  nmos_lvt l=20n nfin=1 ; static reset
Np4   b    clk  vdd  vdd  pmos_lvt l=20n nfin=1 ; precharge in half a period
Nn3   b    a    z    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn4   z    clk  vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np5   s    b    vdd  vdd  pmos_lvt l=20n nfin=2 ; drives the next stage and taps
Nn5   s    clk  w    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn6   w    b    vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn7   s    rst  vss  vss  nmos_lvt l=20n nfin=1 ; static reset
Cw_x  x    vss  {cwire}
Cw_u  u    vss  {cwire}
Cw_a  a    vss  {cwire}
Cw_b  b    vss  {cwire}
Cw_z  z    vss  {cwire}
Cw_w  w    vss  {cwire}
Cw_s  s    vss  {cwire}
.ends counter_ff_low

* ----------------------------------------------------------------------------
* TSPC flip-flop, inverting, reset high
* ----------------------------------------------------------------------------
.subckt counter_ff_high clk d rstb s vdd vss
Np1   x    d    vdd  vdd  pmos_lvt l=20n nfin=2 ; stack of two, doubled
Np2   a    clk  x    vdd  pmos_lvt l=20n nfin=2 ; stack of two, doubled
Np3   a    rstb vdd  vdd  pmos_lvt l=20n nfin=1 ; static reset
Nn1   a    d    y    vss  nmos_lvt l=20n nfin=2 ; stack of two
Nn2   y    rstb vss  vss  nmos_lvt l=20n nfin=2 ; opens the latch in reset
Np4   b    clk  vdd  vdd  pmos_lvt l=20n nfin=1 ; precharge in half a period
Nn3   b    a    z    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn4   z    clk  vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np5   s    b    vdd  vdd  pmos_lvt l=20n nfin=2 ; drives the next stage and taps
Nn5   s    clk  w    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn6   w    b    vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np6   s    rstb vdd  vdd  pmos_lvt l=20n nfin=1 ; static reset
Cw_x  x    vss  {cwire}
Cw_a  a    vss  {cwire}
Cw_y  y    vss  {cwire}
Cw_b  b    vss  {cwire}
Cw_z  z    vss  {cwire}
Cw_w  w    vss  {cwire}
Cw_s  s    vss  {cwire}
.ends counter_ff_high

* ----------------------------------------------------------------------------
* TSPC flip-flop with a NAND input, inverting, reset high
* ----------------------------------------------------------------------------
.subckt counter_ff_nand clk d1 d2 rstb s vdd vss
Np1   x    clk  vdd  vdd  pmos_lvt l=20n nfin=2 ; stack of two, doubled
Np2   a    d1   x    vdd  pmos_lvt l=20n nfin=2 ; stack of two, doubled
Np3   a    d2   x    vdd  pmos_lvt l=20n nfin=2 ; stack of two, doubled
Np4   a    rstb vdd  vdd  pmos_lvt l=20n nfin=1 ; static reset
Nn1   a    d1   y    vss  nmos_lvt l=20n nfin=3 ; stack of three
Nn2   y    d2   v    vss  nmos_lvt l=20n nfin=3 ; stack of three
Nn3   v    rstb vss  vss  nmos_lvt l=20n nfin=3 ; opens the latch in reset
Np5   b    clk  vdd  vdd  pmos_lvt l=20n nfin=1 ; precharge in half a period
Nn4   b    a    z    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn5   z    clk  vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np6   s    b    vdd  vdd  pmos_lvt l=20n nfin=2 ; drives the output inverter
Nn6   s    clk  w    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn7   w    b    vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np7   s    rstb vdd  vdd  pmos_lvt l=20n nfin=1 ; static reset
Cw_x  x    vss  {cwire}
Cw_a  a    vss  {cwire}
Cw_y  y    vss  {cwire}
Cw_v  v    vss  {cwire}
Cw_b  b    vss  {cwire}
Cw_z  z    vss  {cwire}
Cw_w  w    vss  {cwire}
Cw_s  s    vss  {cwire}
.ends counter_ff_nand

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* The flip-flops invert, so s0 to s5 hold not Q0, Q1, not Q2, Q3, not Q4
* and Q5. div is the retimed decode of the all-zero state. Reset loads
* Q = 100000, one state past it, so div rises on the M-th clock edge after
* rst falls. m3 is high for every valid M and is not decoded.
.subckt counter clk m3 m2 m1 m0 rst div vdd vss

* reset polarity
Nrp   rstb rst  vdd  vdd  pmos_lvt l=20n nfin=1 ; static control
Nrn   rstb rst  vss  vss  nmos_lvt l=20n nfin=1 ; static control

* tap decode
Ndp1  n1x  m1   vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndp2  n1   m0   n1x  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndn1  n1   m1   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndn2  n1   m0   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndp3  gax  m2   vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndp4  ga   m1   gax  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndn3  ga   m2   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndn4  ga   m1   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndp5  gbx  m2   vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndp6  gb   n1   gbx  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndn5  gb   m2   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndn6  gb   n1   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndp7  gcx  m1   vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndp8  gcx  m0   vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndp9  gcb  m2   gcx  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndn7  gcb  m1   gcy  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndn8  gcy  m0   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndn9  gcb  m2   vss  vss  nmos_lvt l=20n nfin=1 ; static decode
Ndp10 gc   gcb  vdd  vdd  pmos_lvt l=20n nfin=1 ; static decode
Ndn10 gc   gcb  vss  vss  nmos_lvt l=20n nfin=1 ; static decode

* ----------------------------------------------------------------------------
* Johnson ring
* ----------------------------------------------------------------------------
X0    clk  f    rst  s0   vdd  vss       counter_ff_low
X1    clk  s0   rst  s1   vdd  vss       counter_ff_low
X2    clk  s1   rstb s2   vdd  vss       counter_ff_high
X3    clk  s2   rst  s3   vdd  vss       counter_ff_low
X4    clk  s3   rstb s4   vdd  vss       counter_ff_high
X5    clk  s4   rst  s5   vdd  vss       counter_ff_low

* Q4 for the feedback
Nqp   q4   s4   vdd  vdd  pmos_lvt l=20n nfin=1 ; one gate load
Nqn   q4   s4   vss  vss  nmos_lvt l=20n nfin=1 ; one gate load

* ----------------------------------------------------------------------------
* Feedback, f = not (ga Q3 + gb Q4 + gc Q5)
* ----------------------------------------------------------------------------
Nfn1  f    ga   fa   vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfn2  fa   s3   vss  vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfn3  f    gb   fb   vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfn4  fb   q4   vss  vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfn5  f    gc   fc   vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfn6  fc   s5   vss  vss  nmos_lvt l=20n nfin=2 ; stack of two
Nfp1  fp1  ga   vdd  vdd  pmos_lvt l=20n nfin=3 ; stack of three
Nfp2  fp1  s3   vdd  vdd  pmos_lvt l=20n nfin=3 ; stack of three
Nfp3  fp2  gb   fp1  vdd  pmos_lvt l=20n nfin=3 ; stack of three
Nfp4  fp2  q4   fp1  vdd  pmos_lvt l=20n nfin=3 ; stack of three
Nfp5  f    gc   fp2  vdd  pmos_lvt l=20n nfin=3 ; stack of three
Nfp6  f    s5   fp2  vdd  pmos_lvt l=20n nfin=3 ; stack of three

* ----------------------------------------------------------------------------
* Output retiming
* ----------------------------------------------------------------------------
Xr    clk  s0   f    rstb sd   vdd  vss  counter_ff_nand
Nop   div  sd   vdd  vdd  pmos_lvt l=20n nfin=3 ; kit inverter drive into the PFD
Non   div  sd   vss  vss  nmos_lvt l=20n nfin=3 ; kit inverter drive into the PFD

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_rstb rstb vss {cwire}
Cw_n1   n1   vss {cwire}
Cw_n1x  n1x  vss {cwire}
Cw_ga   ga   vss {cwire}
Cw_gax  gax  vss {cwire}
Cw_gb   gb   vss {cwire}
Cw_gbx  gbx  vss {cwire}
Cw_gc   gc   vss {cwire}
Cw_gcb  gcb  vss {cwire}
Cw_gcx  gcx  vss {cwire}
Cw_gcy  gcy  vss {cwire}
Cw_q4   q4   vss {cwire}
Cw_f    f    vss {cwire}
Cw_fa   fa   vss {cwire}
Cw_fb   fb   vss {cwire}
Cw_fc   fc   vss {cwire}
Cw_fp1  fp1  vss {cwire}
Cw_fp2  fp2  vss {cwire}
Cw_div  div  vss {cwire}

.ends counter
