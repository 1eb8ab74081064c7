* pump bench, forced match of cell 0 over the control window
* ----------------------------------------------------------------------------
* pump_window.sp   UP and DN of cell 0 against held vctrl
* ----------------------------------------------------------------------------

.param low    = 0.2
.param trim   = 8

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

Vvdd    vdd    0 {vdd}
Vhigh   high   0 {vdd}
Vtrim3  trim3  0 {vdd*bit(trim, 3)}
Vtrim2  trim2  0 {vdd*bit(trim, 2)}
Vtrim1  trim1  0 {vdd*bit(trim, 1)}
Vtrim0  trim0  0 {vdd*bit(trim, 0)}

* sweep limits, read back by the control block
Vlow    s_low  0 {low}
Rlow    s_low  0 1meg
Vtop    s_top  0 {vdd-low}
Rtop    s_top  0 1meg

* ----------------------------------------------------------------------------
* Pump and bias
* ----------------------------------------------------------------------------
* Gear 3, so that force drives cell 0 alone. The detector's outputs are held
* idle and vctrl is held by Vhold, whose current is the pump's.
Xbias 0 trim3 trim2 trim1 trim0 vbp vbn vdd 0 bias
Xcp 0 high 0 high high 0 force1 force0 0 0 vctrl vbp vbn vdd 0 cp
Vhold vctrl 0 {vdd/2}

Vforce1  s_force1  0 {vdd}
Rforce1  s_force1  force1  1k
Vforce0  s_force0  0 0
Rforce0  s_force0  force0  1k

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------
* Codes 3 to 12, each swept in ten steps with UP forced and then DN forced,
* into window_up_CODE.txt and window_dn_CODE.txt.
.option method=trap klu

* The trim bits and forces are altered rather than re-parsed, which keeps
* each sweep's own operating point and halves the time.
.control
set num_threads=1
op
let low  = v(s_low)
let step = (v(s_top) - v(s_low)) / 10
let stop = v(s_top) + step / 1000
let vdd  = v(vdd)
set low  = $&low
set step = $&step
set stop = $&stop
set vdd  = $&vdd
foreach code 3 4 5 6 7 8 9 10 11 12
  let b3 = $vdd * (floor($code/8) - 2*floor($code/16))
  let b2 = $vdd * (floor($code/4) - 2*floor($code/8))
  let b1 = $vdd * (floor($code/2) - 2*floor($code/4))
  let b0 = $vdd * ($code - 2*floor($code/2))
  alter vtrim3 dc = $&b3
  alter vtrim2 dc = $&b2
  alter vtrim1 dc = $&b1
  alter vtrim0 dc = $&b0
  alter vforce1 dc = $vdd
  alter vforce0 dc = 0
  dc vhold $low $stop $step
  wrdata window_up_{$code}.txt i(vhold)
  alter vforce1 dc = 0
  alter vforce0 dc = $vdd
  dc vhold $low $stop $step
  wrdata window_dn_{$code}.txt i(vhold)
end
.endc
.end
