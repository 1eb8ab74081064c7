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

## 2 Results

Every figure below is from the schematic, simulated by the project's benches
in the CI run of `signoff run signoff/maplock.toml` on a clean clone of
commit eb7d6d1, at the three corners of the specification
(tt: 0.70 V, 25 C; ss: 0.665 V, 105 C, passives +20%; ff: 0.735 V, 0 C,
passives -20%). Each figure names its bench, and the columns give tt, ss and
ff. Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

| Row | Figure (bench) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| ring_low | f_low_ghz (ring) | at most 4.0 GHz | 2.84 | 1.67 | 4.67 | missed at ff, pending |
| ring_high | f_high_ghz (ring) | at least 6.0 GHz | 10.46 | 6.89 | 14.70 | met |
| band_overlap | overlap_pct (ring) | at least 3% | 11.3 | 8.8 | 13.5 | met |
| divider_fmax | fmax_ghz (divider) | at least 6 GHz | 33.9 | 24.0 | 40.4 | met |
| divider_headroom | headroom_pct (divider) | at least 0% | 214 | 235 | 168 | met |
| divider_ratio | ratio_errors (divider) | 0 | 0 | 0 | 0 | met |
| bias_start | start_ns (bias) | at most 100 ns | 1.05 | 0.72 | 1.05 | met |
| ref_spur | spur_dbc (pump) | at most -35 dBc | -90.6 | -83.4 | -87.5 | met |
| static_phase (stretch) | static_phase_ps (pump, 20 seeds) | at most 30 ps | 58.7 | 64.0 | 49.5 | missed |
| standby_pulse | min_pulse_pct (outgate) | at least 40% | 46.7 | 45.4 | 47.6 | met |
| lock_typical, lock_corners | lock_ns (loop, settling run) | at most 500 ns | 24 | 28 | 40 | met |
| gear_step | step_phase_ps (loop, settling run) | at most 10 ps | 0.85 | 3.19 | 1.79 | met |
| power | power_mw (loop, ten-cycle run) | at most 20 mW | 3.11 | | | met |

fmax_ghz is the highest frequency passed in a sweep that doubles from 6 GHz
and then bisects twice, so 24.0 at ss is a lower bound. Power excludes the
logic, whose flow is not run yet. The other rows of the specification
(jitter, the model's rows, model agreement, the logic bench and the flow)
have no bench yet and stand in `signoff/pending` with the reason.

## 3 Closed loop on transistors

maplock's loop bench (maplock/benches/loop.py) starts from the band and
control voltage of lock for N = 20, measured on the ring with its loads at
the corner, with the detector cleared until the reference arrives 50 ps after
the first compared divider edge. A whole run of the gear sequence (16 cycles
in gear 1, 32 in gear 2, 40 in gear 3) with every block on transistors would
take about two CPU hours a corner, from the ten-cycle run below, so the bench
makes the two runs that the specification allows in its place.

- The settling run keeps the PFD, pump, filter, bias and the gear timing
  logic (co-simulated in Icarus through d_cosim) and replaces the ring and
  dividers by an oscillator fitted to the ring at that corner. It gives
  lock_ns and step_phase_ps.
- The check run has every block on transistors for ten reference cycles in
  gear 3, started in lock with the same 50 ps error. It shows the count of
  N = 20 ring cycles in every divider period, the sign of each correction,
  and the power in lock.

The two runs go side by side, and took 31.3 CPU minutes together at tt
(34.1 at ss, 36.9 at ff) in the CI run above. In the ten-cycle run every
divider period counted N = 20 ring cycles at every corner, no pump pulse of
a cycle with 5 ps of error or more moved vctrl the wrong way, and the phase
error fell from -50.0 ps to -28.4 ps (tt), -32.4 ps (ss) and -17.4 ps (ff).
The record of how the loop was closed block by block is doc/loop_swaps.rst.

## 4 Set-up

The project needs ngspice 45 with OSDI and XSPICE, Icarus Verilog, Yosys with
read_slang, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every failure is on the list of open
items in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

```
make setup loop      # installs the Python packages, runs the closed loop at tt
make test            # builds the logic and runs the tests
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints the
open items and then runs `signoff run signoff/maplock.toml`. The CI run of
commit eb7d6d1 on a clean clone took about 47 minutes on 8 cores, over the
30 minutes that CI aims at. Most of it is the loop bench (31 to 37 CPU
minutes a corner), the divider bench's speed sweep and the pump bench's 20
mismatch seeds (about 15 to 25 CPU minutes a corner each).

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
