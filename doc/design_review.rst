Design review
=============

The plan of the doubler was reviewed before design work by working concrete cases through it at the worst corner. A second review of the plan added three cases (N1 to N3), and the review of the first circuit added cases C1 to C7, of which C1 to C3 and C5 have rows below. Each row gives the failing case, its severity, the fix that is in the circuit, and the test or run that covers it. Figures come from schematic simulations, at the corner named.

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
     - The model is to use the settled two-phase relation, with the plain sum printed beside it.
     - Not built. The model and the model_agreement row are listed as open items.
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
