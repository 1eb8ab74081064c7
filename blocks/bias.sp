* ----------------------------------------------------------------------------
* bias.sp   constant-gm bias with trimmed unit-current outputs
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Control inverter
* ----------------------------------------------------------------------------

.subckt bias_inv in out vdd vss
Np      out in vdd vdd pmos_lvt l=20n nfin=2 ; static control, minimum drive
Nn      out in vss vss nmos_lvt l=20n nfin=2 ; static control, minimum drive
Cw_out  out vss {cwire}
.ends bias_inv

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.subckt bias stby trim3 trim2 trim1 trim0 vbp vbn vdd vss

* control inverters
Xstby     stby   stby_n   vdd vss bias_inv
Xtrim3    trim3  trim3_n  vdd vss bias_inv
Xtrim2    trim2  trim2_n  vdd vss bias_inv
Xtrim1    trim1  trim1_n  vdd vss bias_inv
Xtrim0    trim0  trim0_n  vdd vss bias_inv

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------

Ncore1    gate_n    gate_n    vss       vss nmos_lvt l=80n  nfin=4  ; long for output resistance
Ncore2    gate_p    gate_n    source    vss nmos_lvt l=80n  nfin=32 ; K = 8 against Ncore1
Ncore3    gate_n    gate_p    vdd       vdd pmos_lvt l=80n  nfin=8  ; 1:1 mirror, about 10 uA
Ncore4    gate_p    gate_p    vdd       vdd pmos_lvt l=80n  nfin=8  ; 1:1 mirror, about 10 uA
Rcore     source    vss       {10.3k*rscale}

* start-up
* The kick inverter reads gate_n, so its pull-up is almost off once the core
* runs. The kick node then sits below 10 mV at every corner.
Nstart1   kick      gate_n    vdd       vdd pmos_lvt l=200n nfin=1  ; weak pull-up
Nstart2   kick      gate_n    vss       vss nmos_lvt l=20n  nfin=2  ; overrides the pull-up at 0.3 V
Nstart3   gate_p    kick      gate_n    vss nmos_lvt l=20n  nfin=2  ; pulls gate_p down, gate_n up

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------
* Iunit = Ifeed * (16 + code) / (31 - code). The code adds output fins and
* removes input fins, which evens out the steps (9.8% at both ends, 3.75:1,
* less after the drain-voltage losses). Every mirror fin has its own series
* switch fin, so each fin sees the same drop and no switch needs trimming.

* feed, cut in standby
Nfeed1    feed      gate_p    vdd       vdd pmos_lvt l=80n  nfin=24 ; 3x core, about 30 uA, puts the trim near code 8
Nfeed2    dac_gate  stby      feed      vdd pmos_lvt l=20n  nfin=8  ; standby switch, drops about 0.1 V

* input diode
Nin       in_base   dac_gate  vss       vss nmos_lvt l=80n  nfin=32 ; ratio base
Nin_sw    dac_gate  vdd       in_base   vss nmos_lvt l=20n  nfin=32 ; always on, matches the switched fins
Nin3      in3       dac_gate  vss       vss nmos_lvt l=80n  nfin=16 ; binary segment
Nin3_sw   dac_gate  trim3_n   in3       vss nmos_lvt l=20n  nfin=16 ; one switch fin a mirror fin
Nin2      in2       dac_gate  vss       vss nmos_lvt l=80n  nfin=8  ; binary segment
Nin2_sw   dac_gate  trim2_n   in2       vss nmos_lvt l=20n  nfin=8  ; one switch fin a mirror fin
Nin1      in1       dac_gate  vss       vss nmos_lvt l=80n  nfin=4  ; binary segment
Nin1_sw   dac_gate  trim1_n   in1       vss nmos_lvt l=20n  nfin=4  ; one switch fin a mirror fin
Nin0      in0       dac_gate  vss       vss nmos_lvt l=80n  nfin=2  ; binary segment
Nin0_sw   dac_gate  trim0_n   in0       vss nmos_lvt l=20n  nfin=2  ; one switch fin a mirror fin

* vbp output
* The base has 35 fins, not 32, so that a pump UP source at vdd/2 matches a
* DN sink at vdd/2. The vbp diode sits at a higher source-drain voltage than
* the pump, and this sink at a lower drain voltage than the vbn copy.
Nout      out_base  dac_gate  vss       vss nmos_lvt l=80n  nfin=35 ; ratio base plus UP correction
Nout_sw   vbp       vdd       out_base  vss nmos_lvt l=20n  nfin=35 ; always on, matches the switched fins
Nout3     out3      dac_gate  vss       vss nmos_lvt l=80n  nfin=16 ; binary segment
Nout3_sw  vbp       trim3     out3      vss nmos_lvt l=20n  nfin=16 ; one switch fin a mirror fin
Nout2     out2      dac_gate  vss       vss nmos_lvt l=80n  nfin=8  ; binary segment
Nout2_sw  vbp       trim2     out2      vss nmos_lvt l=20n  nfin=8  ; one switch fin a mirror fin
Nout1     out1      dac_gate  vss       vss nmos_lvt l=80n  nfin=4  ; binary segment
Nout1_sw  vbp       trim1     out1      vss nmos_lvt l=20n  nfin=4  ; one switch fin a mirror fin
Nout0     out0      dac_gate  vss       vss nmos_lvt l=80n  nfin=2  ; binary segment
Nout0_sw  vbp       trim0     out0      vss nmos_lvt l=20n  nfin=2  ; one switch fin a mirror fin

* vbn copy, half scale
Ncopy     copy_base dac_gate  vss       vss nmos_lvt l=80n  nfin=16 ; half of the ratio base
Ncopy_sw  copy_gate vdd       copy_base vss nmos_lvt l=20n  nfin=16 ; always on, matches the switched fins
Ncopy3    copy3     dac_gate  vss       vss nmos_lvt l=80n  nfin=8  ; binary segment, half scale
Ncopy3_sw copy_gate trim3     copy3     vss nmos_lvt l=20n  nfin=8  ; one switch fin a mirror fin
Ncopy2    copy2     dac_gate  vss       vss nmos_lvt l=80n  nfin=4  ; binary segment, half scale
Ncopy2_sw copy_gate trim2     copy2     vss nmos_lvt l=20n  nfin=4  ; one switch fin a mirror fin
Ncopy1    copy1     dac_gate  vss       vss nmos_lvt l=80n  nfin=2  ; binary segment, half scale
Ncopy1_sw copy_gate trim1     copy1     vss nmos_lvt l=20n  nfin=2  ; one switch fin a mirror fin
Ncopy0    copy0     dac_gate  vss       vss nmos_lvt l=80n  nfin=1  ; binary segment, half scale
Ncopy0_sw copy_gate trim0     copy0     vss nmos_lvt l=20n  nfin=1  ; one switch fin a mirror fin

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* vbn is fed from its own DAC copy through a pmos pair in weak inversion.
* Copying vbp instead loses 15% at the top codes at ss, where vbp falls to
* 0.13 V and the copy sees half the source-drain voltage of the diode.

Nvbp      vbp       vbp       vdd       vdd pmos_lvt l=40n  nfin=8  ; same as the pump's UP source
Ncopy_p   copy_gate copy_gate vdd       vdd pmos_lvt l=80n  nfin=48 ; half-scale reference, weak inversion
Nfeed_n   vbn       copy_gate vdd       vdd pmos_lvt l=80n  nfin=96 ; 2x the reference, carries Iunit
Nvbn      vbn       vbn       vss       vss nmos_lvt l=40n  nfin=8  ; same as the pump's DN sink

* standby clamps
Nclamp1   dac_gate  stby      vss       vss nmos_lvt l=20n  nfin=2  ; DAC fully off
Nclamp2   vbp       stby_n    vdd       vdd pmos_lvt l=20n  nfin=2  ; UP sources off, not floating
Nclamp3   copy_gate stby_n    vdd       vdd pmos_lvt l=20n  nfin=2  ; vbn feed off
Nclamp4   vbn       stby      vss       vss nmos_lvt l=20n  nfin=2  ; DN sinks off, not floating

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cw_gate_n    gate_n    vss {cwire}
Cw_gate_p    gate_p    vss {cwire}
Cw_source    source    vss {cwire}
Cw_kick      kick      vss {cwire}
Cw_feed      feed      vss {cwire}
Cw_dac_gate  dac_gate  vss {cwire}
Cw_in_base   in_base   vss {cwire}
Cw_in3       in3       vss {cwire}
Cw_in2       in2       vss {cwire}
Cw_in1       in1       vss {cwire}
Cw_in0       in0       vss {cwire}
Cw_out_base  out_base  vss {cwire}
Cw_out3      out3      vss {cwire}
Cw_out2      out2      vss {cwire}
Cw_out1      out1      vss {cwire}
Cw_out0      out0      vss {cwire}
Cw_copy_base copy_base vss {cwire}
Cw_copy3     copy3     vss {cwire}
Cw_copy2     copy2     vss {cwire}
Cw_copy1     copy1     vss {cwire}
Cw_copy0     copy0     vss {cwire}
Cw_copy_gate copy_gate vss {cwire}
Cw_vbp       vbp       vss {cwire}
Cw_vbn       vbn       vss {cwire}

.ends bias
