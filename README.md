# maplock

maplock is the PHY clock PLL of the base die of a wide stacked-memory
interface, designed on the ASAP7 low-threshold FinFETs at 0.7 V. It multiplies
a 250 MHz reference to 4.0 to 6.0 GHz in 500 MHz steps (N = 16 to 24, even),
keeps its codes through standby so that a lane wakes fast, and locks with a
gear-shifted loop bandwidth of 20, 10 and then 5 MHz.

## 1 Design

A reset-type PFD drives 16 identical steered charge-pump cells into a series
Rz-Cz filter with a shunt Cp. The filter voltage starves a three-stage
inverter ring whose coarse frequency is set by a 4-bit switched-capacitor band
bank. A TSPC divide-by-2 and a transistor-level counter (M = N/2 = 8 to 12)
close the loop, a second divide-by-2 gives clk_q (fvco/4) to the logic, and a
glitch-free gated buffer drives the output. A constant-gm bias with a 4-bit
DAC sets the unit pump current.

```
 ref ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────┐ ring ┌─────────┐
       │ PFD ├──────►│ pump x16 ├──┬───►│ ring + bands ├──┬──►│ outgate ├─► clk_out
 div ─►└──▲──┘       └────▲─────┘  │    └──────▲───────┘  │   └────▲────┘
  ▲     clear        bias+DAC   Rz/Cz/Cp    band[3:0]      ▼        │ out_en
  │                       ▲    hold/preset     │       div2 ─► counter M ─► div
  │                   trim[3:0]  gear          │         └► div2 ─► clk_q
  └──────────────────────────── logic (clk_ref, clk_q) ◄──────────────────┘
```

The loop wakes in gear 1 with all 16 cells and Rz/4 (20 MHz), then quarters
the pump current and doubles Rz twice, so the zero stays in proportion to the
bandwidth. Gear 3 has one cell and the full Rz (5 MHz). The gear timing
(rtl/gear.sv) moves the code half a reference period after the counted edge,
when the detector's pulses are over, so no pump pulse is cut by a step.

## 2 Logic

The logic (rtl/, top maplock_ctrl) runs in two clock domains, clk_ref at
250 MHz and clk_q at a quarter of the ring, with two-flop synchronisers where
a signal crosses and a third asynchronous input, div, which releases the
pump's freeze. Cold start runs the bias wait, a binary band search with vctrl
preset to Vpre, the trim, counts at both window ends, the preset and the three
gears, and locks in about 3.3 us in the model. Standby entry closes the gate,
renews band and trim with the ring still running, then presets, freezes,
clears the detector and stops the ring. Wake keeps the codes and starts the
ring at once with lor_det armed. A written N marks the codes stale and reruns
the calibration, from lock or from standby. lor_det flags a reference lost
from a count of clk_q since the last reference edge, and the detector's
freeze request (a DN pulse held over about a quarter of a period) freezes the
pump at once. `make rtl` synthesises the top with Yosys and fails on any
latch.

The registers below sit on a parallel bus in the clk_ref domain.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0 | ratio | R/W | N, default 20; an odd N or one outside 16 to 24 is refused and sets status bit 5 |
| 1 | status | R, write 1 to clear | lock, lor, cal_fail, no_band, drift, n_refused, busy, stale (bits 0 to 7) |
| 2 | band | R | band code in use |
| 3 | trim | R | trim code in use |
| 4 | state | R | sequencer state, encoded in rtl/seq.sv |
| 5 | gear_hold | R/W | reference cycles in each of gears 1 and 2, default 32 |
| 6 | control | R/W | bit 0 recalibrate, bit 1 open the output gate at lock |
| 7 | settle | R/W | reference cycles waited after a preset level change, default 48 |

## 3 Behavioural model

The model (model/) is the loop in ngspice with the same logic, built by
Verilator and co-simulated through d_cosim. Every parameter comes from the
transistor blocks at the bench's own corner, measured by maplock/fits.py
through the decks benches/fit_*.sp and the pump bench's own quiet deck.

- Ring (model/ring.va, compiled by OpenVAF): the phase in ring cycles obeys
  dphi/dt = f_b(vctrl), where f_b = max(a0 + a1 v + a2 v^2 + a3 v^3, f_floor)
  for the selected band b. The polynomial is fitted to the band's
  frequencies above its floor at five control levels, and the floor is the
  frequency at 0 V. clk_q is a smooth edge of phi/4, and div a smooth edge of
  a second phase that count_rst holds at zero, with the first divided edge
  N - 2 ring cycles after the release, as on the transistor counter.
- Detector: XSPICE flip-flops whose reset pulse and clock delay are the
  transistor PFD's, measured with the pump as its load.
- Pump: i = I_up(trim) g_up(gear) UP - I_dn(trim) g_dn(gear) DN + I_leak(vctrl)
  + Q_0 / t_reset UP DN. I_up and I_dn are the forced currents of one cell
  at each trim code, g the whole pump's current in each gear, I_leak the
  pump bench's leakage at the window ends and Vpre, and Q_0 the net charge
  that the detector and pump leave at zero phase error in gear 3, taken from
  the charge a cycle with the divided clock 30 ps early and late.
- Filter: the measured Rz from vctrl to Cz in each gear, the Rz/4 tap, Cz and
  Cp, and the preset buffer as a slew-limited source with its measured slew
  and settling.
- vmon and the detector's freeze request are behavioural until their
  transistors exist: vctrl against levels 20 mV inside the window, sampled on
  the reference edge, and DN held over a quarter of a reference period.

The model bench runs wake, cold start, a ring that no band can serve, loss of
reference in each gear (gear 1 at N = 16 among them), the hold in lock at
gear 3 for 1 us from the flag, and calibration at one temperature and supply
extreme followed by a run at the other. The loop bench runs the model from its
own start beside the transistor runs (section 5).

@@RESULTS@@
## 5 Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, with the reason for each size |
| rtl/ | SystemVerilog logic (gear timing so far) |
| model/ | behavioural stand-ins of the blocks and the fitted oscillator |
| maplock/ | Python benches and measurements, run by signoff |
| tests/ | pytest cases of every measurement, and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | review table, design failures and the record of block swaps |
