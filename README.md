# SG13G2 voltage doubler

A regulated push-pull charge-pump voltage doubler for IHP SG13G2, built from transistors. It makes a 1.8 V rail (VOUT) within ±54 mV from the 1.08 to 1.32 V core supply (VDD), for loads from 0 to 200 uA over -40 to 85 C, from a 50 MHz clock with a 50% duty cycle. Two anti-phase pump halves move charge from VDD into an on-chip MIM reservoir. A clocked StrongARM comparator decides on every clock edge whether one more packet is needed, so each decision delivers at most one half's charge.

```
 CLK ──> clock_gen ──── PH_A, PH_B (non-overlapped) ───> pump_core ──┬──> VOUT
           ^   └── SAMPLE (both edges) ──┐                (from VDD) ├── reservoir
      FIRE │                             v                           │
 TEST ──> control <──── DECIDE ───── comparator <── VFB ── divider <──┘
 PD ────>  │                             ^
           │                          VREF 0.9 V
           ├── HOLD ──> pump_core (bottom plates held low while its rails come up)
           └── DISCHARGE, PRECHARGE ──> reservoir (VOUT to VSS, VDD to VOUT)
```

## Results

The figures below come from the `signoff run signoff/doubler.toml` of the last CI run on a clean clone (commit "Cap the regulation and load-step steps at 90 and 80 ps where two runs stopped at the clock pin, shorten the no-load run to 9.5 us from a lower start, and record the rerun crossings and power-up states"), except where a row names another run. Every row marked extracted core simulates the whole doubler (or the pump core alone, for the pump rows) with the pump core extracted from its drawn layout (capacitance only, parallel fingers merged) and the other cells on their schematics with estimated wire loads. Rows marked schematic simulate one block alone on its schematic, and rows marked model come from the averaged SystemVerilog model, whose parameters the model bench takes from the extracted core. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, MIM bcs, rhigh wcs) and fast (ff, 1.32 V, 85 C, MIM wcs, rhigh bcs). Every row that is not met is listed in `signoff/pending` with its reason, and the verdict is SIGNOFF OPEN.

| Row | Limit | Figure | Where | Status | From |
|---|---|---|---|---|---|
| Output at 100 uA, typical | 1.746 to 1.854 V | 1.7996 V | tt | met | extracted core |
| Output from 0 to 200 uA | 1.746 to 1.854 V | 1.7936 to 1.8083 V | all | met | extracted core |
| Output at 100 uA under mismatch, mean and 3 sigma | 1.746 to 1.854 V | 1.7665 to 1.8356 V | tt, 10 samples | met | extracted core |
| Ripple, 0 to 200 uA | 50 mV | 29.7 mV | all (fast) | met | extracted core |
| Wake to 2% of final, 200 uA | 5 us | 1.74 us | all (slow) | met | extracted core |
| Start-up to 2% of final, 200 uA | 5 us | 3.11 us | all (slow) | met | extracted core |
| Load step error, 0 to 200 uA | 54 mV | 22.4 mV | all (fast) | met | extracted core |
| Output resistance in test mode | 1500 ohm | 854 ohm | all (slow) | met | extracted core |
| No-load supply current | 40 uA | 39.3 uA | tt | met | extracted core |
| Power-down current | 1 uA | 0.45 uA | fast | met | extracted core |
| Model against transistors, 50 to 200 uA | 2% | 0.67% | all (slow) | met | model and extracted core |
| Efficiency at 200 uA (stretch) | 65% | 47.9% | tt | missed | extracted core |

The project's own rows come from the reviews of the plan, of the first circuit, of the reworked switch drive, of the precharge switch and of the drawn core. The worst figure of each is given.

| Own row | Limit | Figure | Where | Status | From |
|---|---|---|---|---|---|
| Charging plate below VDD, pump alone at 1.8 V | 20 mV | 16.3 mV | slow | met | extracted core |
| Pump delivery into 1.8 V | 250 uA | 388 uA | slow | met | extracted core |
| Pump delivery into 0.2 V and 1.4 V | 250 uA | 729 uA | slow, 1.4 V | met | extracted core |
| Pump delivery 20 mV above VDD | 250 uA | 798 uA | slow | met | extracted core |
| Pump delivery 0.2 V below 2VDD | positive | 204 uA | slow | met | extracted core |
| Pump started from discharged rails | 250 uA | 388 uA | slow | met | extracted core |
| Reverse charge per edge | 2% | 1.9e-13 % | fast | met | extracted core |
| Charge returned into VDD per half period | 0.1 pC | 1e-10 pC | fast | met | extracted core |
| Top plate above its n-well | 0 V | -0.30 V | fast | met | extracted core |
| Lowest top plate, output at 0.2 V | 0 V | 0.22 V | fast | met | extracted core |
| hv terminal pair, test mode | 3.3 V | 3.05 V | fast | met | extracted core |
| Lowest top plate after wake | -0.3 V | 0.21 V | fast | met | extracted core |
| Lowest top plate during the supply ramp | -0.3 V | -0.2998 V | fast | met | extracted core |
| Output 2 us after TEST falls | 1.746 to 1.854 V | 1.7916 to 1.8098 V | all | met | extracted core |
| Model's open-loop output resistance, slow, 200 uA | 1000 ohm | 864 ohm | slow | met | model |
| Junction current, supply ramp and release | 1 uA | 0.68 uA | fast, 1.8 V | met | extracted core |
| Junction current, wake from a long power-down | 1 uA | 0.66 uA | slow | met | extracted core |
| Forward junction in power-down | 0.3 V | 0.69 V | slow | open | extracted core |
| Forward junction after power-up | 0.3 V | 0.73 V | slow, 0 V | open | extracted core |
| Bootstrap node below VDD after power-up | 0.3 V | 0.90 V | tt, 0 V | open | extracted core |
| Thin-oxide terminal pair after power-up | 1.32 V | 1.41 V | fast | open | extracted core |
| Pump current into a discharged VOUT | 50 nA | 0.06 nA | fast | met | extracted core |
| Comparator decision, 2 mV overdrive | 2 ns | 1.51 ns | slow | met | schematic |
| Precharge and discharge on together after a ramp, four power-up states | 0 ns | 0 ns | every corner | met | schematic |

The pump drive starts under a hold: control keeps HOLD high in power-down and through the precharge, the pump holds its bottom plates low meanwhile, and its kicks and start doubler bring the drive and well rails up before the first transfer. Every junction of the pump core then carries less than 1 uA at every instant after a supply ramp and on a wake (the two junction-current rows, from the kit model's junction currents). The four open rows are voltages at nanoamperes and the overshoot of thin-oxide nodes, each listed in `signoff/pending` with its best figure and the attempts in the design notes. The pump bench at four crossings of the ranges (`make crossings`) meets every row of the pump bench, and start-up of the whole doubler from each of the four power-up states of control (`make powerup-states`, outside CI, on the extracted core) meets the start-up and top-plate rows in all 12 runs (design review). The control_powerup bench sets its states without a hold, so its forced high levels fade before the supply starts to rise (see the design notes).

The last CI run on a clean clone (commit "Cap the regulation and load-step steps at 90 and 80 ps where two runs stopped at the clock pin, shorten the no-load run to 9.5 us from a lower start, and record the rerun crossings and power-up states", `HOME=$(mktemp -d) bash .ci/run` under `time`) ended in SIGNOFF OPEN for the doubler and SIGNOFF PASS for the pump core, and exited 0. It took 33.8 minutes of wall time on 8 cores and 228.1 CPU minutes (user time). A repeat on the final commit of this round ("Give the no-load run length and the step limits of the benches as they are", documents and bench comments only) exited 0 with the same verdicts in 32.1 minutes and 225.1 CPU minutes. The clean-clone run on the commit that gives the clock's duty cycle in the datasheet ("Give the clock that the figures hold at: 50 MHz with a 50% duty cycle", documents only), cloned beside the project, exited 0 with the same verdicts in 27.7 minutes of wall time on 8 cores and 195.9 CPU minutes (user time). All three runs are over the budget of 150 CPU minutes that a 2-core machine needs to finish inside CI's 120 minutes: on 2 cores the first would take about 115 minutes of simulation alone. The three ran the same simulations, so the spread of their CPU times is not a speed-up. The longer pump benches, the wake_edges bench, the larger extracted core and the step limits of the regulation and load-step benches account for the growth from 120.8 CPU minutes (see the design notes). The CI time is not yet brought back inside the budget.

![Start-up and wake](doc/startup_wake.png)

## Pump core layout

![Drawn pump core](doc/pump_core_layout.png)

The pump core is drawn by `layout/pump_core.tcl`, a Magic script that uses the kit's own generators for every transistor and MIM unit. The MIM units sit at the bottom in four columns (A B A B): the flying capacitors take the upper two rows, and the lowest row holds the driver slices in the inner columns and the start doubler in the outer ones. Above them the two halves are mirror images about the VOUT spine, each folded into five rows that follow the drive chain. The VW pair of each half sits at the spine end of the first row, and the shared devices that they flank (the KOR gate, the rest clamps of VAUX, VW and XW and the VMAX selector) fill the middle of that row. The VAUX and VW capacitors take the top row. Each row has a routing channel below it, with one Metal3 track for each net and a Metal4 riser from every terminal. Each thick-oxide PMOS well has its own substrate guard ring.

To add or remove a device in a half, you edit its line in the list `half` of the script (or `middle` or `common` for a shared device), and the same device in `cells/pump_half.sch` or `cells/pump_core.sch`, because LVS compares the two. A `{row}` line starts a new row. The tracks, risers and row ends are derived from the list.

`signoff run signoff/pump_core.toml` signs off the core alone: KLayout DRC, LVS with Magic and netgen, capacitance extraction, the planted layout fault, and the delivery row of the pump bench on the extracted core at all three corners. The figures below come from the pump bench of the doubler configuration in the clean-clone CI run of commit "Record the start sequence in the design notes and the review, list the open rows, refresh the planted comparator fault", on the merged extraction of the drawn core. The schematic was not run beside it in this round. The area is the box of the drawing in build/layout.log and the wiring is counted in build/extracted/pump_core.spice.

| Figure | Value |
|---|---|
| Area | about 204,300 um2 (438 by 466 um) |
| Extracted wiring | 4.32 pF, capacitance only, 963 capacitors |
| Pump delivery into 1.8 V at slow | 388.3 uA |
| Charging plate below VDD at slow | 16.3 mV |
| Pump delivery into 1.4 V at slow | 728.7 uA |
| Top plate above its n-well at fast | -0.30 V |
| LU.b and wide-line spacing violations | 0 |

## Averaged model

`model/doubler_model.sv` is a real-number SystemVerilog model of the open-loop output: the settled two-phase relation of the architecture's budget, which is the averaged relation of "Average Behavioral Modeling Technique for Switched-Capacitor Voltage Converters" (sections "Average Model: Analysis" and "Voltage Doubler Push-Pull Configuration") adapted to two halves and to switches that settle within a phase, with the C_p term of the no-load output. The model bench (`python3 -m doubler.model_bench`) takes R_c and R_t from a DC bench of the switches at their real terminal voltages, C1 and C_p from an AC bench of the simulated netlist, and the phase times from a 0.7 us open-loop run of the whole doubler in test mode, at each corner and load. It runs the model in Icarus and prints its error against the settled output of that run.

| Corner | Error at 50, 100 and 200 uA | R_OUT, model | R_c, R_t | C1 |
|---|---|---|---|---|
| tt | 0.57, 0.55, 0.51% | 727 to 729 ohm | 96 to 97 ohm, 130 to 138 ohm | 14.03 pF |
| slow | 0.67, 0.66, 0.64% | 858 to 864 ohm | 132 to 134 ohm, 148 to 161 ohm | 12.63 pF |
| fast | 0.67, 0.62, 0.56% | 657 to 658 ohm | 94 to 95 ohm, 112 to 118 ohm | 15.43 pF |

These figures come from the model bench of the same CI run, on the extracted core. The plain sum of the two terms of the reference relation lies 0.35 to 3.8% from the transistors' output at slow (sum_error_pct), because it overstates R_OUT by about 50% there, and the error grows with the load.

## Set-up

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list |
| xschem | netlists the leaf cells with the kit's xschemrc |
| ngspice (with OSDI) | runs every bench |
| Magic and netgen | draw the pump core with the kit's device generators, and extract and match it (through `signoff`); netgen also serves `make compare` |
| Icarus Verilog (iverilog, vvp) | runs the averaged model |
| Python 3 with numpy, scipy, pytest and the klayout module | measurements, tests, the own rule scripts and the layout picture (matplotlib for `make plots` only) |

The IHP SG13G2 kit must be under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine two commands do all of the set-up and the work:

| Command | Does |
|---|---|
| `make regulation` | the main job: installs the Python packages, builds the netlists, draws and extracts the pump core, and runs the regulation bench at the typical corner with 0, 100 and 200 uA (about 10 minutes on three cores) |
| `make test` | installs the Python packages, builds the netlists and runs the tests of the measurements and scripts |

Other targets:

| Command | Does |
|---|---|
| `make layout` | draws the pump core from `layout/pump_core.tcl` into `build/layout/pump_core.mag` and `.gds` (a few seconds) |
| `make extract` | extracts the drawn core with `signoff extract` (capacitance only) and merges the parallel fingers of each device into `build/extracted/pump_core.merged.spice`, which the doubler configuration simulates, and writes the junction probes of the merged core for the pump benches and the whole doubler (`pump_core.probe_pump.spice`, `pump_core.probe_doubler.spice`) |
| `make rules` | runs the own LU.b and wide-line spacing scripts on the drawn core |
| `make model` | runs the averaged model alone in Icarus on the typical figures |
| `make model-bench` | runs the model bench at the typical corner |
| `make crossings` | runs the pump bench at the four crossings of the specification's ranges |
| `make powerup-states` | runs the startup bench at tt, slow and fast from each of the four power-up states of DONE and TL, held until 1.1 us (about 50 CPU minutes, outside CI) |
| `make compare OLD=folder` | compares each cell, flattened, device by device with earlier netlists in netgen |
| `make picture`, `make plots` | redraw `doc/pump_core_layout.png` from the built GDS, and the datasheet curves from the last sign-off run |

`.ci/run` installs the missing tools, builds and extracts the drawn core, runs `make rules` and `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Design

| Cell | View | Job |
|---|---|---|
| clock_gen | xschem | gates CLK in power-down, makes the comparator's sample pulse on both edges, advances the pump phase while FIRE is high |
| comparator | xschem | StrongARM with an NMOS input pair and a return-to-zero output, held in reset while SAMPLE is low |
| control | xschem | FIRE, DISCHARGE, PRECHARGE and HOLD from DECIDE, TEST and PD, with an RC precharge timer that powers up empty |
| pump_core | xschem (pump_half placed twice), Magic | two 14 pF halves with bootstrapped hv NMOS charge switches, hv PMOS output switches on a well rail above every top plate, a driver rail fed by a slice of each half and by a start doubler, a hold input that keeps the bottom plates low while the rails come up, rest clamps of the rails to VMAX, and local break-before-make ordering in which the charge switch turns on only after its bottom plate has fallen |
| divider | xschem | rhigh divider with MIM speed-up capacitors, and equal MIM unit cells on VREF |
| reservoir | xschem | 380 pF output capacitor, hv discharge switch, and an hv NMOS follower that precharges VOUT towards VDD on wake |
| doubler | SPICE | top level that connects the leaves |

Every leaf cell is drawn in xschem, and its committed schematic is the source: devices joined by wires, grouped by function, with the reason for each size beside its device. Repeated logic is placed from small drawn gate cells under `cells/gates/` (inv, nand2, nor2, nor3, aoi22, tgate, lshift_up), whose transistor sizes are symbol parameters, and one pump half (`cells/pump_half.sch`) is drawn once and placed twice in pump_core.

xschem builds the netlists (`make netlists`): `build/netlist/CELL.spice` holds the cell's own subcircuit, and `build/netlist/gates/` one file for each gate and for pump_half, which the sign-off configuration includes once in every deck. `build/netlist/full/` joins each cell with the gates for the sign-off schematic check, and `build/netlist/lvs/pump_core.spice` holds pump_half and pump_core for LVS.

The doubler configuration simulates the drawn pump core from its extraction and the other cells from their schematics with estimated wire loads. The extraction lists each finger of a device as its own transistor, which cost 1.5 times the CPU time of the schematic, so `make extract` merges the parallel fingers of each device into one device with the summed width, finger count and junction areas, as the schematic writes it (`tools/merge_fingers.py`). The side-by-side figures are in the design notes.

## Testbenches

| Bench | Runs | Prints |
|---|---|---|
| regulation | whole doubler with 0, 100 or 200 uA, 1.4 us under load and 9.5 us without | vout_avg, vout_pp_mv, idd_ua, efficiency_pct, firings, window_us |
| wake | power-down released at 0.3 us, 200 uA, 4 us | settle_us, top_min_v |
| wake_edges | PD high through the operating point and released at 0.1 us, 200 uA, 1 us (the precharge interval at slow and 150 ns of pumping) | pd_forward_v, junction_ua |
| startup | VDD ramp from 0.1 to 2.1 us, 200 uA, 4.5 us, from the state of DONE and TL set by done0 and tl0 and held until 1.1 us with hold=1 (all 0 by default) | settle_us, top_min_v |
| step | 0 to 200 uA at 0.8 us and back at 2 us | error_mv |
| testmode | TEST high with 50 uA to 0.8 us and 200 uA to 1.6 us, then TEST low | v50_v, v200_v, rout_ohm, vout_exit_v |
| powerdown | PD high with CLK running | idd_ua |
| model | command bench: whole doubler in test mode for 0.7 us, DC and AC benches of the switches and capacitors, the SystemVerilog model in Icarus | vout_v, vout_model_v, error_pct, vout_sum_v, sum_error_pct, rout_model_ohm, rout_sum_ohm, rc_ohm, rt_ohm, c1_pf, cp_ff, tc_ns, tt_ns |
| pump | pump_core alone, HOLD high for the first 300 ns, VOUT held at 1.8 V (or 0.2 V, 1.4 V, VDD + 20 mV, 2VDD - 0.2 V), 700 ns, figures over the last 200 ns | delivered_ua, shortfall_mv, top_min_v, top_well_max_v, hv_max_v, reverse_pct, returned_pc |
| pump_start | as pump, with GN_A, GN_B, VAUX and VW at 0 V at the start, 1000 ns | the same figures |
| pump_leak | pump_core alone, both phases low, HOLD high | idd_na, iout_na |
| pump_powerup | pump_core alone, VDD ramped over 1 us with both phases low and HOLD following VDD, phases released at 1.2 us and HOLD at 1.5 us, 1.8 us | junction_fwd_v, gn_low_v, lv_max_v, junction_ua |
| control_powerup | control alone, VDD ramped with DECIDE low, from each forced state of DONE and TL | overlap_ns, state_errors |
| comparator, clock_gen, control | one block alone | delays, currents and logic checks |

Every whole-doubler bench runs with 100 ps steps, and the regulation, load-step, start-up and test-mode benches take steps of at most 80 to 90 ps, where runs stopped at the clock pin. The closed-loop benches hold VOUT and the control timer at their start values through the operating point with a bench switch that opens at 10 ps, because ngspice drops `.ic` when its operating point falls back to a transient start. The same switch holds HOLD high through the operating point, because the solver finds no DC state of the running pump drive, so the drive rails start from their rest levels at VMAX. Without load the pump fires only every 2 to 4 us. The no-load run therefore starts 30 mV below the threshold, so that it fires right after the hold, runs 9.5 us and is averaged over its last three firings, which are two whole packet intervals with one packet from each half. Under load the window runs from the first firing after 0.6 us to the last one. The test-mode bench fits an exponential to the period means of each load level, because the run is too short for the output to settle.

Beyond about 0.8 V forward the kit's junction model is nearly linear, so a forward-biased junction is judged by its current rather than by its voltage. junction_ua is the largest drain or source junction current of any transistor of pump_core at any instant of the run, read from the ijd and ijs values that the PSP model reports. Both are read, because the model swaps drain and source internally when the terminals reverse, so the current of the drain junction can appear as ijs. ngspice has no wildcard for device values, so `make extract` writes a save line for each junction of the merged core and for each inner net (`tools/junction_probes.py`), and pump_powerup and wake_edges include that file in their control blocks. These two benches therefore run on the extracted core only. With `--schematic` ngspice can't write the raw file, and the run fails. The wake_edges bench starts from the operating point with PD high, which stands for a power-down long enough for every rail to decay. Its pd_forward_v is the largest forward voltage of any source or drain junction of pump_core while PD is high, from the node voltages.

returned_pc is the largest charge that a charge switch passes from its top plate back into VDD while the top plate is above VDD, in any half period of the last 200 ns. The extracted core renumbers its devices, so the pump benches probe replicas of the charge switches, and of the output switches for reverse_pct, driven from the core's own nets.

## Further reading

- `doc/datasheet.md` gives the pins, the electrical characteristics, the production test of the output resistance and the curves.
- `doc/design_review.rst` holds the review cases of the plan and of each rework, their fixes and the runs that cover them, and the crossings of the ranges.
- `doc/design_notes.md` records each design failure met on the way, with its cause and fix, and the CI-time trials.
