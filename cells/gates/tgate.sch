v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} -60 -220 0 0 0.5 0.5 {}
T {A to B while EN is high and ENB low. Both drains on A, both sources on B.
Sizes from the instance: nw/nl for the NMOS, pw/pl for the PMOS.} -60 -170 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=A}
N 180 -30 180 -60 {lab=A}
N -60 -60 180 -60 {lab=A}
N 20 30 20 60 {lab=B}
N 180 30 180 60 {lab=B}
N 20 60 260 60 {lab=B}
N -60 0 -20 0 {lab=EN}
N 220 0 260 0 {lab=ENB}
N 20 0 80 0 {lab=VSS}
N 80 0 80 100 {lab=VSS}
N 120 0 180 0 {lab=VDD}
N 120 -100 120 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=nw l=nl ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 2 0 {name=MP w=pw l=pl ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} -60 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 260 60 0 0 {name=p2 lab=B}
C {ipin.sym} -60 0 0 0 {name=p3 lab=EN}
C {ipin.sym} 260 0 0 1 {name=p4 lab=ENB}
C {iopin.sym} 120 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} 80 100 0 0 {name=p6 lab=VSS}
