v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output reservoir} -200 -420 0 0 0.6 0.6 {}
T {380 pF on VOUT, the discharge switch, and the wake precharge from VDD through an hv PMOS whose n-well and gate-off level follow the higher of VDD and VOUT (VMAXR).} -200 -360 0 0 0.25 0.25 {}
T {precharge level shifter to the well rail} -200 -300 0 0 0.3 0.3 {}
T {precharge gate driver, off level follows the well rail} 440 -300 0 0 0.3 0.3 {}
T {precharge switch} 1040 -300 0 0 0.3 0.3 {}
T {well rail, the higher of VDD and VOUT} 1800 -300 0 0 0.3 0.3 {}
T {discharge switch} -200 200 0 0 0.3 0.3 {}
T {reservoir capacitor, 16 x 23.7 pF} 440 200 0 0 0.3 0.3 {}
T {strong enough to flip the latch at 1.08 V} 80 20 0 0 0.2 0.2 {}
T {turns the precharge off before the pump lifts VOUT above VDD} 600 -75 0 0 0.2 0.2 {}
T {about 1 pF of precharge gate} 600 75 0 0 0.2 0.2 {}
T {estimate: precharge gate route} 820 50 0 0 0.2 0.2 {}
T {at slow and 200 uA, VOUT is within 50 mV of VDD after 0.31 us of the 0.64 us precharge} 1140 20 0 0 0.2 0.2 {}
T {8 pF holds the rail while the precharge gate charges and VOUT is near VDD, where neither selector conducts; 2 pF let it sag to 0.78 V after a supply ramp at slow, and the precharge switch conducted back} 2420 -120 0 0 0.2 0.2 {}
T {estimate: well rail wiring and n-well} 2420 -90 0 0 0.2 0.2 {}
T {0.6 kohm at slow, 380 pF empties in about 1 us} 20 285 0 0 0.2 0.2 {}
T {380 pF keeps one packet under 30 mV at 1.32 V} 480 600 0 0 0.2 0.2 {}
N -200 0 -60 0 {lab=PRECHARGE}
N -200 -200 -20 -200 {lab=VDD}
N -20 -200 -20 -60 {lab=VDD}
N 20 -140 20 -60 {lab=VMAXR}
N 0 60 0 140 {lab=VSS}
N 60 10 80 10 {}
N 60 -10 480 -10 {lab=LSY}
N 480 -60 480 60 {lab=LSY}
N 520 -30 520 30 {lab=PG}
N 520 -140 520 -90 {lab=VMAXR}
N 520 -60 580 -60 {lab=VMAXR}
N 580 -140 580 -60 {lab=VMAXR}
N 520 90 520 140 {lab=VSS}
N 520 60 580 60 {lab=VSS}
N 580 60 580 140 {lab=VSS}
N -40 140 800 140 {lab=VSS}
N 520 0 1040 0 {lab=PG}
N 1040 -60 1040 0 {lab=PG}
N 1040 -60 1080 -60 {lab=PG}
N 800 0 800 30 {lab=PG}
N 800 90 800 140 {lab=VSS}
N 1120 -110 1120 -90 {lab=VDD}
N 1120 -60 1180 -60 {lab=VMAXR}
N 1180 -140 1180 -60 {lab=VMAXR}
N 1120 -30 1120 240 {lab=VOUT}
N 20 -140 2340 -140 {lab=VMAXR}
N 1920 -140 1920 -90 {lab=VMAXR}
N 2120 -140 2120 -90 {lab=VMAXR}
N 1920 -60 1980 -60 {lab=VMAXR}
N 1980 -140 1980 -60 {lab=VMAXR}
N 2060 -60 2120 -60 {lab=VMAXR}
N 2060 -140 2060 -60 {lab=VMAXR}
N 1920 -30 1920 0 {lab=VDD}
N 1860 0 2200 0 {lab=VDD}
N 2200 -60 2200 0 {lab=VDD}
N 2160 -60 2200 -60 {lab=VDD}
N 2120 -30 2120 240 {lab=VOUT}
N 1840 40 2120 40 {lab=VOUT}
N 1840 -60 1840 40 {lab=VOUT}
N 1840 -60 1880 -60 {lab=VOUT}
N 2260 -140 2260 -110 {lab=VMAXR}
N 2340 -140 2340 -110 {lab=VMAXR}
N 2260 -50 2260 -20 {lab=VSS}
N 2340 -50 2340 -20 {lab=VSS}
N 2260 -20 2380 -20 {lab=VSS}
N -60 240 2400 240 {lab=VOUT}
N -60 240 -60 270 {lab=VOUT}
N -60 330 -60 360 {lab=VSS}
N -60 300 0 300 {lab=VSS}
N 0 300 0 360 {lab=VSS}
N -200 300 -100 300 {lab=DISCHARGE}
N -200 360 1740 360 {lab=VSS}
N 440 560 1740 560 {lab=VSS}
N 440 360 440 560 {lab=VSS}
N 480 440 1800 440 {lab=VOUT}
N 1800 240 1800 440 {lab=VOUT}
N 480 240 480 270 {lab=VOUT}
N 480 330 480 360 {lab=VSS}
N 480 440 480 470 {lab=VOUT}
N 480 530 480 560 {lab=VSS}
N 660 240 660 270 {lab=VOUT}
N 660 330 660 360 {lab=VSS}
N 660 440 660 470 {lab=VOUT}
N 660 530 660 560 {lab=VSS}
N 840 240 840 270 {lab=VOUT}
N 840 330 840 360 {lab=VSS}
N 840 440 840 470 {lab=VOUT}
N 840 530 840 560 {lab=VSS}
N 1020 240 1020 270 {lab=VOUT}
N 1020 330 1020 360 {lab=VSS}
N 1020 440 1020 470 {lab=VOUT}
N 1020 530 1020 560 {lab=VSS}
N 1200 240 1200 270 {lab=VOUT}
N 1200 330 1200 360 {lab=VSS}
N 1200 440 1200 470 {lab=VOUT}
N 1200 530 1200 560 {lab=VSS}
N 1380 240 1380 270 {lab=VOUT}
N 1380 330 1380 360 {lab=VSS}
N 1380 440 1380 470 {lab=VOUT}
N 1380 530 1380 560 {lab=VSS}
N 1560 240 1560 270 {lab=VOUT}
N 1560 330 1560 360 {lab=VSS}
N 1560 440 1560 470 {lab=VOUT}
N 1560 530 1560 560 {lab=VSS}
N 1740 240 1740 270 {lab=VOUT}
N 1740 330 1740 360 {lab=VSS}
N 1740 440 1740 470 {lab=VOUT}
N 1740 530 1740 560 {lab=VSS}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} 2400 240 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -200 360 0 1 {name=p3 lab=VSS}
C {ipin.sym} -200 300 0 0 {name=p4 lab=DISCHARGE}
C {ipin.sym} -200 0 0 0 {name=p5 lab=PRECHARGE}
C {gates/lshift_up.sym} 0 0 0 0 {name=xls nw=3u nl=0.45u pw=0.5u pl=0.45u inw=0.5u ipw=1u}
C {noconn.sym} 80 10 0 1 {name=l1}
C {lab_wire.sym} 300 -10 0 0 {name=l2 lab=LSY}
C {lab_wire.sym} 300 -140 0 0 {name=l3 lab=VMAXR}
C {lab_pin.sym} -40 140 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=Mgd2 w=16u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=Mgd1 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {capa.sym} 800 60 0 0 {name=Cpg m=1 value=40f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 950 0 0 0 {name=l5 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=Mpre w=360u l=0.45u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 0 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -60 2 1 {name=Mw1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -60 2 0 {name=Mw2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 0 0 0 {name=l7 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2260 -80 0 0 {name=Cw w=73u l=73u m=1 model=cap_cmim spiceprefix=X}
C {capa.sym} 2340 -80 0 0 {name=Cvmaxr m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2380 -20 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 300 0 0 {name=Mdis w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=Co1 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 300 0 0 {name=Co2 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=Co3 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 300 0 0 {name=Co4 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Co5 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 300 0 0 {name=Co6 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 300 0 0 {name=Co7 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 300 0 0 {name=Co8 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=Co9 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 500 0 0 {name=Co10 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 500 0 0 {name=Co11 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 500 0 0 {name=Co12 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=Co13 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 500 0 0 {name=Co14 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 500 0 0 {name=Co15 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 500 0 0 {name=Co16 w=125.8u l=125.8u m=1 model=cap_cmim spiceprefix=X}
