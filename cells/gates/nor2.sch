v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR} -200 -300 0 0 0.5 0.5 {}
T {Y = not (A or B). A drives the PMOS at VDD, B the PMOS next to Y.
Sizes from the instance: nw/nl for both NMOS, pwa/pla for the PMOS of A, pw/pl for the PMOS of B.} -200 -250 0 0 0.2 0.2 {}
N 20 -160 80 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 20 -20 80 -20 {lab=VDD}
N 80 -160 80 -20 {lab=VDD}
N 20 -70 20 -50 {}
N 20 10 20 50 {lab=Y}
N -120 30 20 30 {lab=Y}
N 20 30 160 30 {lab=Y}
N -120 30 -120 50 {lab=Y}
N -120 110 -120 140 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N -120 80 -60 80 {lab=VSS}
N -60 80 -60 140 {lab=VSS}
N 20 80 80 80 {lab=VSS}
N 80 80 80 140 {lab=VSS}
N -120 140 80 140 {lab=VSS}
N -240 -100 -20 -100 {lab=A}
N -200 -100 -200 80 {lab=A}
N -200 80 -160 80 {lab=A}
N -240 -20 -20 -20 {lab=B}
N -20 -20 -20 80 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA w=pwa l=pla ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MPB w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 80 0 0 {name=MNA w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNB w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -240 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -240 -20 0 0 {name=p2 lab=B}
C {opin.sym} 160 30 0 0 {name=p3 lab=Y}
C {iopin.sym} 20 -160 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 140 0 1 {name=p5 lab=VSS}
