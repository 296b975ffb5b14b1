* Output reservoir
.subckt reservoir VDD VOUT VSS DISCHARGE PRECHARGE
* reservoir capacitor, 16 x 23.7 pF
XCo1 VOUT VSS cap_cmim w=125.8u l=125.8u ; 380 pF keeps one packet under 30 mV at 1.32 V
XCo2 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo3 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo4 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo5 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo6 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo7 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo8 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo9 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo10 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo11 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo12 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo13 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo14 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo15 VOUT VSS cap_cmim w=125.8u l=125.8u
XCo16 VOUT VSS cap_cmim w=125.8u l=125.8u

* discharge switch
XMdis VOUT DISCHARGE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; 0.6 kohm at slow, 380 pF empties in about 1 us

* well rail, the higher of VDD and VOUT
XMw1 VMAXR VOUT VDD VMAXR sg13_hv_pmos w=2u l=0.45u ng=1
XMw2 VMAXR VDD VOUT VMAXR sg13_hv_pmos w=2u l=0.45u ng=1
XCw VMAXR VSS cap_cmim w=36.5u l=36.5u ; 2 pF holds the rail while the precharge gate charges and VOUT is near VDD, where neither selector conducts
Cvmaxr VMAXR VSS 20f ; estimate: well rail wiring and n-well

* precharge level shifter to the well rail
XMpi1 PREB PRECHARGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpi2 PREB PRECHARGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMls1 LSX PRECHARGE VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; strong enough to flip the latch at 1.08 V
XMls2 LSY PREB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMls3 LSX LSY VMAXR VMAXR sg13_hv_pmos w=0.5u l=0.45u ng=1
XMls4 LSY LSX VMAXR VMAXR sg13_hv_pmos w=0.5u l=0.45u ng=1

* precharge gate driver, off level follows the well rail
XMgd1 PG LSY VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; about 1 pF of precharge gate
XMgd2 PG LSY VMAXR VMAXR sg13_hv_pmos w=16u l=0.45u ng=4 ; turns the precharge off before the pump lifts VOUT above VDD
Cpg PG VSS 40f ; estimate: precharge gate route

* precharge switch
XMpre VOUT PG VDD VMAXR sg13_hv_pmos w=360u l=0.45u ng=72 ; at slow and 200 uA, VOUT is within 50 mV of VDD after 0.31 us of the 0.64 us precharge
.ends
