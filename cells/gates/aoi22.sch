v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AND-OR-invert, two by two} -240 -400 0 0 0.5 0.5 {}
T {Y = not ((A1 and A2) or (B1 and B2)). A1 and B1 drive the NMOS next to Y, A2 and B2 the NMOS at VSS;
the PMOS pair of A sits at VDD, the pair of B next to Y. Sizes from the instance: nw/nl for the NMOS, pw/pl for the PMOS.} -240 -350 0 0 0.2 0.2 {}
N 20 -240 240 -240 {lab=VDD}
N 20 -240 20 -210 {lab=VDD}
N 240 -240 240 -210 {lab=VDD}
N 20 -180 80 -180 {lab=VDD}
N 20 -80 80 -80 {lab=VDD}
N 80 -240 80 -80 {lab=VDD}
N 180 -180 240 -180 {lab=VDD}
N 180 -80 240 -80 {lab=VDD}
N 180 -240 180 -80 {lab=VDD}
N 20 -150 20 -110 {}
N 240 -150 240 -110 {}
N 20 -130 240 -130 {}
N 20 -50 20 -10 {lab=Y}
N 240 -50 240 -10 {lab=Y}
N 20 -30 240 -30 {lab=Y}
N 240 -30 520 -30 {lab=Y}
N 20 50 20 70 {}
N 240 50 240 70 {}
N 20 160 240 160 {lab=VSS}
N 20 130 20 160 {lab=VSS}
N 240 130 240 160 {lab=VSS}
N 20 20 80 20 {lab=VSS}
N 20 100 80 100 {lab=VSS}
N 80 20 80 160 {lab=VSS}
N 180 20 240 20 {lab=VSS}
N 180 100 240 100 {lab=VSS}
N 180 20 180 160 {lab=VSS}
N -240 -180 -20 -180 {lab=A1}
N -60 -180 -60 20 {lab=A1}
N -60 20 -20 20 {lab=A1}
N -240 -80 -20 -80 {lab=B1}
N -100 -80 -100 260 {lab=B1}
N -100 260 320 260 {lab=B1}
N 320 20 320 260 {lab=B1}
N 280 20 320 20 {lab=B1}
N -240 100 -20 100 {lab=A2}
N -140 100 -140 220 {lab=A2}
N -140 220 360 220 {lab=A2}
N 360 -180 360 220 {lab=A2}
N 280 -180 360 -180 {lab=A2}
N 280 -80 400 -80 {lab=B2}
N 400 -80 400 100 {lab=B2}
N 280 100 520 100 {lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA1 w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -180 0 1 {name=MPA2 w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPB1 w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -80 0 1 {name=MPB2 w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA1 w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA2 w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 1 {name=MNB1 w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 1 {name=MNB2 w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -240 -180 0 0 {name=p1 lab=A1}
C {ipin.sym} -240 100 0 0 {name=p2 lab=A2}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=B1}
C {ipin.sym} 520 100 0 1 {name=p4 lab=B2}
C {opin.sym} 520 -30 0 0 {name=p5 lab=Y}
C {iopin.sym} 20 -240 0 1 {name=p6 lab=VDD}
C {iopin.sym} 20 160 0 1 {name=p7 lab=VSS}
