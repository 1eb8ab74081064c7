* ----------------------------------------------------------------------------
* cp_cell.sp   steered unit pump cell with standby current
* ----------------------------------------------------------------------------

.subckt cp_cell up upb dn dnb en stby out dump vbp vbn vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------

Nenb1    enb    en     vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nenb2    enb    en     vss   vss  nmos_lvt l=20n nfin=1 ; static
Nstbyb1  stbyb  stby   vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nstbyb2  stbyb  stby   vss   vss  nmos_lvt l=20n nfin=1 ; static

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* upb and dn are not used here. Each out switch is one gate from up or dnb,
* and each dump switch is driven straight from that input, so it opens one
* gate delay before the out switch closes.

* upgate = NAND(up, en)
Nug1     upgate  up     vdd   vdd  pmos_lvt l=20n nfin=3 ; 16-fin switch gate
Nug2     upgate  en     vdd   vdd  pmos_lvt l=20n nfin=3 ; 16-fin switch gate
Nug3     upgate  up     ug    vss  nmos_lvt l=20n nfin=3 ; 16-fin switch gate
Nug4     ug      en     vss   vss  nmos_lvt l=20n nfin=3 ; 16-fin switch gate

* dngate = NOR(dnb, enb)
Ndg1     dg      dnb    vdd   vdd  pmos_lvt l=20n nfin=4 ; 12-fin switch gate
Ndg2     dngate  enb    dg    vdd  pmos_lvt l=20n nfin=4 ; 12-fin switch gate
Ndg3     dngate  dnb    vss   vss  nmos_lvt l=20n nfin=2 ; 12-fin switch gate
Ndg4     dngate  enb    vss   vss  nmos_lvt l=20n nfin=2 ; 12-fin switch gate

* ----------------------------------------------------------------------------
* UP source
* ----------------------------------------------------------------------------
* In standby the source gate is cut from vbp and lifted to about one nmos
* threshold below vdd, which leaves a current of about 1 uA flowing into
* dump. The cell then rejoins from a biased state.

Nupsrc   su     upbias vdd   vdd  pmos_lvt l=40n nfin=8  ; same device as the vbp diode
Nuplink  upbias stbyb  vbp   vss  nmos_lvt l=20n nfin=1  ; gate only, no DC current
Nuplift  upbias stby   vdd   vss  nmos_lvt l=20n nfin=1  ; standby, source follower
Nupout   out    upgate su    vdd  pmos_lvt l=20n nfin=16 ; 30 mV drop at the window top
Nupdump1 dump   up     su    vdd  pmos_lvt l=20n nfin=16 ; same drop as Nupout
Nupdump2 dump   en     su    vdd  pmos_lvt l=20n nfin=4  ; static, cell off

* ----------------------------------------------------------------------------
* DN sink
* ----------------------------------------------------------------------------

Ndnsrc   sd     dnbias vss   vss  nmos_lvt l=40n nfin=8  ; same device as the vbn diode
Ndnlink  dnbias stbyb  vbn   vss  nmos_lvt l=20n nfin=1  ; gate only, no DC current
Ndndrop  dnbias stbyb  vss   vdd  pmos_lvt l=20n nfin=1  ; standby, source follower
Ndnout   out    dngate sd    vss  nmos_lvt l=20n nfin=12 ; 30 mV drop at the window bottom
Ndndump1 dump   dnb    sd    vss  nmos_lvt l=20n nfin=12 ; same drop as Ndnout
Ndndump2 dump   enb    sd    vss  nmos_lvt l=20n nfin=4  ; static, cell off

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_enb     enb     vss {cwire}
Cw_stbyb   stbyb   vss {cwire}
Cw_upgate  upgate  vss {cwire}
Cw_ug      ug      vss {cwire}
Cw_dngate  dngate  vss {cwire}
Cw_dg      dg      vss {cwire}
Cw_su      su      vss {cwire}
Cw_upbias  upbias  vss {cwire}
Cw_sd      sd      vss {cwire}
Cw_dnbias  dnbias  vss {cwire}
Cw_out     out     vss {cwire}
Cw_dump    dump    vss {cwire}

.ends cp_cell
