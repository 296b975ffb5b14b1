v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NOR} -300 -380 0 0 0.5 0.5 {}
T {Y = not (A or B or C). A drives the PMOS at VDD, B the middle PMOS, C the PMOS next to Y.
Sizes from the instance: nw/nl for the three NMOS, pwa/pla for the PMOS of A, pw/pl for the PMOS of B and C.} -300 -330 0 0 0.2 0.2 {}
N 20 -240 80 -240 {lab=VDD}
N 20 -240 20 -210 {lab=VDD}
N 20 -180 80 -180 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 20 -20 80 -20 {lab=VDD}
N 80 -240 80 -20 {lab=VDD}
N 20 -150 20 -130 {}
N 20 -70 20 -50 {}
N 20 10 20 50 {lab=Y}
N -260 30 20 30 {lab=Y}
N 20 30 160 30 {lab=Y}
N -260 30 -260 50 {lab=Y}
N -120 30 -120 50 {lab=Y}
N -260 110 -260 140 {lab=VSS}
N -120 110 -120 140 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N -260 80 -200 80 {lab=VSS}
N -200 80 -200 140 {lab=VSS}
N -120 80 -60 80 {lab=VSS}
N -60 80 -60 140 {lab=VSS}
N 20 80 80 80 {lab=VSS}
N 80 80 80 140 {lab=VSS}
N -260 140 80 140 {lab=VSS}
N -380 -180 -20 -180 {lab=A}
N -340 -180 -340 80 {lab=A}
N -340 80 -300 80 {lab=A}
N -380 -100 -20 -100 {lab=B}
N -180 -100 -180 80 {lab=B}
N -180 80 -160 80 {lab=B}
N -380 -20 -20 -20 {lab=C}
N -20 -20 -20 80 {lab=C}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA w=pwa l=pla ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MPC w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 80 0 0 {name=MNA w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 80 0 0 {name=MNB w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNC w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -380 -180 0 0 {name=p1 lab=A}
C {ipin.sym} -380 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -380 -20 0 0 {name=p3 lab=C}
C {opin.sym} 160 30 0 0 {name=p4 lab=Y}
C {iopin.sym} 20 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -260 140 0 1 {name=p6 lab=VSS}
