Design review
=============

The plan of the doubler was reviewed before design work by working concrete cases through it at the worst corner. A second review of the plan added three cases (N1 to N3), the review of the first circuit added cases C1 to C7, a review of the reworked switch drive added cases D1 to D5, a review of the new precharge switch added cases P1 to P4, and a review of the drawn core and of the start sequence added cases W1 to W9 and R-H1 to R-H7. Each row gives the failing case, its severity, the fix that is in the circuit, and the test or run that covers it. Figures come from schematic simulations, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V and -40 C a charge switch gated by the other top plate sees only VOUT on its gate, so the charging plate stops near 0.8 V and the pump delivers 80 to 130 uA.
     - high
     - Each charge switch is an hv NMOS with its own bootstrap capacitor, kicked by a driver on the driver rail VAUX (about 2VDD), and refreshed to VDD between packets by a PMOS.
     - Rows charging_plate (pump bench at slow, VOUT held at 1.8 V) and pump_delivery (every corner) in CI. At slow the charging plate ends 11.4 mV below VDD and the pump delivers 404 uA, see the recorded runs below.
   * - R2
     - With PD high and CLK running, clock_gen and the comparator keep switching (about 17 uA), and lv driver leakage at 85 C adds up to 1.8 uA.
     - high
     - PD gates CLK at the first gate of clock_gen and holds SAMPLE low. The final PMOS of each bottom-plate driver takes L = 0.25 um.
     - Row powerdown_current (powerdown bench at fast, IDD averaged over whole CLK periods after 1 us) in CI.
   * - R3
     - The plain sum of the two terms of the averaged relation overstates R_OUT by up to 40% near the corner where this design sits, so the model misses the 2% agreement row.
     - high
     - The model uses the settled two-phase relation, and the model bench prints the plain sum beside it (sum_error_pct, rout_sum_ohm).
     - Rows model_agreement (0.69 to 1.23% in the last CI run, against 2%) and model_output_resistance in CI. The plain sum overstates R_OUT by 38 to 43% there.
   * - R4
     - A dead time made in the VDD domain lets the outgoing bottom plate fall while its output PMOS is still on, and VOUT flows back.
     - high
     - Each half orders its own edges inside pump_core from sense inverters on its switch gates (bottom plate falls only after the PMOS gate is near VOUT, the PMOS turns on only after the bottom plate has risen).
     - Row reverse_charge (pump bench, every corner) in CI.
   * - R5
     - Comparator kickback on a VREF that carries only gate and wire capacitance pulls VOUT low by more than 54 mV.
     - high
     - The divider carries four 0.5 pF MIM unit cells on VREF, equal to what VFB sees. The comparator also cancels its input-pair channel charge with dummy devices.
     - regulation bench feeds VREF through 10 kohm in CI. Recorded runs with the VREF source at 0, 10 k and 100 kohm, see below.
   * - R6
     - The comparator offset and the no-load current budgets could not both hold.
     - medium
     - Input pair of 3 um2 each, offset budget of 20 mV at VOUT.
     - supply_current at tt, output_mismatch at tt with 10 seeds.
   * - R7
     - On wake and start-up a top plate is driven below VSS while the VOUT-domain drivers have no supply.
     - medium
     - Both bottom plates are low in power-down, the gate drivers run from VAUX, which a VDD-domain doubler lifts above VDD before the first packet, and VOUT is precharged to VDD through an hv PMOS whose n-well sits at the higher of VDD and VOUT.
     - Rows wake_top_plate and startup_top_plate (every corner) in CI. The pump bench prints the lowest top plate (0.46 V at fast). Wake meets both rows at tt. Both rows stay open at slow, see signoff/pending.
   * - R8
     - After test mode VOUT sits near 2VDD, and only the divider drains it.
     - low
     - control holds DISCHARGE after TEST falls until the first DECIDE.
     - Row test_exit (testmode bench, VOUT 2 us after TEST falls, every corner) in CI.
   * - N1
     - At no load one packet lasts about 2 us of divider current, so a fixed 2 us window often holds no firing and the supply current misses the refill.
     - high
     - The no-load run starts VOUT just above the threshold, with the precharge finished, lasts 6 us, and is averaged over its last three firings (two whole packet intervals, one packet from each half). The measurement fails when fewer are found.
     - Row supply_current at tt and the no-load runs of output_accuracy and ripple at every corner, which print firings and window_us. The window rule has its own tests.
   * - N2
     - A precharge PMOS whose gate is driven from VDD conducts from VOUT back to VDD once VOUT is above VDD, and clamps the output in test mode.
     - high
     - The precharge PMOS gate is driven by a level shifter and an inverter on the reservoir's own well rail, so its off level follows the higher of VDD and VOUT.
     - testmode bench (rout_ohm) at every corner.
   * - N3
     - In power-down both pump halves conduct, giving a static path from VDD through VOUT to VSS.
     - high
     - PH_A and PH_B both low put both halves in their charge state with the output PMOS off. The output PMOS gate-off level is VAUX and its n-well is VW, and neither has a path to VOUT.
     - Row pump_powerdown_path (pump_leak bench at fast, current into VOUT) and row powerdown_current in CI.
   * - C1
     - The bootstrap of the first circuit had no start path: each refresh device took its gate from the other half's bootstrap node, so with both low neither half refreshed, and with VOUT held at 1.1 V at slow the pump delivered -22 uA.
     - high
     - Each bootstrap node is refreshed by a PMOS gated by its own kick (K) with its well on GN. The drivers run from VAUX, fed by a 3.5 pF slice of each half, and a cross-coupled doubler driven from the phases lifts VAUX before the VAUX logic works.
     - Rows pump_delivery and pump_delivery_near_vdd in CI (868 uA at slow with VOUT at 1.1 V). The pump_start bench starts with GN, VAUX and VW at 0 V and reaches the same figures at every corner.
   * - C2
     - The output PMOS drain-to-well junction of the first circuit was forward-biased by 0.79 V on every transfer at fast.
     - high
     - The output PMOS n-well sits on VW, taken from the bootstrap peaks (VDD plus about 0.7 VAUX), above every top plate.
     - pump bench figure top_well_max_v, every corner and held output (at most -0.082 V, fast at 2.44 V). The gate-off level (VAUX) is still up to 0.36 V below the top-plate peak, which the design notes list as open.
   * - C3
     - The bootstrap nodes of the first circuit reached 3.66 V in test mode at fast.
     - medium
     - The kick comes from VAUX, which is fed from VDD and not from VOUT, with a kick ratio of about 0.7.
     - pump bench figure hv_max_v over every sg13_hv device (2.95 V at fast with VOUT held at 2.44 V).
   * - C5
     - reverse_pct of the pump bench read as met when the pump delivered nothing.
     - low
     - The figure fails when the packet is not positive.
     - Measurement test test_pump_reverse_needs_a_packet.
   * - C4
     - control had no power-up state. With TL high and DONE low after a supply ramp, PRECHARGE and DISCHARGE were on together (511 uA at tt until the first DECIDE, for ever with CLK stopped), and with DONE high the precharge was skipped.
     - medium
     - The precharge counter is replaced by an RC timer (1 Mohm rhigh, 0.8 pF MIM) that powers up empty, so DONE is low after every ramp, and TL is cleared while DONE is low. A start-up run at slow that stopped at 1.39 V was traced to a second cause in the reservoir: its well rail sagged below VDD while VOUT sat between VDD and VDD plus a threshold, so the precharge switch conducted backwards. The rail capacitor went from 2 to 8 pF. A pull-up of the precharge gate from VOUT was tried first and drew 690 uA in power-down at fast, where VOUT is held at 0 V, so it was removed. The precharge PMOS and its rail were later replaced by an hv NMOS follower (review of the precharge switch below).
     - Rows control_powerup and control_powerup_state in CI: a supply ramp with DECIDE held low (clock stopped) from each of the four forced states of DONE and TL, every corner. The counter design fails this bench. Row startup in CI. Start-up of the whole doubler from the same four states, held until the middle of the ramp, outside CI, in the table below.
   * - C6
     - CI took 47.6 minutes on 8 cores and 280 CPU minutes, too long for a 2-core machine.
     - high
     - control went from 222 to 44 transistors. The loaded regulation runs end at 2 us instead of 3 us, wake at 4 us and start-up at 4.5 us instead of 6 us. Each change was checked side by side against the run before it (figures in the design notes and below).
     - CI time of a clean clone, recorded in the README: 120.8 CPU minutes and 17.1 minutes on 8 cores in the last run, inside the 150 CPU-minute budget, with every row on the extracted core. The trials and the runs between are in the design notes (section CI time).
   * - C7
     - Every schematic was a generated list of devices with a label on every pin, and CI rejected an edit made in xschem.
     - medium
     - Every cell is drawn in xschem with wires and a small library of drawn gate cells, and pump_core as one drawn half (pump_half) placed twice beside the parts the halves share. The generator and its CI step are retired.
     - ``make compare`` (netgen, flattened, sizes compared): every redrawn cell matches its earlier netlist uniquely (clock_gen 93, comparator 39, divider 18, reservoir 31, control 51 and pump_core 141 devices, design notes). LVS of the drawn pump core against pump_half and pump_core in ``signoff run signoff/pump_core.toml``.

Case C4 was also run on the whole doubler, once and outside CI, with ``make powerup-states``, which calls ``signoff sim signoff/doubler.toml startup --corner tt,slow,fast --at hold=1 --at done0=0,1 --at tl0=0,1 -j 4``. The startup bench (supply ramp from 0.1 to 2.1 us, 200 uA) then ties DONE and TL through 200 ohm to VSS or to the ramping VDD, as the state under test asks, and opens both switches at 1.1 us, the middle of the ramp. From there control must correct its state on its own. Unlike the rest of this table, these figures come from the extracted pump core (capacitance only, parallel fingers merged), with the other cells on their schematic netlists. The core is the one with the 60 um charge switches, 22 um bootstrap capacitors and the 1 um VW pair. The limits are those of the startup row (at most 5 us) and the startup_top_plate row (at least -0.3 V).

.. list-table::
   :header-rows: 1

   * - DONE
     - TL
     - Corner
     - Settle time (us)
     - Lowest top plate (V)
     - startup
     - startup_top_plate
   * - low
     - low
     - tt
     - 2.5011
     - -0.1857
     - met
     - met
   * - low
     - high
     - tt
     - 2.5012
     - -0.1843
     - met
     - met
   * - high
     - low
     - tt
     - 2.5013
     - -0.1812
     - met
     - met
   * - high
     - high
     - tt
     - 2.5011
     - -0.1798
     - met
     - met
   * - low
     - low
     - slow
     - 3.5185
     - -0.000003
     - met
     - met
   * - low
     - high
     - slow
     - 3.5185
     - -0.000003
     - met
     - met
   * - high
     - low
     - slow
     - 3.5185
     - -0.000003
     - met
     - met
   * - high
     - high
     - slow
     - 3.5185
     - -0.000003
     - met
     - met
   * - low
     - low
     - fast
     - 2.1131
     - -0.1255
     - met
     - met
   * - low
     - high
     - fast
     - 2.1110
     - -0.1255
     - met
     - met
   * - high
     - low
     - fast
     - 2.0814
     - -0.1841
     - met
     - met
   * - high
     - high
     - fast
     - 2.0814
     - -0.1841
     - met
     - met

All 12 runs finished and met both rows, with the startup bench at steps of at most 90 ps. At 100 ps steps the run at fast with DONE held low and TL held high had stopped at 1.86 us with 'timestep too small' at node clk, so the bench now takes the step limit of the test-mode and load-step benches. At tt and slow the four states settle within 0.2 ns of each other, and the lowest top plate differs by at most 6 mV. At fast the timer has reached the DONE threshold by 1.1 us, so the two runs with DONE held high skip the precharge during the ramp. They settle 30 ns earlier than the two with DONE held low, with a lowest top plate of -0.184 V against -0.126 V.

After the release from DONE low and TL high, PRECHARGE and DISCHARGE were on together for 3.5 ns at a VDD of 0.6 V, below the half supply from which the control_powerup measure counts overlap (design notes, section "Clock generator and control").

The target was run again on the core with the start sequence (commit "Widen the top-plate sense of the K request to 4 um, so the top plate stays above -0.3 V in the start-up at fast"), with the same call. All 12 runs met both rows. The settle times were 2.425 to 2.426 us at tt, 3.107 to 3.116 us at slow and 2.035 to 2.051 us at fast, and the lowest top plate -0.293 V at tt, -0.000001 V at slow and -0.29995 V at fast, which meets the -0.3 V of the row by 0.05 mV in the two runs with DONE held high. At fast the timer runs out during the ramp, so the hold ends with VDD near 0.85 V and VOUT near 0.07 V (case R-H5), and the first transfers then take the top plates down to the row.

Review of the reworked drive
----------------------------

The reworked switch drive of pump_core was given to a reviewer who had no part in it, with the specification and the plan only, to break it with concrete cases. The reviewer simulated pump_core alone at slow and fast with its own decks. Its cases follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - After a supply ramp with both phases low, VW ends at 0.42 V (slow) to 0.69 V (fast), and the first transfers lift top plates, slice plates and bootstrap nodes up to 0.96 V above the VW well, and a start doubler plate 0.72 V above the VAUX well.
     - high
     - The start doubler PMOS have a well of their own (the higher of the two doubler plates). A sense that held the bottom plates until VW was up cut the rest to 0.63 to 0.84 V but cost 300 ns of start and 7 mV of charging at slow, and was not kept. Open.
     - Row junction_forward (pump_powerup bench, every corner): 0.84 to 1.25 V on the extracted core against 0.3 V, listed in signoff/pending with three attempts.
   * - D2
     - In power-down nothing refreshes the bootstrap nodes, and the first falls of K after release kick GN to 0.22 V at fast, so the refresh PMOS's VDD source was 1.10 V forward into its GN well.
     - medium
     - The refresh PMOS well is switched to the higher of GN and VDD, so that junction stays reverse-biased. A refresh PMOS four times wider and an added NMOS refresh gated by KD cut the dip to 0.53 to 1.00 V and 0.50 to 0.74 V and were not kept (design notes). The dip of GN itself is open.
     - Row bootstrap_low (pump_powerup bench): 0.55 to 1.74 V on the extracted core against 0.3 V, listed in signoff/pending with three attempts. Row junction_forward covers the junction.
   * - D3
     - The Miller charge of the 2.4 V edges of GP and K lifts the thin-oxide sense nodes SG and SK to 1.50 and 1.41 V at fast.
     - medium
     - A 75 fF MIM load on SG and on SK. On the extracted core a bottom plate still reaches 1.365 V at the first charge phase at fast, and the thin-oxide inverter outputs overshoot their rails by 10 to 40 mV. A bottom-plate driver twice as wide (1.351 V) and 100 fF sense loads as well (1.346 V) were not kept.
     - Row lv_stress (pump_powerup bench): met at tt and slow, 1.365 V at fast against 1.32 V, listed in signoff/pending with three attempts.
   * - D4
     - The gate-off level of the output PMOS is VAUX, which sits 0.2 to 0.4 V below 2VDD, so in test mode with VOUT near 2VDD the charging half's PMOS sees 0.33 V of source-to-gate voltage and returns 1.38% of a packet at fast.
     - low
     - None in this round. The reverse charge stays below the 2% row.
     - Row reverse_charge (pump bench, every corner) and row pump_delivery_top (VOUT 0.2 V below 2VDD).
   * - D5
     - The drive's VAUX charge is drawn twice from VDD and costs about 98 uA at 200 uA of load, so efficiency at 200 uA lands near 58% against the 65% stretch.
     - low
     - None in this round.
     - Row efficiency (stretch) in CI.

Review of the precharge switch
------------------------------

The reservoir's precharge PMOS, with its n-well and gate-off level on a rail at the higher of VDD and VOUT, conducted from VOUT back to VDD after a supply ramp, because that rail lagged the supply by a threshold or more (see the design notes). The switch was replaced by an hv NMOS follower from VDD to VOUT (200 um, gate on PRECHARGE), which blocks VOUT at any level with its gate at VSS but precharges only to VDD less its threshold. The change was given to a reviewer who had no part in it, with the specification and the plan only. The reviewer simulated the whole doubler and the reservoir alone on the schematic netlists, and the previous reservoir on the same cells for comparison. Its cases follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Start-up at slow with 200 uA: the pump starts with VOUT at 0.25 V and VW at 0.79 V, and on its first edges a top plate dips to -0.306 V (the previous reservoir gave -0.202 V on the same cells). The kick of the first charge phase comes late while VAUX is still at VDD, so the bottom plate falls as the kick is already ending.
     - medium
     - None yet. A wider follower (600 um) made it -0.336 V. Holding the first transfers until the drive rails are up, or ordering the bottom-plate fall on the phase as well as on the kick, are the candidate fixes.
     - Row startup_top_plate (startup bench, every corner), listed in signoff/pending at slow.
   * - P2
     - The precharge window (0.72 us at slow, 0.49 us at tt, 0.33 us at fast) now lifts VOUT only to 0.26, 0.44 and 0.62 V under 200 uA, and FIRE stays low for the whole window, so at slow the window buys 0.26 V for 0.72 us of the wake.
     - low
     - None. Wake at slow takes 1.97 us against 5 us. The plan's text that the precharge brings VOUT to VDD no longer holds, and the wake budget is now met with the pump lifting VOUT from the follower's level.
     - Row wake_time (wake bench, every corner).
   * - P3
     - Top plates rise above the output PMOS n-well during wake and start-up (0.32 V at PD release at slow, 0.62 V in wake at fast, 0.65 V in start-up at slow, 0.92 V with a 0.1 us ramp at slow). The previous reservoir gives the same, so the change did not cause it.
     - medium
     - Open, the same cause as D1 (VW is pumped up by the first transfers).
     - Row junction_forward (pump_powerup bench) covers the power-up case and is listed in signoff/pending. No row covers wake and start-up yet.
   * - P4
     - Reverse conduction and leakage of the NMOS: at fast, 85 C and 1.32 V, 1.77 nA from VDD in power-down and below 0.2 nA from VOUT to VDD at 1.8 V and 2.59 V. hv terminal pairs in test mode at fast reach 2.61 V. PD asserted during the precharge turns PRECHARGE off in 2 to 3 ns, with a peak of 0.25 mA and under 1 pC. An 8 us supply ramp at slow settles 9.36 us after the ramp starts.
     - none
     - None needed.
     - Rows powerdown_current and supply_current in CI.

Review of the drawn core and the start sequence
-----------------------------------------------

The drawn core was read and its benches rerun with the kit model's junction currents saved (cases W1 to W9). Cases W1 to W4 and W8 changed the pump drive in this round. W5 to W7 and W9 (supply current, production-test limit, a core placed by hand, mismatch spread) are not built yet. The proposed start sequence was then given to a reviewer who had no part in it, with the specification, the plan and the proposal only. The reviewer worked its cases on paper and ran no simulation. Its cases are R-H1 to R-H7. Figures come from the extracted core unless a row names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After a supply ramp, and on every wake, the first rise of a bottom plate lifts a top plate or slice plate 1.25 to 1.40 V above VW, and an output PMOS or slice PMOS junction carries 1.2 to 1.9 mA.
     - high
     - Control holds HOLD high in power-down and through the precharge, with the phases running. The bottom plates stay low, while the K kicks pump VW and the start doubler pumps VAUX. Rest clamps tie VAUX, VW and XW to VMAX or VAUX while HOLD is high and both K are low.
     - Rows junction_current (pump_powerup, every corner, 0 and 1.8 V) and wake_junction_current (wake_edges, every corner): at most 0.70 and 0.66 uA against 1 uA. Row junction_forward (voltage) is listed in signoff/pending.
   * - W2
     - In power-down VW sags to 0.91 V while VAUX and the slice plates sit at VDD, 0.41 V forward.
     - medium
     - K is low in power-down (the K request needs the other phase high), so both GN are refreshed to VDD, and VW and VAUX are clamped to VMAX.
     - Row powerdown_junction (wake_edges): 0.31 to 0.69 V against 0.3 V, now at the refresh-PMOS well NR, listed in signoff/pending.
   * - W3
     - The start doubler draws 50 uA of 622 uA at 200 uA and tt.
     - medium
     - Resting it after the hold was tried twice (plates resting low and resting high). At slow the pump then stalled, because the slices alone cannot hold VAUX up. It still runs on every edge.
     - Row efficiency (stretch): 47.9% at 200 uA and tt (regulation bench, design notes).
   * - W4
     - K kicks GN about 1 ns before the bottom plate falls, and 0.89 pC a packet flows back into VDD.
     - medium
     - The bottom plate falls with KON, and K waits for it (or for the top plate to fall below VDD less a threshold).
     - Row returned_charge (pump bench, every corner and level): at most 0.0011 pC against 0.1 pC. The net supply current did not change (design notes).
   * - W8
     - reservoir.sch printed a second, wrong description, and the README gave the no-load run as 8 us.
     - low
     - The wrong text is deleted and the README gives the run length of the bench.
     - Reading.
   * - R-H1
     - With VOUT below VDD, a bottom plate that falls before K takes its top plate to VOUT - VDD, down to -1.1 V at fast.
     - high
     - A top-plate sense (TD, an hv NMOS with its gate on VDD) lets K fire with KON while the top plate is a threshold below VDD, without waiting for the bottom plate.
     - Row top_plate_low (pump bench at 0.2 V): 0.22 V or more. Row startup_top_plate: -0.2998 V at fast against -0.3 V.
   * - R-H2
     - In the gap between the two K at each phase edge the cross-coupled VW pair drains VW back into a refreshed GN.
     - high
     - The VW pair is gated from KD, so it conducts only while its own K is high.
     - Row top_plate_over_well (pump bench): -0.27 V or lower.
   * - R-H3
     - With K low in power-down, VW would collapse while VOUT is still discharging from test mode.
     - high
     - VW is clamped to VMAX, the higher of VDD and VOUT, while both K are low and HOLD is high.
     - Row wake_junction_current. Power-down entry from test mode was not simulated.
   * - R-H4
     - A start doubler that rests after the hold shares one plate's charge into VAUX.
     - medium
     - The start doubler does not rest (W3).
     - pump and pump_start benches at slow.
   * - R-H5
     - The hold ends on the RC timer, which can run out while VDD is still ramping.
     - medium
     - None in this round. The start-up still settles in 3.11 us at slow.
     - Rows startup and startup_top_plate, and ``make powerup-states``.
   * - R-H6
     - The first kicks after a wake pay for VW, so GN falls below VDD.
     - low
     - None. No junction conducts.
     - Row bootstrap_low, listed in signoff/pending.
   * - R-H7
     - HOLD is not retimed to CLK, so its fall can cut a transfer short.
     - low
     - None. A short first transfer only delays the pump by one edge.
     - wake and wake_edges benches.
   * - CLK1
     - At slow, a 40% or 60% duty cycle stops the pump, and 20 MHz cannot hold VOUT at 200 uA.
     - medium
     - Datasheet only: CLK must be 50 MHz with a 50% duty cycle.
     - No bench runs another clock.

Recorded runs
-------------

The runs below are outside CI. Each was made with ``signoff sim`` on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figures
   * - pump bench, VOUT held at 1.8 V
     - slow
     - delivered_ua = 403.5, shortfall_mv = 11.4, top_well_max_v = -0.155, hv_max_v = 2.47, reverse_pct = 1.3e-14
   * - pump bench, VOUT held at 1.8 V
     - tt
     - delivered_ua = 781.9, shortfall_mv = 8.0, top_well_max_v = -0.137, hv_max_v = 2.75, reverse_pct = 9.8e-15
   * - pump bench, VOUT held at 1.8 V
     - fast
     - delivered_ua = 1210.2, shortfall_mv = 10.0, top_well_max_v = -0.136, hv_max_v = 2.96, reverse_pct = 1.7e-14
   * - pump_leak bench
     - fast
     - idd_na = 280, iout_na = 0.054
   * - regulation bench at 100 uA, VREF source resistance 0, 10 k and 100 kohm (``--at rref=0,10k,100k``)
     - tt
     - vout_avg = 1.8060, 1.8062 and 1.8063 V; vout_pp_mv = 19.1, 18.7 and 18.6
   * - pump bench, VOUT held at 1.1, 1.4 and 1.8 V (``--at vhold=1.1,1.4,1.8``)
     - slow
     - delivered_ua = 868, 782 and 404; shortfall_mv = 18.3, 17.4 and 11.4

Crossings of the ranges
-----------------------

Each block's shortest bench was run once outside CI (``signoff sim``) at four corners that the specification's ranges allow beyond the three of CI: ss at -40 C with 1.32 V (ss_cold_high); ff at 85 C with 1.08 V (ff_hot_low); ss, -40 C and 1.08 V with the rhigh and MIM corners of the fast corner (ss_passives_fast); and ff, 85 C and 1.32 V with those of the slow corner (ff_passives_slow). The pump bench ran with VOUT held at 1.8 V unless named.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - comparator: decision (ns), wrong decisions, current (uA)
     - 0.86, 0, 19.7
     - 1.17, 0, 23.4
     - 1.51, 0, 17.0
     - 0.84, 0, 27.1
   * - clock_gen: sample pulse (ns), missed advances, current (uA)
     - 2.49, 0, 10.0
     - 3.83, 0, 9.4
     - 3.51, 0, 8.1
     - 3.07, 0, 12.6
   * - control: precharge (us), power-down errors
     - 0.69, 0
     - 0.33, 0
     - 0.53, 0
     - 0.45, 0
   * - pump: delivered (uA), charging plate below VDD (mV), top plate over well (V)
     - 989, 0.6, -0.421
     - 480, 14.2, -0.303
     - 447, 19.8, -0.340
     - 1009, 3.2, -0.232
   * - pump, VOUT 0.2 V below 2VDD: delivered (uA)
     - 210
     - 253
     - 240
     - 209
   * - pump_leak: current into VOUT (nA)
     - 1.6e-6
     - 0.069
     - 1.2e-6
     - 0.047

The pump rows come from ``make crossings``, which runs ``signoff sim`` of the pump bench on the merged extraction of the drawn core with the four corners of ``signoff/extra/crossings.toml``. They were run again on the core with the start sequence (commit "Widen the top-plate sense of the K request to 4 um, so the top plate stays above -0.3 V in the start-up at fast"), and every row of the pump bench is met at every crossing, the charging plate by 0.2 mV at ss_passives_fast, and the returned charge at 0.006 pC or less. The comparator, clock_gen, control and pump_leak rows come from the schematic netlists before the drive was reworked, and those blocks have not changed since. Every block works at every crossing, and every row of the pump bench is met. The first core with the reworked drive missed the charging-plate row at ff_hot_low (38.4 mV against 20 mV) and at ss_passives_fast (20.5 mV), and had a top plate 73 mV (103 mV in the test-mode case) above its n-well at ff_passives_slow. The charge switches went from 40 to 60 um, the bootstrap capacitors from 17 to 22 um and the VW pair from 2 to 1 um to mend them (design notes).
