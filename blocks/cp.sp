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
* (gear1 low), cells 4 to 15 in gear 1 alone (both bits low). A cell that
* is not enabled by its gear is also put in standby.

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

Nsta1   sa      stby    vdd   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nsta2   stan    gear1   sa    vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nsta3   stan    stby    vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nsta4   stan    gear1   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nsta5   stbya   stan    vdd   vdd  pmos_lvt l=20n nfin=1  ; static
Nsta6   stbya   stan    vss   vss  nmos_lvt l=20n nfin=1  ; static

Nstb1   sb1     stby    vdd   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nstb2   sb2     gear1   sb1   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nstb3   stbn    gear0   sb2   vdd  pmos_lvt l=20n nfin=1  ; static NOR
Nstb4   stbn    stby    vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nstb5   stbn    gear1   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nstb6   stbn    gear0   vss   vss  nmos_lvt l=20n nfin=1  ; static NOR
Nstb7   stbyb   stbn    vdd   vdd  pmos_lvt l=20n nfin=1  ; static
Nstb8   stbyb   stbn    vss   vss  nmos_lvt l=20n nfin=1  ; static

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

Xcell0   upi upbi dni dnbi en0 stby  out dump vbp vbn vdd vss cp_cell
Xcell1   upi upbi dni dnbi ena stbya out dump vbp vbn vdd vss cp_cell
Xcell2   upi upbi dni dnbi ena stbya out dump vbp vbn vdd vss cp_cell
Xcell3   upi upbi dni dnbi ena stbya out dump vbp vbn vdd vss cp_cell
Xcell4   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell5   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell6   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell7   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell8   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell9   upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell10  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell11  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell12  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell13  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell14  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell
Xcell15  upi upbi dni dnbi enb stbyb out dump vbp vbn vdd vss cp_cell

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
* Two unity-gain OTAs share the dump node. The n-input pair works in the
* upper half of the window and the p-input pair in the lower half, because
* neither covers 0.2 V to vdd - 0.2 V alone at 0.7 V.

Nbn1    tn      vbn     vss   vss  nmos_lvt l=40n nfin=4  ; 20 uA tail, mirrors vbn
Nbn2    na      out     tn    vss  nmos_lvt l=40n nfin=8  ; weak inversion for headroom
Nbn3    dump    dump    tn    vss  nmos_lvt l=40n nfin=8  ; weak inversion for headroom
Nbn4    na      na      vdd   vdd  pmos_lvt l=40n nfin=4  ; mirror load
Nbn5    dump    na      vdd   vdd  pmos_lvt l=40n nfin=4  ; mirror load

Nbp1    tp      vbp     vdd   vdd  pmos_lvt l=40n nfin=4  ; 20 uA tail, mirrors vbp
Nbp2    pa      out     tp    vdd  pmos_lvt l=40n nfin=8  ; weak inversion for headroom
Nbp3    dump    dump    tp    vdd  pmos_lvt l=40n nfin=8  ; weak inversion for headroom
Nbp4    pa      pa      vss   vss  nmos_lvt l=40n nfin=4  ; mirror load
Nbp5    dump    pa      vss   vss  nmos_lvt l=40n nfin=4  ; mirror load

Cdump   dump    vss     {100f*cscale}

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
Cw_sa      sa      vss {cwire}
Cw_stan    stan    vss {cwire}
Cw_stbya   stbya   vss {cwire}
Cw_sb1     sb1     vss {cwire}
Cw_sb2     sb2     vss {cwire}
Cw_stbn    stbn    vss {cwire}
Cw_stbyb   stbyb   vss {cwire}
Cw_tn      tn      vss {cwire}
Cw_na      na      vss {cwire}
Cw_tp      tp      vss {cwire}
Cw_pa      pa      vss {cwire}
Cw_dump    dump    vss {cwire}

.ends cp
