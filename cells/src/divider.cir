* Output divider
.subckt divider VOUT VFB VREF VSS
* upper leg, VOUT to VFB
XRu1 VOUT DU1 VSS rhigh w=2u l=79.4u b=0 ; 56 kohm, 8 equal segments of 450 kohm draw 4 uA
XRu2 DU1 DU2 VSS rhigh w=2u l=79.4u b=0 ; 2 um wide for rhigh matching
XRu3 DU2 DU3 VSS rhigh w=2u l=79.4u b=0
XRu4 DU3 VFB VSS rhigh w=2u l=79.4u b=0

* lower leg, VFB to VSS
XRl1 VFB DL1 VSS rhigh w=2u l=79.4u b=0
XRl2 DL1 DL2 VSS rhigh w=2u l=79.4u b=0
XRl3 DL2 DL3 VSS rhigh w=2u l=79.4u b=0
XRl4 DL3 VSS VSS rhigh w=2u l=79.4u b=0

* leg capacitors, equal so the ratio holds at the clock rate
XCu1 VOUT VFB cap_cmim w=18.26u l=18.26u ; 0.5 pF unit cell
XCu2 VOUT VFB cap_cmim w=18.26u l=18.26u
XCl1 VFB VSS cap_cmim w=18.26u l=18.26u
XCl2 VFB VSS cap_cmim w=18.26u l=18.26u

* reference filter, same units as VFB sees to ground
XCr1 VREF VSS cap_cmim w=18.26u l=18.26u ; VFB sees four units, so does VREF
XCr2 VREF VSS cap_cmim w=18.26u l=18.26u
XCr3 VREF VSS cap_cmim w=18.26u l=18.26u
XCr4 VREF VSS cap_cmim w=18.26u l=18.26u

* wiring
Cvfb VFB VSS 10f ; estimate: VFB route to the comparator
Cvref VREF VSS 10f ; estimate: VREF route to the comparator
.ends
