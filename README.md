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
bandwidth. Gear 3 has one cell and the full Rz (5 MHz). The gear code moves
half a reference period after the counted edge, when the detector's pulses
are over, so no pump pulse is cut by a step.

## 2 Results

RESULTS_TABLE

## 3 Set-up

The project needs ngspice 45 with OSDI and XSPICE, Icarus Verilog, Yosys with
read_slang, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

```
make setup loop      # installs the Python packages, runs the closed loop at tt
make test            # builds the logic and runs the tests
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints the
open items and then runs `signoff run signoff/maplock.toml`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, with the reason for each size |
| rtl/ | SystemVerilog logic (gear timing so far) |
| model/ | behavioural stand-ins of the blocks and the fitted oscillator |
| maplock/ | Python benches and measurements, run by signoff |
| tests/ | pytest cases of every measurement, and the planted faults |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | review table, design failures and the record of block swaps |
