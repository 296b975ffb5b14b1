# SG13G2 regulated voltage doubler

The doubler makes a regulated 1.8 V rail (VOUT) from the 1.08 to 1.32 V core supply (VDD) of IHP SG13G2, for the analog-switch and flash-read boost nodes of a microcontroller. Two anti-phase charge-pump halves with 14 pF MIM flying capacitors move charge from VDD into a 380 pF on-chip reservoir. A clocked comparator compares VOUT/2 with the 0.9 V reference on every edge of the 50 MHz clock and lets the pump move one packet when VOUT is low. Power-down stops the pump and discharges VOUT, and a test pin runs the pump open loop for the production test.

Every figure below comes from transient simulation in ngspice of the transistor-level circuit, with the pump core extracted from its drawn layout (capacitance only) and the other blocks on their schematics with estimated wire loads. The run that made each figure is named under the table. Figures at a corner are simulated, not measured silicon.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| VOUT | output | regulated 1.8 V rail, 0 to 200 uA |
| CLK | input | 50 MHz clock at VDD level with a 50% duty cycle. At the slow corner an uneven clock (40% or 60% high) stops the pump, and a slower clock (20 MHz) can't hold VOUT at 200 uA. |
| VREF | input | 0.9 V reference, high impedance (each decision draws charge, so drive it through at most 10 kohm) |
| PD | input | power-down, active high: the pump stops and VOUT is discharged to VSS |
| TEST | input | test mode, active high: regulation off, the pump fires on every clock edge |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 1.08 | 1.32 | V |
| Temperature | -40 | 85 | C |
| CLK frequency | 50 | 50 | MHz |
| CLK duty cycle | 50 | 50 | % |
| VREF | | 0.9 | V |
| Load current from VOUT | 0 | 200 | uA |

## Electrical characteristics

| Parameter | Condition | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|---|
| Output voltage, average | 0 uA | 1.8038 | 1.8041 | 1.8083 | 1.746 to 1.854 | V |
| Output voltage, average | 100 uA | 1.7996 | 1.7977 | 1.8049 | 1.746 to 1.854 | V |
| Output voltage, average | 200 uA | 1.7973 | 1.7936 | 1.8021 | 1.746 to 1.854 | V |
| Output voltage under mismatch, mean and 3 sigma | 100 uA, 10 samples | 1.7665 to 1.8356 | | | 1.746 to 1.854 | V |
| Ripple, peak to peak | 0 to 200 uA, largest | 21.0 | 22.1 | 29.7 | 50 | mV |
| Wake time to 2% of final | from PD low, 200 uA | 1.08 | 1.74 | 0.670 | 5 | us |
| Start-up time to 2% of final | from a 2 us supply ramp, 200 uA | 2.43 | 3.11 | 2.09 | 5 | us |
| Load-step error, averaged over 1 us | 0 to 200 uA and back | 13.6 | 12.7 | 22.4 | 54 | mV |
| Open-loop output resistance | test mode, 50 and 200 uA | 717 | 854 | 636 | 1500 | ohm |
| Output 2 us after TEST falls | | 1.7916 | 1.7970 | 1.8098 | 1.746 to 1.854 | V |
| Supply current, no load | | 39.3 | | | 40 | uA |
| Power-down current | 1.32 V, 85 C, CLK running | | | 0.45 | 1 | uA |
| Efficiency | 200 uA | 47.9 | | | 65 (goal) | % |
| Model against transistors, open loop | 50 to 200 uA, largest | 0.57 | 0.67 | 0.67 | 2 | % |

The figures come from the clean-clone CI run of commit "Cap the regulation and load-step steps at 90 and 80 ps where two runs stopped at the clock pin, shorten the no-load run to 9.5 us from a lower start, and record the rerun crossings and power-up states" (`signoff run signoff/doubler.toml`), on the extracted pump core. The mismatch row holds the mean and 3 sigma of 10 fixed-seed mismatch samples at tt. The model row gives the largest of the three loads at each corner. The efficiency goal of 65% is not met, partly because the charge of the driver rail is drawn from VDD twice.

## Operation

In regulation the comparator samples the divided output on every clock edge, and the pump advances by one phase only when VOUT is below 1.8 V. The output therefore holds one packet of ripple (10 to 30 mV) above the threshold, and without load the pump fires only every 2 to 4 us.

When PD rises, the clock is gated at the input, both bottom plates go low, the pump's drive rails are clamped to the higher of VDD and VOUT, and VOUT is discharged to VSS through a 10 um switch. When PD falls, an NMOS follower precharges VOUT towards VDD less a threshold for about 0.5 us (0.72 us at the slow corner). Through that interval the phases run on every edge while the pump holds its bottom plates low, so that its drive and well rails come up before the first transfer. The pump then runs on every edge until VOUT reaches 1.8 V. After a supply ramp with PD low the same sequence runs from the ramp, so the rail comes up without a separate reset.

With TEST high the pump fires on every edge, and VOUT rises to about 2VDD less the drop across the open-loop output resistance. When TEST falls, VOUT is discharged until the first comparator decision, so the rail is back in regulation within 2 us.

## Production test of the output resistance

The tester reads the open-loop output resistance from the change in VOUT between two load currents:

1. Hold PD low, run CLK at 50 MHz, and set TEST high.
2. Force 50 uA out of VOUT and wait 2 us. The output settles with R_OUT times 380 pF, at most 0.6 us for a part within the limit.
3. Average VOUT over at least 1 us (50 clock periods), which gives V50.
4. Force 200 uA, wait 2 us and average VOUT again, which gives V200.
5. Take R_OUT = (V50 - V200) / 150 uA. The part passes at 1.5 kohm or less.
6. Set TEST low. VOUT is back within 1.746 to 1.854 V 2 us later.

The simulated R_OUT is largest at the slow corner (low VDD, cold, low MIM density), where it stays about a third below the limit (table above). A tester at 1.2 V and room temperature reads near the typical figure, so the 1.5 kohm limit there passes every process corner and rejects a part with a gross defect, such as a missing flying-capacitor unit or a switch with a quarter of its fingers (1.75 kohm at slow in the model).

## Averaged model

`model/doubler_model.sv` is a real-number SystemVerilog model of the open-loop output. It takes R_c and R_t (the series resistance of each half while it charges and while it transfers), C1, the top-plate parasitic C_p, the clock and the phase times, and gives the settled open-loop VOUT at a load current:

R_OUT = (1/2) (1/(f C1)) (1 - a b) / ((1 - a)(1 - b)), with a = exp(-t_c / (R_c C1)) and b = exp(-t_t / (R_t C1)), and the no-load output VDD [1 + C1/(C1 + C_p)].

The model bench takes these parameters from a DC and an AC bench of the switches and capacitors at each corner and from a short open-loop run, and compares the model with the transistors. `make model` runs the model alone on the typical figures.

## Curves

Both plots come from the startup, wake and regulation runs of the same CI run, on the extracted pump core (`make plots` redraws them from a sign-off run).

![Start-up and wake](startup_wake.png)

![Regulated output](regulation.png)
