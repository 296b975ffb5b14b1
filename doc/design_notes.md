# Design notes

Each entry is a failure met while the doubler was built, with its cause and the fix that went in. Figures come from schematic simulations of the named bench and corner.

## Schematics and build

**xschem netlists exited with status 10.** The generated schematics first used ipin and opin symbols for the ports, and xschem's netlister exits non-zero on them in batch mode even when the netlist is complete. Every port of a leaf cell is now an iopin, so a non-zero exit is a real failure again.

**make deleted the generated symbols.** The pattern rule that writes a schematic and its symbol made the symbol an intermediate file, and make removed it after netlisting. The Makefile marks every target as secondary.

## Simulation

**Operating point failed with the output at 0 V.** The pump core alone, with both phases low and VOUT held at 0 V, stopped at tt and slow with NaN node voltages in gmin and source stepping, then 'timestep too small' in the transient operating point. A reltol of 1e-4 made tt converge but into a different state of the level shifters (83 nA of leakage instead of 6.5 nA). A shunt of 1e12 ohm on every node (rshunt, 1 pA per volt) lets every corner converge to the same state, and is set for every bench in the sign-off configuration.

## Pump core

**Sense inverters too slow at the slow corner.** The first cut used minimum hv inverters to sense the output PMOS gate (SGP) and the charge switch gate (SK). At ss, 1.08 V and -40 C their edges took several nanoseconds and ate the transfer time. Both were widened (SGP N 1 um and P 4 um, SK N 3 um and P 4 um).

**Bottom-plate driver leakage at fast and 85 C.** The final PMOS of each bottom-plate driver leaks 4.3 nA/um at L = 0.13 um at ff and 85 C. It takes L = 0.25 um (0.69 nA/um), and its width went to 112 um to keep its on-resistance at slow.

**Top plate above the well rail for a moment.** When a bottom plate rises, the top plate rises to about 0.6 V above VMAX before the output PMOS gate falls, so the PMOS drain-to-well junction is forward-biased for a fraction of a nanosecond. The reverse charge through the output PMOS stays zero in the pump bench, and the well rail is fed from VOUT through a 2 pF decoupling capacitor. This is open as a layout concern for the drawn core (substrate and well taps beside the output PMOS).
