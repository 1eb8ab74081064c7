* ----------------------------------------------------------------------------
* div2.sp   TSPC divide-by-2 with enable
* ----------------------------------------------------------------------------

.subckt div2 in en q qb vdd vss

* ----------------------------------------------------------------------------
* Input latch, transparent while in is low
* ----------------------------------------------------------------------------
* en low forces a and s3 high, so q rests low and no node floats while the
* ring is stopped.
Np1   x    s3   vdd  vdd  pmos_lvt l=20n nfin=2 ; two in series, doubled
Np2   a    in   x    vdd  pmos_lvt l=20n nfin=2 ; clock load kept small
Nn1   a    s3   y    vss  nmos_lvt l=20n nfin=2 ; settles within half a period
Nn2   y    en   vss  vss  nmos_lvt l=20n nfin=2 ; off in standby against Np3
Np3   a    en   vdd  vdd  pmos_lvt l=20n nfin=1 ; static hold only

* ----------------------------------------------------------------------------
* Precharge stage
* ----------------------------------------------------------------------------
Np4   b    in   vdd  vdd  pmos_lvt l=20n nfin=2 ; precharge within half a period
Nn3   b    a    z    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn4   z    in   vss  vss  nmos_lvt l=20n nfin=2 ; clock load kept small

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Np5   s3   b    vdd  vdd  pmos_lvt l=20n nfin=2 ; drives s3 and the buffer
Nn5   s3   in   w    vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Nn6   w    b    vss  vss  nmos_lvt l=20n nfin=2 ; evaluate path of two
Np6   s3   en   vdd  vdd  pmos_lvt l=20n nfin=1 ; static hold only

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
Np7   q    s3   vdd  vdd  pmos_lvt l=20n nfin=3 ; counter, second div2 and wire
Nn7   q    s3   vss  vss  nmos_lvt l=20n nfin=3 ; counter, second div2 and wire
Np8   qb   q    vdd  vdd  pmos_lvt l=20n nfin=3 ; kit inverter drive
Nn8   qb   q    vss  vss  nmos_lvt l=20n nfin=3 ; kit inverter drive

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_x  x    vss  {cwire}
Cw_a  a    vss  {cwire}
Cw_y  y    vss  {cwire}
Cw_b  b    vss  {cwire}
Cw_z  z    vss  {cwire}
Cw_s3 s3   vss  {cwire}
Cw_w  w    vss  {cwire}
Cw_q  q    vss  {cwire}
Cw_qb qb   vss  {cwire}

.ends div2
