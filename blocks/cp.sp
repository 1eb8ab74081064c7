* ----------------------------------------------------------------------------
* cp.sp   geared 16-cell charge pump with dump buffer
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb gear1 gear0 force1 force0 freeze stby out vbp vbn vdd vss

* ----------------------------------------------------------------------------
* Force and switch drive
* ----------------------------------------------------------------------------
* upi = up or force1 and dnbi = not (dn or force0), each two gates from the
* detector. The first gate's output gives the cells their upb and dn.

Nf0b1   force0b force0  vdd   vdd  pmos_lvt l=20n nfin=1  ; static
Nf0b2   force0b force0  vss   vss  nmos_lvt l=20n nfin=1  ; static

Nuf1    uf      up      vdd   vdd  pmos_lvt l=20n nfin=8  ; NOR, series pair doubled
Nuf2    upbi    force1  uf    vdd  pmos_lvt l=20n nfin=8  ; NOR, series pair doubled
Nuf3    upbi    up      vss   vss  nmos_lvt l=20n nfin=4  ; NOR, drives the 16-fin inverter
Nuf4    upbi    force1  vss   vss  nmos_lvt l=20n nfin=4  ; NOR, drives the 16-fin inverter
Nui1    upi     upbi    vdd   vdd  pmos_lvt l=20n nfin=16 ; 16 cells, 352 gate fins
Nui2    upi     upbi    vss   vss  nmos_lvt l=20n nfin=16 ; 16 cells, 352 gate fins

Ndf1    dni     dnb     vdd   vdd  pmos_lvt l=20n nfin=4  ; NAND, drives the 16-fin inverter
Ndf2    dni     force0b vdd   vdd  pmos_lvt l=20n nfin=4  ; NAND, drives the 16-fin inverter
Ndf3    dni     dnb     df    vss  nmos_lvt l=20n nfin=8  ; NAND, series pair doubled
Ndf4    df      force0b vss   vss  nmos_lvt l=20n nfin=8  ; NAND, series pair doubled
Ndi1    dnbi    dni     vdd   vdd  pmos_lvt l=20n nfin=16 ; 16 cells, 320 gate fins
Ndi2    dnbi    dni     vss   vss  nmos_lvt l=20n nfin=16 ; 16 cells, 320 gate fins

* ----------------------------------------------------------------------------
* Gear decode
* ----------------------------------------------------------------------------
* Cell 0 is enabled unless frozen. Cells 1 to 3 run in gears 1 and 2
* (gear1 low), cells 4 to 15 in gear 1 alone (both bits low).

Nen0a   en0     freeze  vdd   vdd  pmos_lvt l=20n nfin=1  ; static
Nen0b   en0     freeze  vss   vss  nmos_lvt l=20n nfin=1  ; static

Nena1   ea      freeze  vdd   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nena2   ena     gear1   ea    vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nena3   ena     freeze  vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nena4   ena     gear1   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR

Nenb1   eb1     freeze  vdd   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nenb2   eb2     gear1   eb1   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nenb3   enb     gear0   eb2   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nenb4   enb     freeze  vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nenb5   enb     gear1   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nenb6   enb     gear0   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR



* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

Xcell0   upi upbi dni dnbi en0 stby  out dump vbp nbias vdd vss cp_cell
Xcell1   upi upbi dni dnbi ena stby  out dump vbp nbias vdd vss cp_cell
Xcell2   upi upbi dni dnbi ena stby  out dump vbp nbias vdd vss cp_cell
Xcell3   upi upbi dni dnbi ena stby  out dump vbp nbias vdd vss cp_cell
Xcell4   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell5   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell6   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell7   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell8   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell9   upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell10  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell11  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell12  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell13  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell14  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell
Xcell15  upi upbi dni dnbi enb stby  out dump vbp nbias vdd vss cp_cell

* ----------------------------------------------------------------------------
* Dump balance
* ----------------------------------------------------------------------------
* Every idle source, enabled or not, is steered into dump, so dump settles
* where the UP and DN currents of all 16 cells are equal. The OTA compares
* dump with vctrl and moves the sinks' gate (nbias) until dump sits at
* vctrl, which matches DN to UP at the control voltage over the whole
* window. Its p-input pair in weak inversion reaches the window's top at
* every corner. Cbal sets the dominant pole. A zero in series with it damps
* the loop but lets nbias follow each cycle, which moves the static phase
* with the gear.

Nbal1   tp      vbp     vdd   vdd  pmos_lvt l=100n nfin=256  ; Iunit/4 tail, mirrors vbp
Nbal2   pa      dump    tp    vdd  pmos_lvt l=100n nfin=1024 ; offset sigma 0.9 mV, low Vsg
Nbal3   nbias   out     tp    vdd  pmos_lvt l=100n nfin=1024 ; offset sigma 0.9 mV, low Vsg
Nbal4   pa      pa      vss   vss  nmos_lvt l=100n nfin=128  ; density of vbn, so pa sits at nbias
Nbal5   nbias   pa      vss   vss  nmos_lvt l=100n nfin=128  ; density of vbn, so pa sits at nbias

Rbal    nbias   vbn     {20meg*rscale} ; holds nbias near vbn, high DC gain
Cbal    nbias   vss     {30p*cscale}   ; dominant pole

* forced half
* While force holds cell 0's UP or DN on vctrl, its other half still runs
* into dump. A spare source of the same size stands in for the missing half,
* so the balance does not move DN by one cell in sixteen during the trim.
Nf1b1   force1b force1  vdd   vdd  pmos_lvt l=20n  nfin=1    ; static
Nf1b2   force1b force1  vss   vss  nmos_lvt l=20n  nfin=1    ; static
Nspup   spu     vbp     vdd   vdd  pmos_lvt l=100n nfin=1024 ; same as the cell's UP source
Nspupsw dump    force1b spu   vdd  pmos_lvt l=20n  nfin=48   ; same as the cell's switch
Nspdn   spd     nbias   vss   vss  nmos_lvt l=100n nfin=1024 ; same as the cell's DN sink
Nspdnsw dump    force0  spd   vss  nmos_lvt l=20n  nfin=36   ; same as the cell's switch

Cdump   dump    vss     {10p*cscale} ; 5 to 8 mV for 100 ps of UP alone in gear 1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_force0b force0b vss {cwire}
Cw_uf      uf      vss {cwire}
Cw_upbi    upbi    vss {cwire}
Cw_upi     upi     vss {cwire}
Cw_df      df      vss {cwire}
Cw_dni     dni     vss {cwire}
Cw_dnbi    dnbi    vss {cwire}
Cw_en0     en0     vss {cwire}
Cw_ea      ea      vss {cwire}
Cw_ena     ena     vss {cwire}
Cw_eb1     eb1     vss {cwire}
Cw_eb2     eb2     vss {cwire}
Cw_enb     enb     vss {cwire}
Cw_tp      tp      vss {cwire}
Cw_pa      pa      vss {cwire}
Cw_dump    dump    vss {cwire}
Cw_nbias   nbias   vss {cwire}
Cw_force1b force1b vss {cwire}
Cw_spu     spu     vss {cwire}
Cw_spd     spd     vss {cwire}

.ends cp
