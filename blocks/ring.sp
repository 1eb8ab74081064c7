* ----------------------------------------------------------------------------
* ring.sp   current-starved ring with decoded band bank
* ----------------------------------------------------------------------------
* Written by maplock/ring_gen.py. Change the sizes there and run it again.

* ----------------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------------

.subckt ring_inv a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
.ends ring_inv

.subckt ring_nand a b y vdd vss
Npa y  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Npb y  b  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nna y  a  m    vss  nmos_lvt l=20n nfin=2 ; static decode only
Nnb m  b  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Cw_m m vss {cwire}
.ends ring_nand

.subckt ring_nor a b y vdd vss
Npa m  a  vdd  vdd  pmos_lvt l=20n nfin=2 ; static decode only
Npb y  b  m    vdd  pmos_lvt l=20n nfin=2 ; static decode only
Nna y  a  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Nnb y  b  vss  vss  nmos_lvt l=20n nfin=2 ; static decode only
Cw_m m vss {cwire}
.ends ring_nor

* ----------------------------------------------------------------------------
* Starved stage
* ----------------------------------------------------------------------------
* The second input is en in the first stage and vdd in the others, so every
* stage has the same stack and load.
.subckt ring_stage in en y vctrl pbias vdd vss
Npa  y   in   vp   vdd  pmos_lvt l=40n nfin=320  ; sets band 0 speed
Npb  y   en   vp   vdd  pmos_lvt l=40n nfin=320  ; holds y high when en is low
Nna  y   in   mid  vss  nmos_lvt l=40n nfin=640  ; stack of two, doubled
Nnb  mid en   vn   vss  nmos_lvt l=40n nfin=640  ; stack of two, doubled
Nnc  vn  vctrl vss vss  nmos_lvt l=40n nfin=320  ; tuning path
Nno  vn  vdd  vss  vss  nmos_lvt l=40n nfin=320  ; always-on floor, sets the tuning gain
Npc  vp  pbias vdd vdd  pmos_lvt l=40n nfin=320  ; mirror of the tuning path
Npo  vp  vss  vdd  vdd  pmos_lvt l=40n nfin=320  ; always-on floor
Cw_mid mid vss  {cwire}
Cw_vn  vn  vss  {cwire}
Cw_vp  vp  vss  {cwire}
.ends ring_stage

* ----------------------------------------------------------------------------
* Band bank of one stage
* ----------------------------------------------------------------------------
.subckt ring_bank y t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vdd vss
* Each cell is a capacitor to ground through a switch, held at vdd by a
* high-value resistor when off so the switch never turns on as y swings.
C1   y    b1  {14.64f*cscale}
N1   b1  t1  vss  vss  nmos_lvt l=20n nfin=22  ; Ron times C1 near 2 ps
R1   b1  vdd  {400k*rscale}
C2   y    b2  {15.81f*cscale}
N2   b2  t2  vss  vss  nmos_lvt l=20n nfin=24  ; Ron times C2 near 2 ps
R2   b2  vdd  {400k*rscale}
C3   y    b3  {17.08f*cscale}
N3   b3  t3  vss  vss  nmos_lvt l=20n nfin=26  ; Ron times C3 near 2 ps
R3   b3  vdd  {400k*rscale}
C4   y    b4  {18.44f*cscale}
N4   b4  t4  vss  vss  nmos_lvt l=20n nfin=28  ; Ron times C4 near 2 ps
R4   b4  vdd  {400k*rscale}
C5   y    b5  {19.92f*cscale}
N5   b5  t5  vss  vss  nmos_lvt l=20n nfin=30  ; Ron times C5 near 2 ps
R5   b5  vdd  {400k*rscale}
C6   y    b6  {21.51f*cscale}
N6   b6  t6  vss  vss  nmos_lvt l=20n nfin=32  ; Ron times C6 near 2 ps
R6   b6  vdd  {400k*rscale}
C7   y    b7  {23.23f*cscale}
N7   b7  t7  vss  vss  nmos_lvt l=20n nfin=35  ; Ron times C7 near 2 ps
R7   b7  vdd  {400k*rscale}
C8   y    b8  {25.09f*cscale}
N8   b8  t8  vss  vss  nmos_lvt l=20n nfin=38  ; Ron times C8 near 2 ps
R8   b8  vdd  {400k*rscale}
C9   y    b9  {27.10f*cscale}
N9   b9  t9  vss  vss  nmos_lvt l=20n nfin=41  ; Ron times C9 near 2 ps
R9   b9  vdd  {400k*rscale}
C10  y    b10 {29.27f*cscale}
N10  b10 t10 vss  vss  nmos_lvt l=20n nfin=44  ; Ron times C10 near 2 ps
R10  b10 vdd  {400k*rscale}
C11  y    b11 {31.61f*cscale}
N11  b11 t11 vss  vss  nmos_lvt l=20n nfin=47  ; Ron times C11 near 2 ps
R11  b11 vdd  {400k*rscale}
C12  y    b12 {34.14f*cscale}
N12  b12 t12 vss  vss  nmos_lvt l=20n nfin=51  ; Ron times C12 near 2 ps
R12  b12 vdd  {400k*rscale}
C13  y    b13 {36.87f*cscale}
N13  b13 t13 vss  vss  nmos_lvt l=20n nfin=55  ; Ron times C13 near 2 ps
R13  b13 vdd  {400k*rscale}
C14  y    b14 {39.82f*cscale}
N14  b14 t14 vss  vss  nmos_lvt l=20n nfin=60  ; Ron times C14 near 2 ps
R14  b14 vdd  {400k*rscale}
C15  y    b15 {43.00f*cscale}
N15  b15 t15 vss  vss  nmos_lvt l=20n nfin=65  ; Ron times C15 near 2 ps
R15  b15 vdd  {400k*rscale}
Cfix y    vss  {76.0f*cscale}
Cw_b1  b1  vss  {cwire}
Cw_b2  b2  vss  {cwire}
Cw_b3  b3  vss  {cwire}
Cw_b4  b4  vss  {cwire}
Cw_b5  b5  vss  {cwire}
Cw_b6  b6  vss  {cwire}
Cw_b7  b7  vss  {cwire}
Cw_b8  b8  vss  {cwire}
Cw_b9  b9  vss  {cwire}
Cw_b10 b10 vss  {cwire}
Cw_b11 b11 vss  {cwire}
Cw_b12 b12 vss  {cwire}
Cw_b13 b13 vss  {cwire}
Cw_b14 b14 vss  {cwire}
Cw_b15 b15 vss  {cwire}
.ends ring_bank

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

.subckt ring_buffer a y vdd vss
Np  y  a  vdd  vdd  pmos_lvt l=20n nfin=4 ; div2 and outgate clock inputs
Nn  y  a  vss  vss  nmos_lvt l=20n nfin=4 ; div2 and outgate clock inputs
.ends ring_buffer

.subckt ring vctrl band3 band2 band1 band0 en out outb vdd vss

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
Nmc  pbias vctrl mc  vss  nmos_lvt l=40n nfin=80   ; quarter of a tuning path
Nme  mc   en   vss  vss  nmos_lvt l=40n nfin=160  ; no mirror current in standby
Nmp  pbias pbias vdd vdd  pmos_lvt l=40n nfin=80   ; quarter of a tuning path

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
Xs1  n3  en   n1  vctrl pbias vdd vss  ring_stage
Xs2  n1  vdd  n2  vctrl pbias vdd vss  ring_stage
Xs3  n2  vdd  n3  vctrl pbias vdd vss  ring_stage

* ----------------------------------------------------------------------------
* Thermometer decode
* ----------------------------------------------------------------------------
Xi0  band0 b0n  vdd vss  ring_inv
Xi1  band1 b1n  vdd vss  ring_inv
Xi2  band2 b2n  vdd vss  ring_inv
Xi3  band3 b3n  vdd vss  ring_inv

Xu1  b1n  b0n  u1   vdd vss  ring_nand
Xu3  b1n  b0n  u3   vdd vss  ring_nor

Xs1n band2 u1    s1n vdd vss  ring_nor
Xs2n band2 band1 s2n vdd vss  ring_nor
Xs3n band2 u3    s3n vdd vss  ring_nor
Xs5n band2 u1    s5n vdd vss  ring_nand
Xs6n band2 band1 s6n vdd vss  ring_nand
Xs7n band2 u3    s7n vdd vss  ring_nand

Xt1  b3n  s1n  t1   vdd vss  ring_nand
Xt2  b3n  s2n  t2   vdd vss  ring_nand
Xt3  b3n  s3n  t3   vdd vss  ring_nand
Xt4  b3n  b2n  t4   vdd vss  ring_nand
Xt5  b3n  s5n  t5   vdd vss  ring_nand
Xt6  b3n  s6n  t6   vdd vss  ring_nand
Xt7  b3n  s7n  t7   vdd vss  ring_nand

Xt9  b3n  s1n  t9   vdd vss  ring_nor
Xt10 b3n  s2n  t10  vdd vss  ring_nor
Xt11 b3n  s3n  t11  vdd vss  ring_nor
Xt12 b3n  b2n  t12  vdd vss  ring_nor
Xt13 b3n  s5n  t13  vdd vss  ring_nor
Xt14 b3n  s6n  t14  vdd vss  ring_nor
Xt15 b3n  s7n  t15  vdd vss  ring_nor

Xt8  b3n  t8   vdd vss  ring_inv

* ----------------------------------------------------------------------------
* Band banks
* ----------------------------------------------------------------------------
Xb1  n1 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vdd vss  ring_bank
Xb2  n2 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vdd vss  ring_bank
Xb3  n3 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vdd vss  ring_bank

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* outb is one inverter later than out. A small cross-coupled pair pulls the
* two edges together.
Xo1  n3  a    vdd vss  ring_inv
Xo2  a   out  vdd vss  ring_buffer
Xo3  a   c    vdd vss  ring_inv
Xo4  c   outb vdd vss  ring_buffer
Xo5  out outb vdd vss  ring_inv
Xo6  outb out vdd vss  ring_inv

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pbias pbias vss  {cwire}
Cw_mc    mc    vss  {cwire}
Cw_n1    n1    vss  {cwire}
Cw_n2    n2    vss  {cwire}
Cw_n3    n3    vss  {cwire}
Cw_b0n   b0n   vss  {cwire}
Cw_b1n   b1n   vss  {cwire}
Cw_b2n   b2n   vss  {cwire}
Cw_b3n   b3n   vss  {cwire}
Cw_u1    u1    vss  {cwire}
Cw_u3    u3    vss  {cwire}
Cw_s1n   s1n   vss  {cwire}
Cw_s2n   s2n   vss  {cwire}
Cw_s3n   s3n   vss  {cwire}
Cw_s5n   s5n   vss  {cwire}
Cw_s6n   s6n   vss  {cwire}
Cw_s7n   s7n   vss  {cwire}
Cw_t1    t1    vss  {cwire}
Cw_t2    t2    vss  {cwire}
Cw_t3    t3    vss  {cwire}
Cw_t4    t4    vss  {cwire}
Cw_t5    t5    vss  {cwire}
Cw_t6    t6    vss  {cwire}
Cw_t7    t7    vss  {cwire}
Cw_t8    t8    vss  {cwire}
Cw_t9    t9    vss  {cwire}
Cw_t10   t10   vss  {cwire}
Cw_t11   t11   vss  {cwire}
Cw_t12   t12   vss  {cwire}
Cw_t13   t13   vss  {cwire}
Cw_t14   t14   vss  {cwire}
Cw_t15   t15   vss  {cwire}
Cw_a     a     vss  {cwire}
Cw_c     c     vss  {cwire}
Cw_out   out   vss  {cwire}
Cw_outb  outb  vss  {cwire}

.ends ring
