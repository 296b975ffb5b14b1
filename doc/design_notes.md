# Design notes

Each entry is a failure met while the doubler was built, with its cause and the fix that went in. Figures come from schematic simulations of the named bench and corner.

## Schematics and build

**xschem netlists exited with status 10.** The generated schematics first used ipin and opin symbols for the ports, and xschem's netlister exits non-zero on them in batch mode even when the netlist is complete. Every port of a generated cell is now an iopin, so a non-zero exit is a real failure again. The drawn cells use ipin and opin and netlist with status 0: status 10 is xschem's connectivity check, which a gate pin left open (a page of unwired gates) also trips.

**Gate parameter ln stopped ngspice.** The first gate cells named the NMOS length `ln`, and ngspice stopped with 'Undefined parameter [l]', because `ln` is its natural logarithm. The gate parameters are nw, nl, pw and pl (pwa and pla for the PMOS of input A in the NOR gates, inw and ipw for the level shifter's input inverter).

**netgen compared gate instances at their default sizes.** netgen reads a subcircuit's parameters but not an instance's values for them, so a hierarchical netlist of the drawn cells compared every gate at the symbol's defaults. `make compare` first flattens each netlist with xschem's flatten.awk, which writes each gate's devices with the instance's sizes.

**Redrawn cells checked against the generated ones.** clock_gen, comparator, divider and reservoir were redrawn by hand with wires and gate cells. The netlists of the generated schematics were kept (`make netlists`, build/netlist/*.spice copied aside), and `make compare OLD=that folder` compared each new netlist, flattened, with netgen against the old one, device by device: no parallel or series merging, w, l, ng and m compared, only source and drain swappable (tools/netgen_exact.tcl). Every cell gave 'Circuits match uniquely' with no property error: clock_gen 93 devices, comparator 39, divider 18 and reservoir 31 (control 225 and pump_core 142, not redrawn, also match). A width changed on purpose in one gate instance was reported as a property error. At tt the clock_gen bench printed the same figures as before (sample_ns 3.1749, adv_ns 1.1565, overlap_ns 0.29989, missed 0, idd_ua 9.4984, pd_leak_na 6.4038), and so did the comparator bench (decide_ns 0.83853, kick_diff_mv 0.40844, wrong 0, idd_ua 16.869).

**control redrawn and checked the same way.** control was redrawn by hand in seven groups, with the TEST inverter, the two timer threshold inverters, the DISCHARGE driver, the PRECHARGE NOR and the TLB NOR of the test-mode latch placed from the gate cells, and the FIRE gate, the latch and the DISCHARGE gate drawn as transistors. Compared with the netlist of the generated schematic, it gave 'Circuits match uniquely' with no property error, at 51 devices on each side (44 MOS, 4 rhigh, one MIM capacitor and two wire estimates), and the other five cells still match. The control bench at tt printed the same figures as before (precharge_us 0.48746, fire_ns 0.12586, fire_fall_ns 0.13656, discharge_ns 30.123, idd_ua 1.7841, pd_leak_na 98.55, every error count 0), and so did the control_powerup bench from all four forced states of DONE and TL (overlap_ns 0, state_errors 0, precharge_end_us 1.5071 to 1.5072). Its first netlist exited with status 10 although it was complete, because the symbol pins were still inout against the ipin and opin ports. xschem writes that mismatch only to its log (-l file). The symbol now has the directions of the ports, in the same pin order.

**make deleted the generated symbols.** The pattern rule that writes a schematic and its symbol made the symbol an intermediate file, and make removed it after netlisting. The Makefile marks every target as secondary.

## Simulation

**Operating point failed with the output at 0 V.** The pump core alone, with both phases low and VOUT held at 0 V, stopped at tt and slow with NaN node voltages in gmin and source stepping, then 'timestep too small' in the transient operating point. A reltol of 1e-4 made tt converge but into a different state of the level shifters (83 nA of leakage instead of 6.5 nA). A shunt of 1e12 ohm on every node (rshunt, 1 pA per volt) lets every corner converge to the same state, and is set for every bench in the sign-off configuration.

## Pump core

**Sense inverters too slow at the slow corner.** The first cut used minimum hv inverters to sense the output PMOS gate (SGP) and the charge switch gate (SK). At ss, 1.08 V and -40 C their edges took several nanoseconds and ate the transfer time. Both were widened (SGP N 1 um and P 4 um, SK N 3 um and P 4 um).

**Bottom-plate driver leakage at fast and 85 C.** The final PMOS of each bottom-plate driver leaks 4.3 nA/um at L = 0.13 um at ff and 85 C. It takes L = 0.25 um (0.69 nA/um), and its width went to 112 um to keep its on-resistance at slow.

**Top plate above the well rail for a moment.** In the first circuit a bottom plate lifted its top plate about 0.6 V above the well rail (the higher of VDD and VOUT) before the output PMOS gate fell, which forward-biased the PMOS drain-to-well junction on every transfer. The well now sits on VW, described below.

## Pump switch drive

The drive of pump_core now runs from two rails of its own. VAUX supplies the level shifters and the drivers of the output PMOS gate (GP) and of the bootstrap kick (K). It is fed by a driver slice in each half, one 3.5 pF MIM unit whose bottom plate is the main bottom plate and whose switches share the main gates (GN for charging, GP for transfer), so it pumps in step with its half and settles at about 2VDD less its load. VW carries the n-wells of the output PMOS and of the slice PMOS. It is taken from the bootstrap nodes through a cross-coupled PMOS pair, so it sits at VDD plus about 0.7 VAUX, above every top plate and below 3.3 V. Each charge switch is refreshed to VDD by a PMOS whose gate is K and whose well is GN, so GN reaches VDD from any level. A cross-coupled doubler driven from the phases in the VDD domain lifts VAUX to about 1.4 V at slow before any VAUX logic works, and two PMOS gated by VW hold VAUX at VDD, or at VOUT through the higher-of selector VMAX, until VW comes up. Each half orders its edges from its own gates: the output PMOS turns off, then K kicks GN, then the bottom plate falls, and on the way back K falls, the bottom plate rises, and only then GP falls. Because the charge switch is already on when the bottom plate falls, the top plate stays above VSS for any VOUT (0.46 V at the lowest), at the same charge from VDD as the usual order.

The pump bench now runs 500 ns and takes its figures over the last 200 ns, because at slow the rails take up to 250 ns to come up from the operating point. It also prints the lowest top plate, the largest excess of a top plate over the output PMOS n-well, and the largest voltage across any two terminals of any sg13_hv device, found from the netlist that the run includes.

| Corner | VOUT (V) | Delivered (uA) | Charging plate below VDD (mV) | Top plate above n-well, largest (V) | Top plate, lowest (V) | hv terminal pair, largest (V) | Reverse charge (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.2 | 1339 | 11.3 | -0.177 | 0.51 | 2.75 | below 0.001 |
| tt | 1.22 | 1279 | 11.0 | -0.172 | 0.53 | 2.75 | below 0.001 |
| tt | 1.4 | 1197 | 10.6 | -0.166 | 0.57 | 2.75 | below 0.001 |
| tt | 1.8 | 782 | 8.0 | -0.137 | 0.76 | 2.75 | below 0.001 |
| tt | 2.2 | 244 | 3.6 | -0.101 | 1.04 | 2.74 | below 0.001 |
| slow | 0.2 | 894 | 18.7 | -0.191 | 0.57 | 2.48 | below 0.001 |
| slow | 1.1 | 868 | 18.3 | -0.188 | 0.58 | 2.48 | below 0.001 |
| slow | 1.4 | 782 | 17.4 | -0.181 | 0.62 | 2.47 | below 0.001 |
| slow | 1.8 | 404 | 11.4 | -0.155 | 0.82 | 2.47 | below 0.001 |
| slow | 1.96 | 214 | 7.6 | -0.142 | 0.93 | 2.47 | below 0.001 |
| fast | 0.2 | 1820 | 13.1 | -0.168 | 0.46 | 2.96 | below 0.001 |
| fast | 1.34 | 1683 | 12.5 | -0.160 | 0.51 | 2.96 | below 0.001 |
| fast | 1.4 | 1644 | 12.3 | -0.158 | 0.53 | 2.96 | below 0.001 |
| fast | 1.8 | 1210 | 10.0 | -0.136 | 0.71 | 2.96 | below 0.001 |
| fast | 2.44 | 267 | 3.4 | -0.082 | 1.16 | 2.95 | 0.0028 |

The run at 2VDD less 0.2 V stands for test mode, where the largest pair is GN to VSS of a charge switch (2.95 V at fast). With GN_A and GN_B forced to 0 V at the start, the figures at 1.8 V do not change at any corner. The pump_start bench forces VAUX, VW, GN_A and GN_B to 0 V and runs 800 ns; it reaches the figures of the table, to the printed digits, at 0.2, VDD + 20 mV, 1.4 and 1.8 V at slow and at the held outputs run at tt and fast, and at slow the rails are up within 400 ns. With both phases low and VOUT at 0 V (pump_leak) the pump sends 0.054 nA into VOUT at fast and draws 280 nA from VDD (233 nA before).

The gate-off level of the output PMOS is VAUX, which stays 0.30 to 0.36 V below the top-plate peak in the 1 ns between the bottom plate rising and GP falling. The PMOS then has that much source-to-gate voltage, below its threshold, and the reverse charge stays below 0.01% of a packet. A rail that is pumped by a plate charged to VDD can't stay above that plate's own peak while it carries the drivers (83 uA at slow and 117 uA at fast with an ideal 2VDD rail). Lifting GP to VW after it reaches VAUX would need about 0.14 pC a half period, more than the bootstrap nodes can give, so it would need a third rail kicked from K and about 50 uA more from VAUX. This is still open.

The drive took three attempts, each run with the pump bench at slow, tt and fast.

**Top-plate catch onto the driver rail.** VAUX was fed from the main top plates through two series PMOS, one gated by the level-shifted GP request and one by the GP predriver, so the catch was open from the bottom plate rising until GP fell. The window was only about 0.4 ns and moved about 60 mV a packet into the 4 pF rail, so VAUX settled at 1.18 to 1.22 V at slow and 1.43 to 1.50 V at fast. At slow with VOUT at 1.8 V the pump delivered 89 uA and the charging plate ended 237 mV below VDD. With VAUX that low the GP level shifter took 6 ns to release, K rose at the next phase edge, and the charge phase was lost. Two fixes from this attempt stayed: the level shifters are four times wider (cross pair 2 um, pull-downs 8 um), and the refresh device is a PMOS, because an NMOS refresh gated from VAUX left GN a threshold below VDD. With VAUX held at 1.2 V the pump then delivers 234 uA at slow instead of 56 uA. A run with VAUX held at an ideal 2VDD also showed that the top plate peaks only 16 mV below it, so no rail fed from the top plates can also serve as their n-well.

**Driver slice and well rail, started by a clamp.** The slice and VW went in, and VAUX was started only by a PMOS from VDD gated by VW. At fast with VOUT at 1.8 V this delivered 1205 uA with the charging plate 14.6 mV below VDD and the top plate 69 mV below its well. At slow the operating point left VAUX at 0.5 V and nothing switched. With VMAX behind the clamp it ran from the operating point (397 uA at 1.8 V, 16 mV), but from VAUX and VW at 0 V with VOUT at 0.2 V, 1.1 V or 1.4 V it stalled with VAUX between 0.9 and 1.05 V. The cause is the thick-oxide PMOS at ss and -40 C, which carries 3 uA per um at 1.0 V of source-to-gate voltage and 23 uA per um at 1.5 V, so with VAUX near VDD the four PMOS pull-ups in the GP and K paths take about 10 ns together.

**Start doubler in the VDD domain.** A cross-coupled doubler driven from the phases was added in parallel with the slices. With 2 pF units it started the pump from VOUT at 0.2 V and from the operating point at every held output, but not from VAUX and VW at 0 V with VOUT at 1.1 or 1.4 V at slow, where VAUX stayed at 1.03 V. Unloaded it reaches 2.1 V at slow, but only 1.46 V with 30 uA, while the stalled VAUX logic draws about 35 uA per volt of VAUX, most of it in the GP swing. With one 3.5 pF unit a half and switches twice as wide it lifts VAUX far enough, and every start in the table above succeeds. This is the committed circuit.

### Power-up of the reworked drive

An independent review of the reworked drive (cases D1 to D5 in the design review) found junctions forward-biased in the first transfers after a supply ramp or a power-down, bootstrap nodes kicked below VDD, and thin-oxide sense nodes kicked above 1.32 V. The pump_powerup bench ramps VDD from 0 V over 1 us with both phases low and VOUT held at vhold, starts the phases at 1.2 us and prints the largest forward voltage of any source or drain junction of pump_core (junction_fwd_v), the largest drop of a bootstrap node below VDD after release (gn_low_v) and the largest voltage across two terminals of a thin-oxide device (lv_max_v). Before the mends it gave 1.04 V, 1.04 V and 1.51 V at fast with VOUT at 0 V. Four attempts were run with it.

**VW fed from the start doubler.** A PMOS pair from the start doubler plates to VW, and a PMOS from VMAX to VW with its gate on VSS, were meant to lift VW ahead of the first transfer. The pair conducts both ways and pulled VW down to the doubler peak, below the top plates: at slow with VOUT at 1.8 V the pump delivered 208 uA with the charging plate 166 mV below VDD. Both were removed.

**Refresh PMOS and GN.** The refresh PMOS well on VW, with a diode-connected thick-oxide NMOS from VDD to GN, kept GN within 0.76 V of VDD at fast, but the back bias of the refresh PMOS left the charging plate 167 mV below VDD at slow. The refresh PMOS now has a well of its own (NR), switched by two PMOS to the higher of GN and VDD, so its junction is reverse-biased at every GN. GN itself still dips below VDD on the first falls of K (row bootstrap_low, open).

**Thin-oxide sense nodes.** Thick-oxide readers for SG slowed the KON path and cost 29 uA and 34 mV of charging at slow. A 75 fF MIM load on each of SG and SK holds the kick from the 2.4 V edges of GP and K, and both nodes now stay below 1.32 V. The start doubler PMOS also got a well of their own (XW, the higher of the two doubler plates), because VAUX lags the plates by up to VDD at the first edges. A series node of the GPON request gate still reaches 1.37 V once at release at fast (row lv_stress, open).

**Bottom plates held until VW is up.** A sense of VW above VDD held both bottom plates low through a series NMOS in the bottom-plate driver, and tied VW to VAUX until then. It cut the largest forward junction to 0.63 to 0.84 V, but the bottom plates then started 300 ns after the phases at slow and the charging plate ended 18.5 mV below VDD at slow with VOUT at 1.8 V (11.4 mV without it). It was not kept. Without it the pump_powerup bench gives 0.94 to 1.10 V at the first transfers (row junction_forward, open). The junctions conduct for about 50 ns, until the bootstrap peaks have pumped VW up.

## Comparator

**Wrong decisions 2 mV from the threshold.** The first StrongARM decided wrongly for inputs up to 2 mV apart, because the input pair's channel charge kicked back onto VFB and VREF as SAMPLE rose. Dummy devices with drain and source tied to the tail node (SWING) now take the opposite charge.

**Dummy current.** The dummies first hung on a node that drew DC current from the inputs. They now sit on a follower, so the inputs see only gate capacitance.

**Offset of 20 mV at VFB.** The minimum-size latch gave an offset sigma of 19.9 mV at VFB in the 10-seed comparator_offset run at tt, about 40 mV at VOUT, which used up the whole accuracy budget. The latch was enlarged (NMOS 3 um / 0.4 um, PMOS 1 um / 0.26 um), and the same run gives 6.8 mV. The decision time at slow is now 1.24 ns, which still fits the half period.

## Clock generator and control

**Lopsided SAMPLE pulse.** The first delay chain was built from stages of one polarity, so the rising and falling delays differed and SAMPLE was much wider on one edge of CLK than on the other. The chain now alternates stage polarity.

**FIRE came too late.** The advance signal (ADV) that lets control latch DECIDE came too late to leave FIRE its 1 ns before the next CLK edge. The ADV tap now follows SAMPLE by about 0.6 ns, through a long-channel stage that limits its spread over corners.

**Power-down leakage in clock_gen.** With PD high the gated chain still leaked through its foot devices. They took a PD-driven foot and a longer channel.

**Counter lost its state at fast.** Stage 4 of the counter in control dropped its value at the fast corner. Each stage now has its own local clock inverters, and its feedback is weak enough to lose to the input path while the two clock phases overlap.

**control had no power-up state.** After a supply ramp with PD low, the DONE latch and the test-mode latch (TL) of the counter design kept whatever state the ramp left. With TL high and DONE low, PRECHARGE and DISCHARGE were on together (511 uA at tt until the first DECIDE, and for ever with CLK stopped), and with DONE high the precharge was skipped. The seven-stage counter (222 transistors, the largest block of the doubler for a 64-count delay) was replaced by an RC timer: a switched 1 Mohm rhigh resistor charges a 0.8 pF MIM capacitor from the release of PD or from the supply ramp, and DONE is the capacitor voltage through two inverters. DONE is therefore a function of a capacitor that powers up empty, and TL is cleared while DONE is low. The cell has 44 transistors. The control bench gives a precharge of 0.49 us at tt, 0.72 us at slow and 0.33 us at fast, against 0.64 us for 64 decisions. The control_powerup bench ramps the supply with DECIDE held low (clock stopped) from each of the four forced states of DONE and TL, and finds no overlap of PRECHARGE and DISCHARGE and the right states after the ramp. On the counter design the same bench never ends the precharge (its measure fails), and the run is void.

## Benches

**Comparisons read as redirections.** In an ngspice control block, `<` and `>` redirect output to a file. Measures and conditions use `lt` and `gt`.

**Load source gave NaN at 0 V.** A load written with `max(v(load),0)` made the operating point fail with the output at 0 V. The load is now a smooth tanh that turns off below 0.2 V.

**Power-down current decayed through the run.** With `uic` the supply current started from an unsolved state and decayed through the whole window, so it read high and depended on the run length. The powerdown bench now starts from a DC operating point with only VOUT set.

**No-load supply current read 43.9 uA.** The first no-load run started VOUT 10 mV below the threshold. The first packets after the operating point are weak, so the pump fired three times in a row before settling, and the window from the first firing to the last held that catch-up charge. The run at tt read 43.9 uA, against 31.5 uA over one steady packet interval of the same waveform (the pump fires about every 1.95 us without load, and 22.2 uA is drawn between firings). The no-load run now starts 3 mV above the threshold, lasts 6 us, and is averaged over its last three firings, which are two whole packet intervals with one packet from each half.

**Timestep too small at CLK and PD.** One mismatch sample at tt stopped at 48 ns with "timestep too small" at node clk, and a run with a longer print step stopped at node pd. Each pin was fed through 200 ohm into gates alone, a time constant below 1 ps. Each bench now places an estimated 20 fF of route capacitance on CLK, PD and TEST, and the sample runs through.

**Operating points that fell back to a transient start.** In the first full run, dynamic gmin stepping, true gmin stepping and source stepping all failed on the no-load regulation run at tt, on every testmode run and on the step run at fast. ngspice then found its operating point by a transient ramp, which did not hold the initial condition, so the no-load run started with VOUT at 0.85 V. With KLU as the linear solver every operating point of the CI decks converges at the first attempt, with no stepping, so the simulator options now select KLU.

## Wake and start-up

**VOUT never came up with 200 uA.** In the first full run the output stayed between 0.13 and 0.22 V after wake and after the supply ramp at every corner. Three causes were found in turn, and the third is still open.

1. The precharge lasted 16 decisions (160 ns), and the 120 um precharge PMOS, which is saturated while VOUT is low, had lifted VOUT to only 0.55 V at tt when the pump took over. The counter in control now has seven stages, so the precharge lasts 64 decisions (640 ns), and the precharge PMOS is 360 um wide, which brings VOUT within 50 mV of VDD in 0.31 us at slow under 200 uA. Its gate driver was doubled to match.
2. With VOUT near VDD neither PMOS of the reservoir's well selector conducts, and the precharge gate driver drained the well rail to 0.63 V at slow, so the precharge gate rose only to 0.32 V and the switch stayed on. A 2 pF MIM capacitor on the well rail now holds it at 0.89 V or more while the gate charges, and the switch turns off.
3. With its output held at 1.1 V at slow, the pump core alone delivers no current (-22 uA): both top plates stay at the output voltage on every edge. At 1.4 V it delivers 459 uA, but its charging plate ends 587 mV below VDD. The pump core only works near its regulated output, so wake and start-up still fail at tt and slow. At fast, where VDD is 1.32 V, wake settles in 1.14 us and start-up in 2.94 us. The failure is recorded as the row pump_delivery_near_vdd and stays open.

**The settle time passed on a stuck output.** The settle time was taken against the mean of the last 0.5 us, so an output stuck at 0.16 V read as settled in 2 to 3 us and met the wake and start-up rows. The measurement now fails when the final value is not within 54 mV of 1.8 V.

**Start-up stopped at 1.39 V at slow.** With the reworked pump and the RC timer the supply-ramp run at slow reached 1.39 V and stayed there, although the pump fired on every edge. The precharge switch conducted from VOUT back to VDD: the reservoir's well rail ended the ramp at 0.91 V, and charging the 1 pF precharge gate from its 2 pF capacitor pulled it to 0.78 V, below VDD and VOUT, where neither selector PMOS conducts. The precharge gate then sat at 0.78 V. A second pull-up of the gate from VOUT fixed start-up but shorted the well rail to VOUT whenever VOUT was below VDD, and drew 690 uA in power-down at fast (the first CI run of this round). It was removed, and the rail capacitor went from 2 to 8 pF.

**No-load run found two firings in 6 us.** With the reworked drive the operating point leaves VAUX near VOUT and a bootstrap node at 0 V, so the charging half's top plate sits at VOUT and the first packet after it is 42 mV instead of 21 mV. The next firing then comes 4 us later, and the run found too few firings to average. The no-load run now starts below the threshold, takes that packet at the first edge, and runs 9 us.

**Convergence at the clock pin after the step to 200 ps.** The loaded regulation, step and test-mode benches were moved to 200 ps steps after side-by-side runs at one corner each gave the same figures within a tenth of each margin. In the last CI run the tt test-mode run and one mismatch sample stopped with 'timestep too small' at node clk, and the slow regulation, step and test-mode runs found no operating point. These rows are open; whether the step size or the reworked pump causes them has not been separated.

## Accuracy

**Comparator offset near the whole mismatch budget.** With the cells redrawn, the netlist order changed and so did the fixed-seed draws. The 10-seed comparator_offset run at tt then gave a sigma of 7.72 mV at VFB, about 46 mV (3 sigma) at VOUT, more than the 42 mV of the first run and more than the budget. The input pair went from 3 to 4 um2 (4 um / 1 um, dummies 2 um / 2 um to keep the channel-charge cancellation) and the latch NMOS from 3 to 4.5 um wide. The same run gives 7.17 mV. An 8 um2 pair gave 4.63 mV but made 9 wrong decisions at slow and drew 33 uA at tt, so it was not kept. The comparator bench gives a decision of 1.51 ns at slow and 21.3 uA at tt (16.9 uA before).

## Pump core layout

The drawn core is built by `make layout` from its Magic script and signed off alone by `signoff run signoff/pump_core.toml`. The figures below come from the pump bench at slow (ss, 1.08 V, -40 C, output held at 1.8 V).

**Magic crashed while sizing the generated devices.** The script first loaded each generated cell to read its bounding box and then loaded the top cell again. After a few devices the edit cell became a descendant of a generated cell, and the next box went out of bounds and crashed Magic. Each size is now read from a temporary instance in the top cell, which is deleted at once.

**pSD findings at the gate ends.** With the gate contact drawn on top only, the generator moved the pSD edge to 0.22 um from the bottom end of every gate, and the KLayout deck reported pSD.i and pSD.j on each transistor. Both gate contacts are drawn again, the generator's own vias are switched off, and the script places its own Via1 columns so that Metal2 stays clear of the gate contact rows.

**Small Metal2 and Metal3 areas.** The via stacks that tie each guard ring to its riser were 0.3 um squares, under the 0.144 um2 minimum of Metal2 and Metal3. Their pads are now 0.6 by 0.3 um. The same pass moved the gate Via2 up its Metal2 pad, which had come within 0.17 um of the source and drain columns, widened the lower gate contact to the Metal1 minimum area and gave the Via1 columns their Metal2 end cap.

**TopVia1 enclosure and TopMetal spacing.** TopMetal1 must enclose TopVia1 by 0.42 um, so every TopVia1 has its own 2.8 um pad. The bootstrap capacitor's top-plate pad sat 1.0 um below its plate, which is a notch under the 1.64 um TopMetal1 rule, and was moved 1 um further down. The two TopMetal2 plate buses are 6 um apart to keep the 2.0 um TopMetal2 space.

**LVS refused the estimated wire loads.** The device list held five ideal capacitors that stood for the wiring before the layout existed. LVS fails on ideal elements, and the extracted core carries these loads itself, so they were removed.

**The pump bench probed the output switches by name.** The extracted core renumbers its devices, so `@n.xdut.xmpo_a...[ids]` had no vector and the write failed. The bench now drives a replica of each output PMOS from the core's own nets (VOUT, GP, TOP and VMAX) and probes the replica's channel current, which is the same quantity. A first attempt read the replica's drain terminal current instead, which includes the gate-drain charge and gave 0.26% of reverse charge against 8e-9% from the channel current.

**The extracted core delivered -110 uA.** The first layout placed each half in one row of 400 um with one channel slot for every net. Logic nets carried 40 to 60 fF of wiring, the gate-drive chain ran twice as slow as on the schematic, the kick came after the end of the charge phase and the bootstrap gates never charged up. The halves were reordered by signal flow and the channel was packed by net extent (9 slots instead of 43), which brought the logic nets to 12 to 18 fF, the delivery to 307 uA and the charging plate to 81 mV below VDD.

**Folding the halves cost delivery.** The one-row core measured 815 by 205 um, so each half was folded into five rows, with the rows joined by Metal4 folds at the row ends. The first fold gave 229 to 258 uA, because GP, K, PH and PHB now ran beside the logic tracks of every row and coupled into them (PHB had 17 fF to GP alone). These nets have their own slots with 1.7 um of space, which gave 295 uA. The logic tracks coupled into each other as well, so their pitch went from 0.75 to 1.2 um, and the folded core now delivers 308 uA with the charging plate 79 mV below VDD, on 107,000 um2. A pitch of 1.6 um gained only 0.4 uA more.

**Folds crossed the shared devices.** A fold from the last half row into the row of shared devices at the spine end ran under the risers of those devices, and two folds that met in one channel at the outer end shared an x position. Folds into the shared row now go round the outer end, and all outer folds take their own positions. The shared row is never split, because a split would leave its nets without a fold (PDI was open in LVS).

**The charging plate is 79 mV short at slow.** The extracted wiring adds 10 to 18 fF to each net of the gate-drive chain, and at slow the kick (K) rises 7.1 ns after the phase edge instead of 4.4 ns on the schematic. The charge switch then conducts for about 3 ns of the 10 ns phase. The pump still delivers 308 uA (250 uA needed), but the charging plate ends 79 mV below VDD against the 20 mV row, which stays open for the gate-drive rework. The weakest stages are the 0.5 um NMOS of the request gates (GPON switches 0.77 ns after the edge against 0.24 ns) and the level shifters with 0.5 um pull-ups (LSGN takes 1.7 ns against 1.0 ns).

The pump bench of `signoff/doubler.toml` at slow was run on both netlists with `signoff sim signoff/doubler.toml pump --corner slow`, once as configured (extracted core) and once with `--schematic`. The time is that of one ngspice run at 1.8 V on one thread.

| Figure | Schematic | Extracted |
|---|---|---|
| delivered_ua, output at 1.8 V | 365.78 | 308.33 |
| shortfall_mv, output at 1.8 V | 5.22 | 79.13 |
| reverse_pct, output at 1.8 V | 8.0e-9 | 7.5e-9 |
| delivered_ua, output at 1.1 V | -22.10 | -12.47 |
| ngspice time | 7.6 s | 16.6 s |

The extracted netlist adds 458 wiring capacitors to the core's 136 devices. The closed loop also regulates on the extracted core. With the earlier track pitch of 0.75 um (295 uA at slow), the regulation bench at tt with 100 uA gave 1.8055 V (1.8062 V on the schematic) with 18.7 mV of ripple, and 1.7677 to 1.8521 V for the mean and 3 sigma of its 10 mismatch samples.

## Pump core layout for the reworked drive

The drawn core was redrawn for the driver rail, the well rail and the start doubler. The four new 3.5 pF units take a third row of the capacitor array, in the same A B A B columns: the driver slices sit in the inner columns, where they share the column's bottom plate, and the start doubler sits in the outer ones. A lower unit that does not share a plate with the unit above climbs on a strap of its own, TopMetal2 over the units above for a top plate and Metal4 under them for a bottom plate, and changes to TopMetal1 or Metal5 above the array to cross the other buses. The 4 pF VAUX capacitor and the 0.5 pF VW capacitor sit in the shared row with the rail devices. The output PMOS and slice PMOS wells are on VW, and the refresh PMOS well is on its own GN.

**The pump post found no thick-oxide device on the extracted core.** The post read only the netlists that the run's cells.spice includes, but a run on the extracted core writes the netlist into cells.spice itself. The post now reads the listing as well, and a test covers it.

**LVS refused the estimated wire loads again.** The reworked device list carried estimates for the rails and the plates. They were removed once the layout matched, and again after the review cases were merged (129 devices on each side).

**A feed came 0.35 um from its own stub.** After the rows were reordered, the TOP_A feed stood 0.35 um from the TopMetal1 stub of the same net, which the deck reports as a notch (TM1.b). The slice PMOS now comes ahead of the feeds in the first row. When the longer first row put the TOP_B feed 1.15 um from its stub, the script was changed to join a feed to any stub of its own net closer than 5 um, across the bus.

**The first drawing slowed the drive at slow.** With the rows in their old order the extracted core delivered 311 uA at slow with the charging plate 110 mV below VDD, against 412 uA and 10.6 mV on the schematic. PHB carried 72 fF on its 0.5/1 um inverter because the start-doubler drivers sat in the first row, SG carried 47 fF on its 2 um inverter two rows from the kick request, and GN carried 47 fF because the VW pair sat at the outer end. The rows now follow the drive chain: the phase inverter sits with the request gates and the start-doubler drivers, the gate sense with the kick request, and the bootstrap node (VW pair, bootstrap capacitor, refresh PMOS, charge switch and slice switch) next to the spine. This brought PHB to 24 fF, SG to 12 fF and GN to 36 fF. The merged review cases added the refresh-well switches, a 75 fF capacitor on each sense node (SG, SK) and the start doubler's own well (XW), and the first row now takes 122 um, so that the output switch stays in it.

**Wider request gates and shifter pull-ups made it worse.** Request NMOS of 1 um and level-shifter pull-ups of 3 um moved the kick 0.14 ns earlier, but their larger switched charge pulled VAUX down by 60 mV, so the charging plate ended 80 mV below VDD instead of 67 mV. The GP shifter alone at 3 um gave the same result. Neither change was kept. A second floorplan with both gate drivers next to the fold into the first row moved the wiring from GP onto GPON, SG and K and saved nothing.

**The wiring on the VAUX nets costs the drive its margin.** The nets that swing to VAUX (GP, GPD, LSG, LSGN, K, KD, LSK and LSKN) carry about 225 fF of wiring in each half, which loads the driver rail. VAUX sits at 1.63 to 1.80 V at slow instead of 1.79 to 1.94 V, every thick-oxide pull-up is slower, the GN peak falls from 2.47 to 2.25 V and the kick comes 4.8 ns after the phase edge instead of 2.8 ns. With these wiring capacitors deleted from the extracted netlist, the pump_start run at slow starts and gives 398 uA and 22.8 mV. A 14 um bootstrap capacitor (12 um now), which restores the kick ratio lost to the wiring on GN, gave 375 uA and 45.6 mV and kept the top plates 17 mV below VW. It was not kept, because the row stays open with it.

**The extracted core does not start at slow.** In the pump_start run at slow, from discharged rails, VAUX stops at 1.14 V with the output held at 1.1 V or 1.8 V. The start doubler's top plates swing only between 0.40 and 1.48 V, because xp loads them into VAUX and xn can't refresh them to VDD, and at 1.14 V the kick chain never lifts K. The schematic starts and has VAUX at 1.45 V after 200 ns. The pump run at 1.1 V finds no operating point on the extracted core: gmin stepping, source stepping and the transient start all fail. Without the initial condition on VOUT it converges, but into the same stalled state, and the pump delivers nothing. In trials on the extracted netlist, a start unit of 60 um (5.4 pF) started the pump (358 uA and 65 mV at 1.8 V), and start switches twice as wide did not.

**Extracted against schematic after the merge.** The pump bench of `signoff/doubler.toml` was run with `signoff sim signoff/doubler.toml pump --corner slow --at vhold=1.1,1.8` and the same at fast, once as configured (extracted core) and once with `--schematic`. Each call also runs the two offset points of the near-VDD and test-mode rows, so it makes three ngspice runs on one thread each. The extracted netlist adds 532 wiring capacitors (3.17 pF) to the core's 129 devices.

| Corner, output | Delivered, schematic (uA) | Delivered, extracted (uA) | Charging plate, schematic (mV) | Charging plate, extracted (mV) | Top plate above VW, extracted (V) |
|---|---|---|---|---|---|
| slow, 1.8 V | 376.4 | 330.9 | 14.6 | 51.7 | -0.029 |
| slow, 1.1 V | 757.3 | 0.01 | 22.0 | no transfer | 0.069 |
| fast, 1.8 V | 1197.7 | 1166.4 | 13.3 | 39.8 | 0.096 |
| fast, 1.1 V | 1732.4 | 1734.7 | 16.6 | 51.2 | 0.071 |

| Call | Schematic | Extracted |
|---|---|---|
| slow, 1.8 V (three runs) | 44 s | 115 s |
| slow, 1.1 V (three runs) | 40 s | 110 s |
| fast, 1.8 V (three runs) | 61 s | 123 s |
| fast, 1.1 V (three runs) | 59 s | 135 s |

On the schematic the top plates stay 0.09 to 0.19 V below VW, and on the extracted core they rise up to 96 mV above it at fast, because VW follows the lower GN peak. The schematic run 0.2 V below 2VDD at slow finds no operating point (the transient start fails), which the extracted core does not share. On the extracted core pump_start at slow still stops with VAUX at 1.0 V after the merge.

