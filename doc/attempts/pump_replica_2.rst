.. ----------------------------------------------------------------------------
.. pump_replica_2.rst   a 16-cell replica and a separate dump buffer
.. ----------------------------------------------------------------------------

=================================================================
pump_rework, attempt 2 after the withdrawal: a 16-cell replica
=================================================================

1 Changes
=========

Branch pump-replica of this session, not merged. From attempt
pump_replica_1, whose blocks were lost with its branch and were written
again from its record:

- the cells keep the steered cell of note 16 with 2048-fin UP and DN
  sources at 100 nm, kept biased in standby; the bias block's vbp and vbn
  diodes are the same device, and its stby input is not used;
- the replica of the cells' source and sink is 16 cells' size, so its
  threshold sigma is a quarter of one cell's (design failure note 20.2);
- the balance OTA's zero, 1 kOhm in series with Cbal, damps the ringing of
  note 20.3, and 100 kOhm with 200 fF filter its vctrl input;
- the dump buffer is a unity-gain p-input OTA with a tail of four unit
  currents, and Cdump is 30 pF (10 pF in the first runs, note 20.6);
- benches/fit_pump.sp drives its code, gear and force bits from plain
  sources (note 20.8), and the bias bench senses with the pump's source
  device in 20 ns code slots (note 20.7);
- the loop bench adds the worst change of static phase between adjacent
  gears over the pump bench's 20 seeds to each gear step's own move.

The pump's parent block of the trial, as run:

.. code-block:: text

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
   * Replica balance
   * ----------------------------------------------------------------------------
   * A replica of the cells' source and sink at 16 times their size, with both
   * switches held on, meets at rep, which no pulse and no gear step reaches.
   * Its size sets the match of the 16 cells' DN to their UP (threshold sigma
   * 0.16 mV, a quarter of one cell's). The OTA moves the sinks'
   * shared gate nbias until rep sits at vctrl, so DN matches UP at the control
   * voltage over the whole window. The loop holds two slow nodes, nbias on
   * Cbal and rep on the replica's own output resistance, so Rbz in series with
   * Cbal adds a zero that damps it: a 50 mV step of vctrl settles in about
   * 100 ns, set by the input filter, instead of ringing at 25 MHz. Rf and Cf filter the OTA's vctrl input,
   * so the pulses' ripple on vctrl does not reach nbias through that zero. Its
   * p-input pair in weak inversion reaches the window's top at every corner.

   Nrepu   ru      vbp     vdd   vdd  pmos_lvt l=100n nfin=32768 ; 16 of the cell's UP source
   Nrepus  rep     vss     ru    vdd  pmos_lvt l=20n  nfin=768   ; 16 of the cell's switch, held on
   Nrepd   rd      nbias   vss   vss  nmos_lvt l=100n nfin=32768 ; 16 of the cell's DN sink
   Nrepds  rep     vdd     rd    vss  nmos_lvt l=20n  nfin=576   ; 16 of the cell's switch, held on

   Nbal1   tp      vbp     vdd   vdd  pmos_lvt l=100n nfin=512  ; Iunit/4 tail, mirrors vbp
   Nbal2   pa      rep     tp    vdd  pmos_lvt l=100n nfin=1024 ; offset sigma about 1 mV, low Vsg
   Nbal3   nbias   vref    tp    vdd  pmos_lvt l=100n nfin=1024 ; offset sigma about 1 mV, low Vsg
   Nbal4   pa      pa      vss   vss  nmos_lvt l=100n nfin=128  ; mirror load, density near vbn's
   Nbal5   nbias   pa      vss   vss  nmos_lvt l=100n nfin=128  ; mirror load, density near vbn's

   Rbal    nbias   vbn     {20meg*rscale} ; holds nbias near vbn, high DC gain
   Cbal    nbias   nbz     {30p*cscale}   ; dominant pole, far below the loop's bandwidth
   Rbz     nbz     vss     {1k*rscale}    ; zero near the rep pole, damping about 0.7
   Rf      out     vref    {100k*rscale}  ; with Cf and Nbal3's gate, about 50 ns
   Cf      vref    vss     {200f*cscale}  ; keeps each cycle's ripple off nbias

   * ----------------------------------------------------------------------------
   * Dump buffer
   * ----------------------------------------------------------------------------
   * Every idle source, enabled or not, is steered into dump. The replica
   * balance matches their currents, so the buffer carries at rest only the
   * cells' mismatch, which sets dump's error as that current over its gm, and
   * a gear-1 pulse's 16 unit currents for the pulse's width, which Cdump
   * takes. A unity-gain p-input OTA with a tail of four unit currents holds
   * dump at vctrl. A tail of 8 or 16 unit currents lowers the cells' share of
   * dump's error, but its input pair loads vctrl and slows dump after a wake
   * (first pulse 8 to 15% short of a settled one at tt).

   Nbuf1   tb      vbp     vdd   vdd  pmos_lvt l=100n nfin=8192 ; four unit currents, mirrors vbp
   Nbuf2   pb      out     tb    vdd  pmos_lvt l=40n  nfin=4096 ; weak inversion, gm about 1.6 mS, 0.1 pF on vctrl
   Nbuf3   dump    dump    tb    vdd  pmos_lvt l=40n  nfin=4096 ; weak inversion, gm about 1.6 mS
   Nbuf4   pb      pb      vss   vss  nmos_lvt l=40n  nfin=256  ; mirror load
   Nbuf5   dump    pb      vss   vss  nmos_lvt l=40n  nfin=256  ; mirror load

   * forced half
   * While force holds cell 0's UP or DN on vctrl, its other half still runs
   * into dump. A spare source of the same size stands in for the missing half,
   * so the buffer does not carry one unit current during the trim.
   Nf1b1   force1b force1  vdd   vdd  pmos_lvt l=20n  nfin=1    ; static
   Nf1b2   force1b force1  vss   vss  nmos_lvt l=20n  nfin=1    ; static
   Nspup   spu     vbp     vdd   vdd  pmos_lvt l=100n nfin=2048 ; same as the cell's UP source
   Nspupsw dump    force1b spu   vdd  pmos_lvt l=20n  nfin=48   ; same as the cell's switch
   Nspdn   spd     nbias   vss   vss  nmos_lvt l=100n nfin=2048 ; same as the cell's DN sink
   Nspdnsw dump    force0  spd   vss  nmos_lvt l=20n  nfin=36   ; same as the cell's switch

   Cdump   dump    vss     {30p*cscale} ; 1.6 mV for 100 ps of UP alone in gear 1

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
   Cw_ru      ru      vss {cwire}
   Cw_rd      rd      vss {cwire}
   Cw_rep     rep     vss {cwire}
   Cw_vref    vref    vss {cwire}
   Cw_nbz     nbz     vss {cwire}
   Cw_tp      tp      vss {cwire}
   Cw_pa      pa      vss {cwire}
   Cw_tb      tb      vss {cwire}
   Cw_pb      pb      vss {cwire}
   Cw_dump    dump    vss {cwire}
   Cw_nbias   nbias   vss {cwire}
   Cw_force1b force1b vss {cwire}
   Cw_spu     spu     vss {cwire}
   Cw_spd     spd     vss {cwire}

   .ends cp

2 Runs
======

Schematic. Pump bench (benches/pump_*.sp through the bench's own
functions, seven or two ngspice runs at a time in place of two, outside
signoff, scratch folders), corner headers of signoff:

=================================  ========  ========  ========
Figure, Cdump 10 pF                tt        ss        ff
=================================  ========  ========  ========
step_mismatch_ps (gear 1 to 2)     5.24      4.59      6.33
step23_mismatch_ps                 3.46      3.57      3.32
static_phase_ps (20 seeds)         18.5      20.4      21.0
updn_window_pct                    0.028     0.103     0.030
standby_pct                        99.9      99.9      99.9
dump_error_mv                      31.4      32.0      43.4
wake_kick_pct                      1.7       4.7       5.6
spur_dbc                           -73.2     -72.0     -66.2
=================================  ========  ========  ========

With Cdump at 30 pF the same bench printed wake_kick_pct = 6.2, 12.1 and
0.8 at tt, ss and ff, step_mismatch_ps = 5.12, 3.46 and 6.36, and
dump_error_mv = 28.6, 29.6 and 39.9; the wake decks alone gave 1.8, 7.6 and
4.1% with 15 pF and 3.7, 9.6 and 2.6% with 20 pF.

Loop bench at tt (`make loop CORNER=tt`, that is `signoff sim
signoff/maplock.toml loop --corner tt`, Cdump 30 pF): lock_ns = 88,
step12_move_ps = 12.41, step23_move_ps = 0.77, step_phase_ps = 17.53 with
the seeds' 5.12 and 3.38 ps, agree_settle_pct = 44.0, agree_check_pct =
2.1, count and correction errors 0, flags_in_lock 0, power_mw = 4.85,
loop_cpu_minutes = 30.3 (the pump bench's seeds ran beside it).

3 Outcome
=========

Not merged. The pump met updn_window and standby_current at the three
corners and brought the seeds' static phase from 271 to 464 ps down to 17
to 21 ps (stretch_static_phase met at every corner on the pump bench), but
wake_kick, met with the pump of 44b180d, went over its 5% at ff with a
10 pF Cdump and at tt and ss with 15 to 30 pF, and in the loop the
gear-1 to gear-2 move grew to 12.41 ps at tt, so gear_step (17.53 ps with
the seeds) and model_agreement (44.0%) would fail. The pump of 44b180d
stands.
