v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock and phase generator} -160 -360 0 0 0.6 0.6 {}
T {PD gates CLK at the first gate; SAMPLE pulses on both CLK edges; the phase flip-flop toggles only while FIRE is high; PH_A and PH_B are non-overlapping and both low in power-down.} -160 -300 0 0 0.25 0.25 {}
T {clock gate, CLKG = NOR(CLK, PD)} -160 -180 0 0 0.3 0.3 {}
T {PD at the top and L=0.25 for power-down leakage} -60 -90 0 0 0.2 0.2 {}
T {estimate: CLKG to the delay line and the XOR} 100 120 0 0 0.2 0.2 {}
N -160 10 -40 10 {lab=CLK}
N -100 -10 -40 -10 {lab=PD}
N 50 0 120 0 {lab=CLKG}
N 80 0 80 100 {lab=CLKG}
N -60 160 80 160 {lab=VSS}
N -60 50 -60 160 {lab=VSS}
N -80 -50 160 -50 {lab=VDD}
N -80 50 160 50 {lab=VSS}
N 200 0 320 0 {lab=CB}
C {ipin.sym} -160 10 0 0 {name=p1 lab=CLK}
C {iopin.sym} -80 -50 0 1 {name=p2 lab=VDD}
C {iopin.sym} -80 50 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} -100 -10 0 0 {name=l1 lab=PD}
C {gates/nor2.sym} 0 0 0 0 {name=xcg nw=0.3u nl=0.13u pw=0.8u pl=0.13u pwa=0.8u pla=0.25u}
C {lab_wire.sym} 100 0 0 0 {name=l2 lab=CLKG}
C {gates/inv.sym} 160 0 0 0 {name=xcb nw=0.3u nl=0.13u pw=0.6u pl=0.13u}
C {capa.sym} 80 130 0 0 {name=Cclkg m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 260 0 0 0 {name=l3 lab=CB}
T {power-down inverse} -160 200 0 0 0.3 0.3 {}
T {estimate: PD routing across the cell} -80 410 0 0 0.2 0.2 {}
N -160 300 -40 300 {lab=PD}
N -100 300 -100 390 {lab=PD}
N -100 450 -60 450 {lab=VSS}
N -60 350 -60 450 {lab=VSS}
N -80 250 40 250 {lab=VDD}
N -80 350 40 350 {lab=VSS}
N 40 300 120 300 {lab=PDB}
C {ipin.sym} -160 300 0 0 {name=p4 lab=PD}
C {gates/inv.sym} 0 300 0 0 {name=xpdb nw=0.15u nl=0.13u pw=0.3u pl=0.2u}
C {capa.sym} -100 420 0 0 {name=Cpd m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -80 250 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -80 350 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l6 lab=PDB}
T {delay line, two long-channel stages} 300 -200 0 0 0.3 0.3 {}
T {sets the ADV tap about 0.6 ns after SAMPLE, long channel to limit the corner spread} 300 220 0 0 0.2 0.2 {}
T {with the gate load, the rest of the 3.2 ns SAMPLE width} 600 15 0 0 0.2 0.2 {}
T {foot, cuts the long NMOS leakage in power-down} 600 115 0 0 0.2 0.2 {}
T {gate load, sets the second delay} 1200 60 0 0 0.2 0.2 {}
N 360 -130 360 -50 {lab=VDD}
N 360 50 360 190 {lab=VSS}
N 400 0 480 0 {lab=N1}
N 480 -70 480 30 {lab=N1}
N 520 -130 520 -100 {lab=VDD}
N 520 -70 580 -70 {lab=VDD}
N 580 -130 580 -70 {lab=VDD}
N 520 -40 520 0 {lab=N2}
N 520 30 580 30 {lab=VSS}
N 580 30 580 190 {lab=VSS}
N 520 60 520 100 {}
N 520 130 580 130 {lab=VSS}
N 520 160 520 190 {lab=VSS}
N 440 130 480 130 {lab=PDB}
N 520 -20 1040 -20 {lab=N2}
N 1040 -70 1040 70 {lab=N2}
N 1040 -70 1080 -70 {lab=N2}
N 1040 70 1080 70 {lab=N2}
N 1120 -130 1120 -100 {lab=VDD}
N 1120 -40 1180 -40 {lab=VDD}
N 1180 -130 1180 -40 {lab=VDD}
N 1120 -70 1180 -70 {lab=VDD}
N 1120 100 1120 190 {lab=VSS}
N 1120 40 1180 40 {lab=VSS}
N 1180 40 1180 190 {lab=VSS}
N 1120 70 1180 70 {lab=VSS}
N 300 -130 1180 -130 {lab=VDD}
N 300 190 1180 190 {lab=VSS}
C {gates/inv.sym} 360 0 0 0 {name=xd1 nw=0.15u nl=1.8u pw=0.15u pl=0.45u}
C {lab_wire.sym} 440 0 0 0 {name=l7 lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -70 0 0 {name=Md2p w=0.15u l=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 30 0 0 {name=Md2n w=0.15u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 130 0 0 {name=Md2f w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 0 {name=l8 lab=PDB}
C {lab_wire.sym} 800 -20 0 0 {name=l9 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -70 0 0 {name=Ml2p w=0.3u l=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 70 0 0 {name=Ml2n w=0.15u l=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 300 190 0 0 {name=l11 lab=VSS}
T {square up the taps} 1380 -130 0 0 0.3 0.3 {}
N 1380 0 1420 0 {lab=N1}
N 1500 0 1540 0 {lab=T1B}
N 1620 0 1700 0 {lab=T1}
N 1400 -50 1600 -50 {lab=VDD}
N 1400 50 1600 50 {lab=VSS}
N 1380 200 1420 200 {lab=N2}
N 1500 200 1540 200 {lab=T2}
N 1620 200 1700 200 {lab=T2B}
N 1400 150 1600 150 {lab=VDD}
N 1400 250 1600 250 {lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l12 lab=N1}
C {gates/inv.sym} 1460 0 0 0 {name=xs1 nw=0.15u nl=0.13u pw=0.3u pl=0.13u}
C {lab_wire.sym} 1520 0 0 0 {name=l13 lab=T1B}
C {gates/inv.sym} 1580 0 0 0 {name=xs2 nw=0.15u nl=0.13u pw=0.15u pl=0.13u}
C {lab_pin.sym} 1700 0 0 1 {name=l14 lab=T1}
C {lab_pin.sym} 1400 -50 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1400 50 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l17 lab=N2}
C {gates/inv.sym} 1460 200 0 0 {name=xs3 nw=0.15u nl=0.13u pw=0.15u pl=0.13u}
C {lab_wire.sym} 1520 200 0 0 {name=l18 lab=T2}
C {gates/inv.sym} 1580 200 0 0 {name=xs4 nw=0.15u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 1700 200 0 1 {name=l19 lab=T2B}
C {lab_pin.sym} 1400 150 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1400 250 0 0 {name=l21 lab=VSS}
T {sample pulse, XNOR(CLKG, T2) then NOR with PD} -80 590 0 0 0.3 0.3 {}
T {20 fF comparator clock} 240 710 0 0 0.2 0.2 {}
N -80 670 -40 670 {lab=CLKG}
N -80 690 -40 690 {lab=T2B}
N -80 710 -40 710 {lab=CB}
N -80 730 -40 730 {lab=T2}
N 60 700 100 700 {}
N 100 700 100 710 {}
N 100 710 140 710 {}
N 120 670 120 690 {lab=PD}
N 120 690 140 690 {lab=PD}
N 230 700 320 700 {lab=SAMPLE}
N -20 650 200 650 {lab=VDD}
N -20 750 200 750 {lab=VSS}
C {lab_pin.sym} -80 670 0 0 {name=l22 lab=CLKG}
C {lab_pin.sym} -80 690 0 0 {name=l23 lab=T2B}
C {lab_pin.sym} -80 710 0 0 {name=l24 lab=CB}
C {lab_pin.sym} -80 730 0 0 {name=l25 lab=T2}
C {gates/aoi22.sym} 0 700 0 0 {name=xx nw=0.2u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 120 670 0 0 {name=l26 lab=PD}
C {gates/nor2.sym} 180 700 0 0 {name=xs nw=0.3u nl=0.13u pw=1u pl=0.13u pwa=1u pla=0.13u}
C {opin.sym} 320 700 0 0 {name=p5 lab=SAMPLE}
C {lab_pin.sym} -20 650 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l28 lab=VSS}
T {advance window, XOR(T1, T2)} 520 590 0 0 0.3 0.3 {}
N 520 670 560 670 {lab=T1}
N 520 690 560 690 {lab=T2B}
N 520 710 560 710 {lab=T1B}
N 520 730 560 730 {lab=T2}
N 660 700 720 700 {}
N 580 650 780 650 {lab=VDD}
N 580 750 780 750 {lab=VSS}
N 800 700 900 700 {lab=ADV}
N 900 690 900 700 {lab=ADV}
N 900 690 960 690 {lab=ADV}
C {lab_pin.sym} 520 670 0 0 {name=l29 lab=T1}
C {lab_pin.sym} 520 690 0 0 {name=l30 lab=T2B}
C {lab_pin.sym} 520 710 0 0 {name=l31 lab=T1B}
C {lab_pin.sym} 520 730 0 0 {name=l32 lab=T2}
C {gates/aoi22.sym} 600 700 0 0 {name=xa nw=0.15u nl=0.13u pw=0.3u pl=0.13u}
C {gates/inv.sym} 760 700 0 0 {name=xai nw=0.15u nl=0.13u pw=0.15u pl=0.13u}
C {lab_wire.sym} 850 700 0 0 {name=l33 lab=ADV}
C {lab_pin.sym} 580 650 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l35 lab=VSS}
T {toggle clock, ADV and FIRE} 880 590 0 0 0.3 0.3 {}
N 880 800 930 800 {lab=FIRE}
N 930 710 930 800 {lab=FIRE}
N 930 710 960 710 {lab=FIRE}
N 1050 700 1100 700 {lab=TCKB}
N 1180 700 1260 700 {lab=TCK}
N 980 650 1160 650 {lab=VDD}
N 980 750 1160 750 {lab=VSS}
C {ipin.sym} 880 800 0 0 {name=p6 lab=FIRE}
C {gates/nand2.sym} 1000 700 0 0 {name=xk nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_wire.sym} 1070 700 0 0 {name=l36 lab=TCKB}
C {gates/inv.sym} 1140 700 0 0 {name=xki nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 1260 700 0 1 {name=l37 lab=TCK}
C {lab_pin.sym} 980 650 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l39 lab=VSS}
T {phase flip-flop, master} -80 980 0 0 0.3 0.3 {}
T {weak feedback, loses to the input path during clock overlap} 20 1030 0 0 0.2 0.2 {}
N -80 1300 -40 1300 {lab=QN}
N 40 1300 60 1300 {}
N 60 1140 60 1300 {}
N 60 1290 160 1290 {}
N 130 1310 160 1310 {lab=PDB}
N 250 1300 360 1300 {lab=MB}
N 290 1140 290 1300 {lab=MB}
N 140 1140 160 1140 {}
N 240 1140 290 1140 {lab=MB}
N -160 1250 1720 1250 {lab=VDD}
N -160 1350 1720 1350 {lab=VSS}
N -160 1090 620 1090 {lab=VDD}
N -160 1190 620 1190 {lab=VSS}
C {lab_pin.sym} -80 1300 0 0 {name=l40 lab=QN}
C {gates/tgate.sym} 0 1300 0 1 {name=xt1 nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 0 1270 0 0 {name=l41 lab=TCKB}
C {lab_pin.sym} 0 1330 0 0 {name=l42 lab=TCK}
C {gates/nand2.sym} 200 1300 0 0 {name=xm nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 130 1310 0 0 {name=l43 lab=PDB}
C {gates/tgate.sym} 100 1140 0 0 {name=xt2 nw=0.15u nl=0.13u pw=0.15u pl=0.3u}
C {lab_pin.sym} 100 1110 0 0 {name=l44 lab=TCK}
C {lab_pin.sym} 100 1170 0 0 {name=l45 lab=TCKB}
C {gates/inv.sym} 200 1140 0 1 {name=xf nw=0.15u nl=0.13u pw=0.15u pl=0.13u}
C {lab_pin.sym} -160 1250 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} -160 1350 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -160 1090 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -160 1190 0 0 {name=l49 lab=VSS}
C {lab_wire.sym} 330 1300 0 0 {name=l50 lab=MB}
T {phase flip-flop, slave, Q reset low by PD} 360 980 0 0 0.3 0.3 {}
T {estimate: Q to phase B and the master} 665 1405 0 1 0.2 0.2 {}
T {estimate: QN to phase A and the dead-time delay} 860 1410 0 0 0.2 0.2 {}
N 440 1300 480 1300 {}
N 480 1140 480 1310 {}
N 480 1310 560 1310 {}
N 530 1290 560 1290 {lab=PD}
N 650 1300 700 1300 {lab=Q}
N 780 1300 1060 1300 {lab=QN}
N 560 1140 820 1140 {lab=QN}
N 820 1140 820 1300 {lab=QN}
N 680 1300 680 1390 {lab=Q}
N 840 1300 840 1390 {lab=QN}
N 680 1450 840 1450 {lab=VSS}
N 760 1350 760 1450 {lab=VSS}
C {gates/tgate.sym} 400 1300 0 1 {name=xt3 nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 400 1270 0 0 {name=l51 lab=TCK}
C {lab_pin.sym} 400 1330 0 0 {name=l52 lab=TCKB}
C {gates/nor2.sym} 600 1300 0 0 {name=xq nw=0.3u nl=0.13u pw=0.8u pl=0.13u pwa=0.8u pla=0.13u}
C {lab_pin.sym} 530 1290 0 0 {name=l53 lab=PD}
C {gates/inv.sym} 740 1300 0 0 {name=xqi nw=0.3u nl=0.13u pw=0.6u pl=0.13u}
C {gates/tgate.sym} 520 1140 0 0 {name=xt4 nw=0.15u nl=0.13u pw=0.15u pl=0.3u}
C {lab_pin.sym} 520 1110 0 0 {name=l54 lab=TCKB}
C {lab_pin.sym} 520 1170 0 0 {name=l55 lab=TCK}
C {capa.sym} 680 1420 0 0 {name=Cq m=1 value=2f footprint=1206 device="wire estimate"}
C {capa.sym} 840 1420 0 0 {name=Cqn m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_wire.sym} 660 1300 0 0 {name=l56 lab=Q}
C {lab_wire.sym} 950 1300 0 0 {name=l57 lab=QN}
T {delayed copy of Q for the dead time} 1040 1190 0 0 0.3 0.3 {}
T {sets the 0.3 ns dead time, input high in power-down} 1040 1370 0 0 0.2 0.2 {}
N 1140 1300 1180 1300 {}
N 1260 1300 1300 1300 {lab=QDN}
N 1380 1300 1440 1300 {lab=QDD}
C {gates/inv.sym} 1100 1300 0 0 {name=xy nw=0.15u nl=0.8u pw=0.3u pl=0.8u}
C {gates/inv.sym} 1220 1300 0 0 {name=xe nw=0.3u nl=0.13u pw=0.6u pl=0.13u}
C {lab_wire.sym} 1280 1300 0 0 {name=l58 lab=QDN}
C {gates/inv.sym} 1340 1300 0 0 {name=xdd nw=0.3u nl=0.13u pw=0.3u pl=0.13u}
C {lab_pin.sym} 1440 1300 0 1 {name=l59 lab=QDD}
T {phase A, NOR(QN, QDN, PD)} 1600 1190 0 0 0.3 0.3 {}
T {L=0.25 for power-down leakage} 1770 1255 0 0 0.2 0.2 {}
T {three-high stack for 20 fF} 1770 1315 0 0 0.2 0.2 {}
N 1620 1280 1660 1280 {lab=PD}
N 1620 1300 1660 1300 {lab=QN}
N 1620 1320 1660 1320 {lab=QDN}
N 1760 1300 1840 1300 {lab=PH_A}
C {lab_pin.sym} 1620 1280 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 1620 1300 0 0 {name=l61 lab=QN}
C {lab_pin.sym} 1620 1320 0 0 {name=l62 lab=QDN}
C {gates/nor3.sym} 1700 1300 0 0 {name=xha nw=0.5u nl=0.13u pw=1.6u pl=0.13u pwa=2u pla=0.25u}
C {opin.sym} 1840 1300 0 0 {name=p7 lab=PH_A}
T {phase B, NOR(Q, QDD, PD)} 1600 1480 0 0 0.3 0.3 {}
N 1620 1580 1660 1580 {lab=PD}
N 1620 1600 1660 1600 {lab=Q}
N 1620 1620 1660 1620 {lab=QDD}
N 1760 1600 1840 1600 {lab=PH_B}
N 1700 1550 1740 1550 {lab=VDD}
N 1700 1650 1740 1650 {lab=VSS}
C {lab_pin.sym} 1620 1580 0 0 {name=l63 lab=PD}
C {lab_pin.sym} 1620 1600 0 0 {name=l64 lab=Q}
C {lab_pin.sym} 1620 1620 0 0 {name=l65 lab=QDD}
C {gates/nor3.sym} 1700 1600 0 0 {name=xhb nw=0.5u nl=0.13u pw=1.6u pl=0.13u pwa=2u pla=0.25u}
C {opin.sym} 1840 1600 0 0 {name=p8 lab=PH_B}
C {lab_pin.sym} 1740 1550 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1740 1650 0 1 {name=l67 lab=VSS}
