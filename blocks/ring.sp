* ----------------------------------------------------------------------------
* ring.sp   current-starved ring with decoded band bank
* ----------------------------------------------------------------------------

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
* stage has the same stack and load. The tuning devices take their gates from
* the bias mirror, whose current rises close to linearly over the whole
* control window. The floor devices, gates at the rails, set the frequency
* at vctrl = 0.
.subckt ring_stage in en y nbias pbias vctrl vdd vss
Npa  y   in    vp   vdd  pmos_lvt l=40n nfin=432  ; ring power near 3.6 mW at tt
Npb  y   en    vp   vdd  pmos_lvt l=40n nfin=432  ; holds y high when en is low
Nna  y   in    mid  vss  nmos_lvt l=40n nfin=864  ; stack of two, doubled
Nnb  mid en    vn   vss  nmos_lvt l=40n nfin=864  ; stack of two, doubled
Nnc  vn  nbias vss  vss  nmos_lvt l=40n nfin=420  ; mirrored tuning path, 0.66 of the starving width
Nnd  vn  vctrl vss  vss  nmos_lvt l=40n nfin=40   ; direct path, lifts the gain near the window top
Nno  vn  vdd   vss  vss  nmos_lvt l=40n nfin=180  ; always-on floor
Npc  vp  pbias vdd  vdd  pmos_lvt l=40n nfin=420  ; mirrored tuning path
Npo  vp  vss   vdd  vdd  pmos_lvt l=40n nfin=180  ; always-on floor
Cw_mid mid vss  {cwire}
Cw_vn  vn  vss  {cwire}
Cw_vp  vp  vss  {cwire}
.ends ring_stage

* ----------------------------------------------------------------------------
* Band bank of one stage
* ----------------------------------------------------------------------------
* Every capacitor is the gate of a long device, so the bank follows the device
* corner rather than the ideal passives. Its charge over a swing falls with
* the slow corner's higher threshold and lower supply, which offsets part of
* the slow corner's weaker drive. An off cell's channel is held at vdd by a
* high-value resistor, so its gate never inverts as y swings.
*
* Cell j has 191 x 1.0408^(j-1) fins. The ring's frequency falls as the node
* load to the power 1.2, so that ratio gives steps of 5% in frequency.
.subckt ring_bank y t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vdd vss
Nc1  b1   y    b1   b1   nmos_lvt l=80n nfin=191  ; first step, 5% of band 0
N1   b1   t1   vss  vss  nmos_lvt l=20n nfin=46   ; Ron times cell near 2 ps
R1   b1   vdd  {400k*rscale}
Nc2  b2   y    b2   b2   nmos_lvt l=80n nfin=199  ; 1.0408 x cell 1, constant step
N2   b2   t2   vss  vss  nmos_lvt l=20n nfin=48   ; Ron times cell near 2 ps
R2   b2   vdd  {400k*rscale}
Nc3  b3   y    b3   b3   nmos_lvt l=80n nfin=207  ; 1.0408 x cell 2, constant step
N3   b3   t3   vss  vss  nmos_lvt l=20n nfin=50   ; Ron times cell near 2 ps
R3   b3   vdd  {400k*rscale}
Nc4  b4   y    b4   b4   nmos_lvt l=80n nfin=215  ; 1.0408 x cell 3, constant step
N4   b4   t4   vss  vss  nmos_lvt l=20n nfin=52   ; Ron times cell near 2 ps
R4   b4   vdd  {400k*rscale}
Nc5  b5   y    b5   b5   nmos_lvt l=80n nfin=224  ; 1.0408 x cell 4, constant step
N5   b5   t5   vss  vss  nmos_lvt l=20n nfin=54   ; Ron times cell near 2 ps
R5   b5   vdd  {400k*rscale}
Nc6  b6   y    b6   b6   nmos_lvt l=80n nfin=233  ; 1.0408 x cell 5, constant step
N6   b6   t6   vss  vss  nmos_lvt l=20n nfin=56   ; Ron times cell near 2 ps
R6   b6   vdd  {400k*rscale}
Nc7  b7   y    b7   b7   nmos_lvt l=80n nfin=243  ; 1.0408 x cell 6, constant step
N7   b7   t7   vss  vss  nmos_lvt l=20n nfin=58   ; Ron times cell near 2 ps
R7   b7   vdd  {400k*rscale}
Nc8  b8   y    b8   b8   nmos_lvt l=80n nfin=253  ; 1.0408 x cell 7, constant step
N8   b8   t8   vss  vss  nmos_lvt l=20n nfin=61   ; Ron times cell near 2 ps
R8   b8   vdd  {400k*rscale}
Nc9  b9   y    b9   b9   nmos_lvt l=80n nfin=263  ; 1.0408 x cell 8, constant step
N9   b9   t9   vss  vss  nmos_lvt l=20n nfin=63   ; Ron times cell near 2 ps
R9   b9   vdd  {400k*rscale}
Nc10 b10  y    b10  b10  nmos_lvt l=80n nfin=274  ; 1.0408 x cell 9, constant step
N10  b10  t10  vss  vss  nmos_lvt l=20n nfin=66   ; Ron times cell near 2 ps
R10  b10  vdd  {400k*rscale}
Nc11 b11  y    b11  b11  nmos_lvt l=80n nfin=285  ; 1.0408 x cell 10, constant step
N11  b11  t11  vss  vss  nmos_lvt l=20n nfin=68   ; Ron times cell near 2 ps
R11  b11  vdd  {400k*rscale}
Nc12 b12  y    b12  b12  nmos_lvt l=80n nfin=297  ; 1.0408 x cell 11, constant step
N12  b12  t12  vss  vss  nmos_lvt l=20n nfin=71   ; Ron times cell near 2 ps
R12  b12  vdd  {400k*rscale}
Nc13 b13  y    b13  b13  nmos_lvt l=80n nfin=309  ; 1.0408 x cell 12, constant step
N13  b13  t13  vss  vss  nmos_lvt l=20n nfin=74   ; Ron times cell near 2 ps
R13  b13  vdd  {400k*rscale}
Nc14 b14  y    b14  b14  nmos_lvt l=80n nfin=321  ; 1.0408 x cell 13, constant step
N14  b14  t14  vss  vss  nmos_lvt l=20n nfin=77   ; Ron times cell near 2 ps
R14  b14  vdd  {400k*rscale}
Nc15 b15  y    b15  b15  nmos_lvt l=80n nfin=334  ; 1.0408 x cell 14, constant step
N15  b15  t15  vss  vss  nmos_lvt l=20n nfin=80   ; Ron times cell near 2 ps
R15  b15  vdd  {400k*rscale}
Nfix vss  y    vss  vss  nmos_lvt l=80n nfin=1200 ; fixed load, band 0 near 6.4 GHz at ss
Cw_b1  b1   vss  {cwire}
Cw_b2  b2   vss  {cwire}
Cw_b3  b3   vss  {cwire}
Cw_b4  b4   vss  {cwire}
Cw_b5  b5   vss  {cwire}
Cw_b6  b6   vss  {cwire}
Cw_b7  b7   vss  {cwire}
Cw_b8  b8   vss  {cwire}
Cw_b9  b9   vss  {cwire}
Cw_b10 b10  vss  {cwire}
Cw_b11 b11  vss  {cwire}
Cw_b12 b12  vss  {cwire}
Cw_b13 b13  vss  {cwire}
Cw_b14 b14  vss  {cwire}
Cw_b15 b15  vss  {cwire}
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
* The mirror's current is a fixed sink plus an nmos path that gains above its
* threshold, less a pmos path that gains below vdd less its threshold. The
* two paths meet near Vpre, so the current rises over the whole window where
* a single nmos gate is flat below about 0.3 V. Each path is degenerated by a
* resistor, which holds the spread of the tuning gain from ss to ff near 7%.
Nmc  pbias vctrl mc   vss  nmos_lvt l=20n nfin=140  ; rising path, short for a lower threshold
Nme  mc    en    mr   vss  nmos_lvt l=40n nfin=280  ; no mirror current in standby
Rm   mr    vss   {300*rscale}                       ; degeneration, gain over corners
Nmv  pbias vctrl mq   vdd  pmos_lvt l=20n nfin=14   ; falling path, gains at the window's low end
Rp   mp    mq    {300*rscale}                       ; degeneration, gain over corners
Nmf  mp    enb   vdd  vdd  pmos_lvt l=40n nfin=28   ; no mirror current in standby
Nmk  pbias en    vss  vss  nmos_lvt l=40n nfin=16   ; fixed sink, above the pmos path at vctrl = 0
Nmp  pbias pbias vdd  vdd  pmos_lvt l=40n nfin=98   ; 1:4.3 to the pmos tuning paths
Nmq  nbias pbias vdd  vdd  pmos_lvt l=40n nfin=98   ; copy for the nmos side
Nmd  nbias nbias vss  vss  nmos_lvt l=40n nfin=98   ; 1:4.3 to the nmos tuning paths
Xien en    enb   vdd  vss  ring_inv

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
Xs1  n3  en   n1  nbias pbias vctrl vdd vss  ring_stage
Xs2  n1  vdd  n2  nbias pbias vctrl vdd vss  ring_stage
Xs3  n2  vdd  n3  nbias pbias vctrl vdd vss  ring_stage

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
Cw_nbias nbias vss  {cwire}
Cw_mc    mc    vss  {cwire}
Cw_mr    mr    vss  {cwire}
Cw_mp    mp    vss  {cwire}
Cw_mq    mq    vss  {cwire}
Cw_enb   enb   vss  {cwire}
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
