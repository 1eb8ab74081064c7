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
* Detector
* ----------------------------------------------------------------------------

.subckt pfd ref div clear up upb dn dnb vdd vss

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

Cw_r1   r1   vss {cwire}
Cw_r2   r2   vss {cwire}
Cw_req  req  vss {cwire}
.ends pfd
