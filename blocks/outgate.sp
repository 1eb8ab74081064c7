* ----------------------------------------------------------------------------
* outgate.sp   glitch-free gated clock output buffer
* ----------------------------------------------------------------------------

.subckt outgate clk en out vdd vss

* ----------------------------------------------------------------------------
* Clock delay chain
* ----------------------------------------------------------------------------
* The gate takes ck6, six stages behind clk. The latch closes from ck1 on the
* rising edge and opens from ck7 on the falling edge, so en can only reach
* the gate while ck6 is low, even when en changes just before a rising edge.
Np1   ck1  clk  vdd  vdd  pmos_lvt l=20n nfin=2 ; ring load kept small
Nn1   ck1  clk  vss  vss  nmos_lvt l=20n nfin=2 ; ring load kept small
Np2   ck2  ck1  vdd  vdd  pmos_lvt l=20n nfin=2 ; delay stage
Nn2   ck2  ck1  vss  vss  nmos_lvt l=20n nfin=2 ; delay stage
Np3   ck3  ck2  vdd  vdd  pmos_lvt l=20n nfin=2 ; delay stage
Nn3   ck3  ck2  vss  vss  nmos_lvt l=20n nfin=2 ; delay stage
Np4   ck4  ck3  vdd  vdd  pmos_lvt l=20n nfin=2 ; delay stage
Nn4   ck4  ck3  vss  vss  nmos_lvt l=20n nfin=2 ; delay stage
Np5   ck5  ck4  vdd  vdd  pmos_lvt l=20n nfin=2 ; drives ck6 and ck7 stages
Nn5   ck5  ck4  vss  vss  nmos_lvt l=20n nfin=2 ; drives ck6 and ck7 stages
Np6   ck6  ck5  vdd  vdd  pmos_lvt l=20n nfin=3 ; drives the gate input
Nn6   ck6  ck5  vss  vss  nmos_lvt l=20n nfin=3 ; drives the gate input
Np7   ck7  ck6  vdd  vdd  pmos_lvt l=20n nfin=2 ; late latch opening
Nn7   ck7  ck6  vss  vss  nmos_lvt l=20n nfin=2 ; late latch opening

* ----------------------------------------------------------------------------
* Latch control
* ----------------------------------------------------------------------------
* pass is high only while clk and ck6 are both low.
Np8   passb ck1  vdd  vdd  pmos_lvt l=20n nfin=2 ; nand pull-up
Np9   passb ck7  vdd  vdd  pmos_lvt l=20n nfin=2 ; nand pull-up
Nn8   passb ck1  nn8  vss  nmos_lvt l=20n nfin=3 ; series pair, early close
Nn9   nn8   ck7  vss  vss  nmos_lvt l=20n nfin=3 ; series pair
Np10  pass  passb vdd vdd  pmos_lvt l=20n nfin=2 ; transmission gate drive
Nn10  pass  passb vss vss  nmos_lvt l=20n nfin=2 ; transmission gate drive

* ----------------------------------------------------------------------------
* Enable latch
* ----------------------------------------------------------------------------
Np11  enb  en   vdd  vdd  pmos_lvt l=20n nfin=2 ; buffers the asynchronous en
Nn11  enb  en   vss  vss  nmos_lvt l=20n nfin=2 ; buffers the asynchronous en
Nn12  x    pass enb  vss  nmos_lvt l=20n nfin=2 ; transmission gate
Np12  x    passb enb vdd  pmos_lvt l=20n nfin=2 ; transmission gate
Np13  hold  ena  vdd  vdd  pmos_lvt l=20n nfin=1 ; weak keeper
Np14  x    pass hold vdd  pmos_lvt l=20n nfin=1 ; keeper off while open
Nn13  x    passb keep vss nmos_lvt l=20n nfin=1 ; keeper off while open
Nn14  keep ena  vss  vss  nmos_lvt l=20n nfin=1 ; weak keeper
Np15  ena  x    vdd  vdd  pmos_lvt l=20n nfin=2 ; latched enable
Nn15  ena  x    vss  vss  nmos_lvt l=20n nfin=2 ; latched enable

* ----------------------------------------------------------------------------
* Gate and driver
* ----------------------------------------------------------------------------
Np16  gate ck6  vdd  vdd  pmos_lvt l=20n nfin=4 ; nand pull-up
Np17  gate ena  vdd  vdd  pmos_lvt l=20n nfin=4 ; nand pull-up
Nn16  gate ck6  ng   vss  nmos_lvt l=20n nfin=6 ; series pair, doubled
Nn17  ng   ena  vss  vss  nmos_lvt l=20n nfin=6 ; series pair, doubled
Np18  out  gate vdd  vdd  pmos_lvt l=20n nfin=14 ; 20 fF at 7 GHz
Nn18  out  gate vss  vss  nmos_lvt l=20n nfin=12 ; 20 fF at 7 GHz

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ck1   ck1   vss  {cwire}
Cw_ck2   ck2   vss  {cwire}
Cw_ck3   ck3   vss  {cwire}
Cw_ck4   ck4   vss  {cwire}
Cw_ck5   ck5   vss  {cwire}
Cw_ck6   ck6   vss  {cwire}
Cw_ck7   ck7   vss  {cwire}
Cw_passb passb vss  {cwire}
Cw_nn8   nn8   vss  {cwire}
Cw_pass  pass  vss  {cwire}
Cw_enb   enb   vss  {cwire}
Cw_x     x     vss  {cwire}
Cw_hold  hold  vss  {cwire}
Cw_keep  keep  vss  {cwire}
Cw_ena   ena   vss  {cwire}
Cw_gate  gate  vss  {cwire}
Cw_ng    ng    vss  {cwire}
Cw_out   out   vss  {cwire}

.ends outgate
