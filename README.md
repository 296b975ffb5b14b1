# SG13G2 voltage doubler

A regulated push-pull charge-pump voltage doubler for IHP SG13G2, built from transistors. It makes a 1.8 V rail (VOUT) within ±54 mV from the 1.08 to 1.32 V core supply (VDD), for loads from 0 to 200 uA over -40 to 85 C, from a 50 MHz clock. Two anti-phase pump halves move charge from VDD into an on-chip MIM reservoir. A clocked StrongARM comparator decides on every clock edge whether one more packet is needed, so each decision delivers at most one half's charge.

```
 CLK ──> clock_gen ──── PH_A, PH_B (non-overlapped) ───> pump_core ──┬──> VOUT
           ^   └── SAMPLE (both edges) ──┐                (from VDD) ├── reservoir
      FIRE │                             v                           │
 TEST ──> control <──── DECIDE ───── comparator <── VFB ── divider <──┘
 PD ────>  │                             ^
           │                          VREF 0.9 V
           └── DISCHARGE, PRECHARGE ──> reservoir (VOUT to VSS, VDD to VOUT)
```

## Results

The figures below come from transient simulations of the schematic netlists, with estimated wire loads, made by the `signoff run signoff/doubler.toml` of the last CI run on a clean clone on 2026-12-25 (commit "List the rows that the last CI run missed"), except where a row names another run. The pump core is drawn and signs off alone on its extracted netlist (see Pump core layout), but the doubler's rows still simulate its schematic. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, MIM bcs, rhigh wcs) and fast (ff, 1.32 V, 85 C, MIM wcs, rhigh bcs). Every row that is not met is listed in `signoff/pending` with its reason, and the verdict is SIGNOFF OPEN.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Output at 100 uA, typical | 1.746 to 1.854 V | 1.7999 V | tt | met |
| Output from 0 to 200 uA | 1.746 to 1.854 V | 1.7966 to 1.8079 V at tt and fast; 1.498 V at slow and 200 uA, no operating point at slow and 100 uA | all | open |
| Output at 100 uA under mismatch, mean and 3 sigma | 1.746 to 1.854 V | 1.7729 to 1.8281 V in the run before; one sample of ten stops on 'timestep too small' | tt, 10 samples | open |
| Ripple, 0 to 200 uA | 50 mV | 29.5 mV (fast) at every run but slow 200 uA (812 mV, out of regulation) | all | open |
| Wake to 2% of final, 200 uA | 5 us | 2.09 us | slow | met |
| Start-up to 2% of final, 200 uA | 5 us | no settling within the 4.5 us run at any corner | all | open |
| Load step error, 0 to 200 uA | 54 mV | 25.3 mV at fast; no operating point at slow | fast | open |
| Output resistance in test mode | 1500 ohm | met at fast; slow and tt runs stop on convergence (906 ohm at slow outside CI) | all | open |
| No-load supply current | 40 uA | 36.8 uA | tt | met |
| Power-down current | 1 uA | 0.35 uA | fast | met |
| Model against transistors | 2% | not built | | open |
| Efficiency at 200 uA (stretch) | 65% | 54.3% | tt | missed |

The project's own rows come from the reviews of the plan, of the first circuit and of the reworked switch drive. The worst figure of each is given.

| Own row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Charging plate below VDD, pump alone at 1.8 V | 20 mV | 15.5 mV | slow | met |
| Pump delivery into 1.8 V | 250 uA | 365 uA | slow | met |
| Pump delivery into 0.2 V and 1.4 V | 250 uA | 675 uA | slow, 1.4 V | met |
| Pump delivery 20 mV above VDD | 250 uA | 744 uA | slow | met |
| Pump delivery 0.2 V below 2VDD | positive | 195 uA | slow | met |
| Pump started from discharged rails | 250 uA | no start at slow | slow | open |
| Reverse charge per edge | 2% | 5e-14 % | slow | met |
| Top plate above its n-well | 0 V | -0.10 V | fast | met |
| Lowest top plate, output at 0.2 V | 0 V | 0.48 V | fast | met |
| hv terminal pair, test mode | 3.3 V | 3.04 V | fast | met |
| Forward junction after power-up | 0.3 V | 1.10 V | tt, 1.8 V | open |
| Bootstrap node below VDD after power-up | 0.3 V | 1.25 V | fast | open |
| Thin-oxide terminal pair after power-up | 1.32 V | 1.37 V | fast | open |
| Pump current into a discharged VOUT | 50 nA | 0.047 nA | fast | met |
| Lowest top plate after wake | -0.3 V | -0.002 V | slow | met |
| Comparator decision, 2 mV overdrive | 2 ns | 1.51 ns | slow | met |
| Precharge and discharge on together after a ramp, four power-up states | 0 ns | 0 ns | every corner | met |

The last CI run on a clean clone (commit "List the rows that the last CI run missed", with an empty HOME) ended in SIGNOFF OPEN for the doubler and SIGNOFF PASS for the pump core, and exited 0. It took 25.4 minutes of wall time on 8 cores and 165.5 CPU minutes (user time of `time .ci/run`). That is over the budget of 150 CPU minutes that a 2-core machine needs to finish inside CI's 120 minutes, so the CI time is not yet met.

## Set-up

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list |
| xschem | netlists the leaf cells with the kit's xschemrc |
| netgen | `make compare` only |
| ngspice (with OSDI) | runs every bench |
| Python 3 with numpy, scipy, pytest and the klayout module | measurements, tests, the own rule scripts and the layout picture |
| Magic and netgen | draw the pump core with the kit's device generators, and extract and match it (through `signoff`) |

The IHP SG13G2 kit must be under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all of the set-up and the work:

| Command | Does |
|---|---|
| `make regulation` | installs the Python packages, builds the netlists and runs the regulation bench at the typical corner with 0, 100 and 200 uA (about 10 minutes on three cores) |
| `make test` | installs the Python packages, builds the netlists and runs the tests of the measurements |
| `make layout` | draws the pump core from `layout/pump_core.tcl` into `build/layout/pump_core.mag` and `.gds` (a few seconds) |
| `make rules` | runs the own LU.b and wide-line spacing scripts on the drawn core |
| `make picture` | redraws `doc/pump_core_layout.png` from the built GDS |

`.ci/run` installs the missing tools, builds the drawn core, runs `make rules` and `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. Its CPU time is recorded above.

## Design

| Cell | View | Job |
|---|---|---|
| clock_gen | xschem | gates CLK in power-down, makes the comparator's sample pulse on both edges, advances the pump phase while FIRE is high |
| comparator | xschem | StrongARM with an NMOS input pair and a return-to-zero output, held in reset while SAMPLE is low |
| control | xschem | FIRE, DISCHARGE and PRECHARGE from DECIDE, TEST and PD, with an RC precharge timer that powers up empty |
| pump_core | generated xschem, Magic | two 14 pF halves with bootstrapped hv NMOS charge switches, hv PMOS output switches on a well rail above every top plate, a driver rail fed by a slice of each half, and local break-before-make ordering |
| divider | xschem | rhigh divider with MIM speed-up capacitors, and equal MIM unit cells on VREF |
| reservoir | xschem | 380 pF output capacitor, hv discharge switch and hv precharge PMOS on a switched n-well held by 8 pF |
| doubler | SPICE | top level that connects the leaves |

clock_gen, comparator, control, divider and reservoir are drawn in xschem, and their committed schematics are the source: devices joined by wires, grouped by function, with the reason for each size beside its device. Repeated logic is placed from small drawn gate cells under `cells/gates/` (inv, nand2, nor2, nor3, aoi22, tgate, lshift_up), whose transistor sizes are symbol parameters. pump_core is still generated from its device list under `cells/src/` by `tools/draw_schematic.py` (`make schematics`) until it is redrawn.

xschem builds the netlists that the benches use (`make netlists`): `build/netlist/CELL.spice` holds the cell's own subcircuit, and `build/netlist/gates/` one file a gate, which the sign-off configuration includes once in every deck. `build/netlist/full/` joins each cell with the gates for the sign-off schematic check, and `build/netlist/lvs/pump_core.spice` is the pump core without its estimated wire loads, for LVS. `make compare OLD=folder` flattens each cell and compares it device by device with earlier netlists in netgen, to show that a redraw left the circuit unchanged.

## Pump core layout

![Drawn pump core](doc/pump_core_layout.png)

The figures in the table come from `signoff sim` runs of the pump bench on the extracted and the schematic core. The pump core is drawn by `layout/pump_core.tcl`, a Magic script that uses the kit's own generators for every transistor and MIM unit. The twelve 3.5 pF units sit at the bottom in four columns (A B A B), three units high. The flying capacitors take the upper two rows, and the lowest row holds the driver slices in the inner columns and the start doubler in the outer ones. Above them the two halves are mirror images about the VOUT spine, each folded into four rows that follow the drive chain, and the shared devices (the VAUX start switches, the VMAX selector and the VAUX and VW capacitors) take the top row. Each row has a routing channel below it, with one Metal3 track for each net and a Metal4 riser from every terminal. Each thick-oxide PMOS well has its own substrate guard ring.

To add or remove a device in a half, you edit its line in the list `half` of the script (or `common` for a shared device). A `{row}` line starts a new row. The tracks, risers and row ends are derived from the list, so nothing else needs to change. The device list in `cells/src/pump_core.cir` must change with it, because LVS compares the two.

`signoff run signoff/pump_core.toml` signs off the core alone: KLayout DRC, LVS with Magic and netgen, capacitance extraction, the planted layout fault, and the delivery row of the pump bench on the extracted core at all three corners. The doubler configuration still simulates the schematic core with its estimated wire loads. On the extracted core the drive misses its rows at slow (table below), because about 225 fF a half of wiring on the nets that swing to VAUX loads the driver rail, and a whole-doubler run on it costs 1.8 times the CPU time. This is listed in `signoff/pending`.

| Figure | Value |
|---|---|
| Area | 161,300 um2 (377 by 428 um) |
| Extracted wiring | 3.17 pF, capacitance only |
| Pump delivery into 1.8 V at slow, extracted (schematic) | 331 uA (376 uA) |
| Charging plate below VDD at slow, extracted (schematic) | 52 mV (15 mV) |
| Pump delivery into 1.1 V at slow, extracted (schematic) | 0.01 uA (757 uA) |
| Top plate above its n-well at fast, extracted (schematic) | +96 mV (-0.14 V) |
| LU.b and wide-line spacing violations | 0 |

## Testbenches

| Bench | Runs | Prints |
|---|---|---|
| regulation | whole doubler with 0, 100 or 200 uA, 1.6 us at 200 ps steps under load and 9 us at 100 ps without | vout_avg, vout_pp_mv, idd_ua, efficiency_pct, firings, window_us |
| wake | power-down released at 0.3 us, 200 uA, 4 us | settle_us, top_min_v |
| startup | VDD ramp from 0.1 to 2.1 us, 200 uA, 4.5 us | settle_us, top_min_v |
| step | 0 to 200 uA and back | error_mv |
| testmode | TEST high with 50 and 200 uA, then TEST low | rout_ohm, vout_exit_v |
| powerdown | PD high with CLK running | idd_ua |
| pump | pump_core alone, VOUT held at 1.8 V, 500 ns, figures over the last 200 ns | delivered_ua, shortfall_mv, top_min_v, top_well_max_v, hv_max_v, reverse_pct |
| pump_start | as pump, with GN_A, GN_B, VAUX and VW at 0 V at the start, 800 ns | the same figures |
| pump_leak | pump_core alone, both phases low | idd_na, iout_na |
| pump_powerup | pump_core alone, VDD ramped over 1 us with both phases low, phases released at 1.2 us | junction_fwd_v, gn_low_v, lv_max_v |
| control_powerup | control alone, VDD ramped with DECIDE low, from each forced state of DONE and TL | overlap_ns, state_errors, precharge_end_us |
| comparator, clock_gen, control | one block alone | delays, currents and logic checks |

Without load the pump fires only about every 2 us, so a fixed window would often hold no packet and read the supply current low. The operating point leaves the pump's drive rails unpumped, so the first packet is twice the steady one. The no-load run therefore starts with VOUT below the threshold, takes that packet at the first edge, runs 9 us and is averaged over its last three firings, which are two whole packet intervals with one packet from each half. The measurement fails when fewer firings are found. Under load the window runs from the first firing after 0.6 us to the last one.

## Further reading

- `doc/design_review.rst` holds the review cases of the plan, their fixes and the runs that cover them.
- `doc/design_notes.md` records each design failure met on the way, with its cause and fix.
