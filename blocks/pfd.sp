* ----------------------------------------------------------------------------
* pfd.sp   reset-type phase-frequency detector
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------

.subckt pfd_inv a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; internal node, light load
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=2 ; internal node, light load
Cw_y y vss {cwire}
.ends pfd_inv

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------

.subckt pfd_delay a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=80n nfin=1 ; long and narrow for delay
Nn  y  a  vss  vss  nmos_lvt l=80n nfin=1 ; long and narrow for delay
Cw_y y vss {cwire}
.ends pfd_delay

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

.subckt pfd_buffer a y vdd vss
Np1  mid  a    vdd  vdd  pmos_lvt l=20n nfin=2 ; first stage of a 1:3 taper
Nn1  mid  a    vss  vss  nmos_lvt l=20n nfin=2 ; first stage of a 1:3 taper
Np2  y    mid  vdd  vdd  pmos_lvt l=20n nfin=6 ; 16 pump cells and their wire
Nn2  y    mid  vss  vss  nmos_lvt l=20n nfin=6 ; 16 pump cells and their wire
Cw_mid mid vss {cwire}
Cw_y   y   vss {cwire}
.ends pfd_buffer

* ----------------------------------------------------------------------------
* Flip-flop with D tied high
* ----------------------------------------------------------------------------
* The master node m is set while clk is low and cleared by rst. The slave
* node qb falls on the rising clk edge when m is set, and rstb pulls it back.
* rst clears m one inverter before rstb arrives, so the slave reset never
* fights its pull-down stack.

.subckt pfd_flop clk rst rstb q vdd vss

* master
Nm1   m1   clk   vdd  vdd  pmos_lvt l=20n nfin=2 ; set stack
Nm2   m    rst   m1   vdd  pmos_lvt l=20n nfin=2 ; set stack
Nm3   m    rst   vss  vss  nmos_lvt l=20n nfin=2 ; clear
Nm4   mb   m     vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper sense
Nm5   mb   m     vss  vss  nmos_lvt l=20n nfin=1 ; keeper sense
Nm6   m    mb    vdd  vdd  pmos_lvt l=80n nfin=1 ; weak keeper, loses to the stacks
Nm7   m    mb    vss  vss  nmos_lvt l=80n nfin=1 ; weak keeper, loses to the stacks

* slave
Ns1   qb   clk   s1   vss  nmos_lvt l=20n nfin=2 ; set stack
Ns2   s1   m     vss  vss  nmos_lvt l=20n nfin=2 ; set stack
Ns3   qb   rstb  vdd  vdd  pmos_lvt l=20n nfin=2 ; reset
Ns4   q    qb    vdd  vdd  pmos_lvt l=20n nfin=2 ; output and keeper sense
Ns5   q    qb    vss  vss  nmos_lvt l=20n nfin=2 ; output and keeper sense
Ns6   qb   q     vdd  vdd  pmos_lvt l=80n nfin=1 ; weak keeper, loses to the stacks
Ns7   qb   q     vss  vss  nmos_lvt l=80n nfin=1 ; weak keeper, loses to the stacks

Cw_m1 m1 vss {cwire}
Cw_m  m  vss {cwire}
Cw_mb mb vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_qb qb vss {cwire}
Cw_q  q  vss {cwire}
.ends pfd_flop

* ----------------------------------------------------------------------------
* Sense inverter
* ----------------------------------------------------------------------------

.subckt pfd_sense a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=1 ; minimum load on a
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=1 ; minimum load on a
Cw_y y vss {cwire}
.ends pfd_sense

* ----------------------------------------------------------------------------
* Flag latch
* ----------------------------------------------------------------------------
* set pulls qb low. The clear stack pulls it high while keep and open are
* both low. The detector's clear resets it too, which also gives the
* operating point a known state.

.subckt pfd_hold set keep open clearb flag vdd vss
Nset  qb    set     vss  vss  nmos_lvt l=20n nfin=2 ; beats the keeper
Nc1   qb    keep    c1   vdd  pmos_lvt l=20n nfin=2 ; clear stack, beats the keeper
Nc2   c1    open    vdd  vdd  pmos_lvt l=20n nfin=2 ; clear stack, beats the keeper
Ncl   qb    clearb  vdd  vdd  pmos_lvt l=20n nfin=1 ; set is off while cleared
Nop   flag  qb      vdd  vdd  pmos_lvt l=20n nfin=2 ; drives the logic or the output latch
Non   flag  qb      vss  vss  nmos_lvt l=20n nfin=2 ; drives the logic or the output latch
Nkp   qb    flag    vdd  vdd  pmos_lvt l=80n nfin=1 ; weak keeper
Nkn   qb    flag    vss  vss  nmos_lvt l=80n nfin=1 ; weak keeper
Cw_qb qb vss {cwire}
Cw_c1 c1 vss {cwire}
.ends pfd_hold

* ----------------------------------------------------------------------------
* Width and freeze flags
* ----------------------------------------------------------------------------
* Each timer node is pulled high at once and falls through its resistor
* into a gate capacitance while its condition holds, so its delay follows
* rscale and the gate, not cscale.

.subckt pfd_flags ref clear qup qdn freeze_req wide vdd vss

* Copies of the flip-flops' states. The pump's up and dnb are slow under
* their load and dnb lags by an inverter, which alone read as 80 ps of
* UP or DN at zero phase error.
Xus    qup   upn   vdd vss  pfd_sense
Xu     upn   upc   vdd vss  pfd_sense
Xds    qdn   dnn   vdd vss  pfd_sense
Xd     dnn   dnc   vdd vss  pfd_sense

* alone, high while exactly one of the two is set
Na1    alone upc   a1   vss  nmos_lvt l=20n nfin=1 ; AOI22
Na2    a1    dnc   vss  vss  nmos_lvt l=20n nfin=1 ; AOI22
Na3    alone upn   a2   vss  nmos_lvt l=20n nfin=1 ; AOI22
Na4    a2    dnn   vss  vss  nmos_lvt l=20n nfin=1 ; AOI22
Na5    a3    upc   vdd  vdd  pmos_lvt l=20n nfin=1 ; AOI22
Na6    a3    dnc   vdd  vdd  pmos_lvt l=20n nfin=1 ; AOI22
Na7    alone upn   a3   vdd  pmos_lvt l=20n nfin=1 ; AOI22
Na8    alone dnn   a3   vdd  pmos_lvt l=20n nfin=1 ; AOI22

* width timer
Nwp    tw    alone vdd  vdd  pmos_lvt l=20n nfin=2  ; resets within 20 ps
Nwn    twr   alone vss  vss  nmos_lvt l=20n nfin=2  ; resistor sets the rate
Rw     tw    twr   {41k*rscale}    ; 100 ps of UP or DN alone at tt
Nwc    vss   tw    vss  vss  nmos_lvt l=40n nfin=24 ; timer capacitance
Xw     tw    wset  vdd vss  pfd_inv

* freeze timer
Nfp    tf    dnc   vdd  vdd  pmos_lvt l=20n nfin=2  ; resets within 50 ps
Nfn    tfr   dnc   vss  vss  nmos_lvt l=20n nfin=2  ; resistor sets the rate
Rf     tf    tfr   {204k*rscale}   ; 0.63 ns of DN at tt, under Tref/4
Nfc    vss   tf    vss  vss  nmos_lvt l=40n nfin=32 ; timer capacitance
Xf     tf    fset  vdd vss  pfd_inv

* Each flag has two latches. The first records a set since the last
* falling reference edge and clears on that edge. The output latch follows
* it up and clears only while the reference is high and the first latch is
* clear, so a flag holds from the falling edge to the next rising one, far
* past the logic's clock latency, and every clear comes within a few
* inverters of a reference edge. The output latch is set from the first
* one, not from the timer, because a timer pulse that ends as the reference
* rises lost to the output latch's clear.
Xc1    ref   r1    vdd vss  pfd_sense
Xc2    r1    refd  vdd vss  pfd_sense
Xclb   clear clearb vdd vss pfd_sense

* flags
Xwseen wset  wset  refd  clearb wseen      vdd vss  pfd_hold
Xwide  wseen wseen r1    clearb wide       vdd vss  pfd_hold
Xfseen fset  fset  refd  clearb fseen      vdd vss  pfd_hold
Xfrz   fseen fseen r1    clearb freeze_req vdd vss  pfd_hold

Cw_alone alone vss {cwire}
Cw_a1    a1    vss {cwire}
Cw_a2    a2    vss {cwire}
Cw_a3    a3    vss {cwire}
Cw_tw    tw    vss {cwire}
Cw_twr   twr   vss {cwire}
Cw_tf    tf    vss {cwire}
Cw_tfr   tfr   vss {cwire}
Cw_wseen wseen vss {cwire}
Cw_fseen fseen vss {cwire}
.ends pfd_flags

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

.subckt pfd ref div clear up upb dn dnb freeze_req wide vdd vss

Xref  ref  rst  rstb  qup  vdd vss  pfd_flop
Xdiv  div  rst  rstb  qdn  vdd vss  pfd_flop

* reset request, low when both are set or clear is high
Nr1   req   qup    r1   vss  nmos_lvt l=20n nfin=2 ; AND stack
Nr2   r1    qdn    vss  vss  nmos_lvt l=20n nfin=2 ; AND stack
Nr3   req   clear  vss  vss  nmos_lvt l=20n nfin=2 ; clear overrides
Nr4   r2    qup    vdd  vdd  pmos_lvt l=20n nfin=2 ; OR pair
Nr5   r2    qdn    vdd  vdd  pmos_lvt l=20n nfin=2 ; OR pair
Nr6   req   clear  r2   vdd  pmos_lvt l=20n nfin=2 ; clear overrides

* reset delay against the dead zone
Xd1   req   d1    vdd vss  pfd_delay
Xd2   d1    d2    vdd vss  pfd_delay
Xd3   d2    d3    vdd vss  pfd_delay
Xd4   d3    d4    vdd vss  pfd_delay
Xd5   d4    rst   vdd vss  pfd_inv
Xd6   rst   rstb  vdd vss  pfd_inv

* outputs
Xup   qup   up    vdd vss  pfd_buffer
Xupb  up    upb   vdd vss  pfd_inv
Xdn   qdn   dn    vdd vss  pfd_buffer
Xdnb  dn    dnb   vdd vss  pfd_inv

* Flags, from the flip-flops through one small inverter each. The flags'
* clear timing loads ref with one small inverter, so div carries an unused
* one to keep the two edges alike.
Xflags ref  clear  qup  qdn  freeze_req  wide  vdd vss  pfd_flags
Xdummy div  spare  vdd vss  pfd_sense

Cw_r1   r1   vss {cwire}
Cw_r2   r2   vss {cwire}
Cw_req  req  vss {cwire}
.ends pfd
