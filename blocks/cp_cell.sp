* ----------------------------------------------------------------------------
* cp_cell.sp   steered unit pump cell with standby current
* ----------------------------------------------------------------------------

.subckt cp_cell up upb dn dnb en stby out dump vbp vbn vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------

* stby is not used, because the sources stay biased in standby.
Nenb1    enb    en     vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nenb2    enb    en     vss   vss  nmos_lvt l=20n nfin=1 ; static

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* upb and dn are not used here. Each out switch is one gate from up or dnb,
* and its dump switch is driven by the complement of the out switch's gate,
* so an idle source sees the same switch whether its cell is enabled or not
* and nothing on su, sd or nbias moves at a gear step.

* upgate = NAND(up, en)
Nug1     upgate  up     vdd   vdd  pmos_lvt l=20n nfin=6 ; 48-fin switch gate
Nug2     upgate  en     vdd   vdd  pmos_lvt l=20n nfin=6 ; 48-fin switch gate
Nug3     upgate  up     ug    vss  nmos_lvt l=20n nfin=6 ; 48-fin switch gate
Nug4     ug      en     vss   vss  nmos_lvt l=20n nfin=6 ; 48-fin switch gate

* dngate = NOR(dnb, enb)
Ndg1     dg      dnb    vdd   vdd  pmos_lvt l=20n nfin=8 ; 36-fin switch gate
Ndg2     dngate  enb    dg    vdd  pmos_lvt l=20n nfin=8 ; 36-fin switch gate
Ndg3     dngate  dnb    vss   vss  nmos_lvt l=20n nfin=4 ; 36-fin switch gate
Ndg4     dngate  enb    vss   vss  nmos_lvt l=20n nfin=4 ; 36-fin switch gate

* dump switch gates
Nud1     updump  upgate vdd   vdd  pmos_lvt l=20n nfin=6 ; 48-fin switch gate
Nud2     updump  upgate vss   vss  nmos_lvt l=20n nfin=6 ; 48-fin switch gate
Ndd1     dndump  dngate vdd   vdd  pmos_lvt l=20n nfin=8 ; 36-fin switch gate
Ndd2     dndump  dngate vss   vss  nmos_lvt l=20n nfin=4 ; 36-fin switch gate

* ----------------------------------------------------------------------------
* UP source
* ----------------------------------------------------------------------------
* The sources stay biased in standby and through every gear, with their
* current steered into dump, so a wake or a gear step moves no gate. Each
* source's drain carries any difference between dump and vctrl into vctrl
* at every pulse (about 0.8 ps of static phase a millivolt), which is why
* the sources have no more fins.

Nupsrc   su     vbp    vdd   vdd  pmos_lvt l=100n nfin=1024 ; trades mismatch against drain charge
Nupout   out    upgate su    vdd  pmos_lvt l=20n nfin=48 ; 10 mV drop at 30 uA
Nupdump  dump   updump su    vdd  pmos_lvt l=20n nfin=48 ; same drop as Nupout

* ----------------------------------------------------------------------------
* DN sink
* ----------------------------------------------------------------------------

Ndnsrc   sd     vbn    vss   vss  nmos_lvt l=100n nfin=1024 ; trades mismatch against drain charge
Ndnout   out    dngate sd    vss  nmos_lvt l=20n nfin=36 ; 10 mV drop at 30 uA
Ndndump  dump   dndump sd    vss  nmos_lvt l=20n nfin=36 ; same drop as Ndnout

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_enb     enb     vss {cwire}
Cw_upgate  upgate  vss {cwire}
Cw_ug      ug      vss {cwire}
Cw_dngate  dngate  vss {cwire}
Cw_dg      dg      vss {cwire}
Cw_updump  updump  vss {cwire}
Cw_dndump  dndump  vss {cwire}
Cw_su      su      vss {cwire}
Cw_sd      sd      vss {cwire}
Cw_out     out     vss {cwire}
Cw_dump    dump    vss {cwire}

.ends cp_cell
