v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter} -100 -200 0 0 0.5 0.5 {}
T {Y = not A. Sizes from the instance: nw/nl for the NMOS, pw/pl for the PMOS.} -100 -150 0 0 0.2 0.2 {}
N 20 -10 20 10 {lab=Y}
N 20 0 140 0 {lab=Y}
N -20 -40 -20 40 {lab=A}
N -100 0 -20 0 {lab=A}
N 20 -100 20 -70 {lab=VDD}
N 20 -40 80 -40 {lab=VDD}
N 80 -100 80 -40 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N 20 70 20 100 {lab=VSS}
N 20 40 80 40 {lab=VSS}
N 80 40 80 100 {lab=VSS}
N 20 100 80 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 140 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} 20 100 0 1 {name=p4 lab=VSS}
