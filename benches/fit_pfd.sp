* maplock detector fit, reset pulse and delay with aligned inputs
* ----------------------------------------------------------------------------
* fit_pfd.sp   detector reset width and reference delay
* ----------------------------------------------------------------------------

.param clear_off = 0.3n
.param first     = 0.6n
.param edge      = 30p
.param stop      = 1n

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vvdd    vdd      0  {vdd}
Vclear  s_clear  0  PWL(0 {vdd} {clear_off} {vdd} {clear_off+edge} 0)
Rclear  s_clear  clear  1k
Vgear1  gear1    0  0
Vgear0  gear0    0  0
Vtrim3  trim3    0  {vdd}
Vtrim2  trim2    0  0
Vtrim1  trim1    0  0
Vtrim0  trim0    0  0

* ----------------------------------------------------------------------------
* Aligned reference and divided clocks
* ----------------------------------------------------------------------------
* Each source falls at first, so its kit inverter gives a rising edge there.
Vref    s_ref    0  PWL(0 {vdd} {first-edge/2} {vdd} {first+edge/2} 0)
Nrefp   ref      s_ref  vdd  vdd  pmos_lvt l=20n nfin=2
Nrefn   ref      s_ref  0    0    nmos_lvt l=20n nfin=2
Cref    ref      0  {cwire}
Vdiv    s_div    0  PWL(0 {vdd} {first-edge/2} {vdd} {first+edge/2} 0)
Ndivp   div      s_div  vdd  vdd  pmos_lvt l=20n nfin=2
Ndivn   div      s_div  0    0    nmos_lvt l=20n nfin=2
Cdiv    div      0  {cwire}

* ----------------------------------------------------------------------------
* Detector with the pump as its load
* ----------------------------------------------------------------------------
Xpfd    ref div clear up upb dn dnb freeze_req wide vdd 0                  pfd
Xbias   0 trim3 trim2 trim1 trim0 vbp vbn vdd 0                            bias
Xcp     up upb dn dnb gear1 gear0 0 0 0 0 vctrl vbp vbn vdd 0              cp
Vctrl   vctrl    0  {vdd/2}

* The first Newton pass can settle the detector and bias in a state from
* which gmin stepping fails at the fast corner, so noopiter skips it.
.option method=trap noopiter
.tran 1p {stop} 0 2p
.save v(ref) v(up) v(dn)

.control
set num_threads=1
run
wrdata fit_pfd.txt v(ref) v(up) v(dn)
.endc
.end
