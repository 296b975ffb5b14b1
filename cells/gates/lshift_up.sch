v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter up to a high rail} -120 -320 0 0 0.5 0.5 {}
T {IN swings VDD to VSS; OUT follows IN and OUTB opposes it, both swinging VH to VSS.
An lv inverter makes INB (inw and ipw wide, L = 0.13u). The hv latch takes nw/nl for its NMOS, pw/pl for its cross-coupled PMOS.} -120 -270 0 0 0.2 0.2 {}
T {input inverse} -80 -160 0 0 0.3 0.3 {}
T {cross-coupled latch on VH} 200 -240 0 0 0.3 0.3 {}
N 20 -100 20 -70 {lab=VDD}
N 20 -40 80 -40 {lab=VDD}
N 80 -100 80 -40 {lab=VDD}
N 20 -100 80 -100 {lab=VDD}
N -20 -40 -20 40 {lab=IN}
N -120 0 -20 0 {lab=IN}
N -60 0 -60 180 {lab=IN}
N -60 180 580 180 {lab=IN}
N 580 60 580 180 {lab=IN}
N 540 60 580 60 {lab=IN}
N 20 -10 20 10 {lab=INB}
N 20 0 180 0 {lab=INB}
N 180 0 180 60 {lab=INB}
N 180 60 220 60 {lab=INB}
N 260 -70 260 30 {lab=OUT}
N 260 -40 640 -40 {lab=OUT}
N 560 -100 560 -40 {lab=OUT}
N 540 -100 560 -100 {lab=OUT}
N 500 -70 500 30 {lab=OUTB}
N 200 -20 500 -20 {lab=OUTB}
N 200 -100 200 -20 {lab=OUTB}
N 200 -100 220 -100 {lab=OUTB}
N 500 0 640 0 {lab=OUTB}
N 260 -160 500 -160 {lab=VH}
N 260 -160 260 -130 {lab=VH}
N 500 -160 500 -130 {lab=VH}
N 260 -100 320 -100 {lab=VH}
N 320 -160 320 -100 {lab=VH}
N 440 -100 500 -100 {lab=VH}
N 440 -160 440 -100 {lab=VH}
N 380 -200 380 -160 {lab=VH}
N 20 70 20 140 {lab=VSS}
N 20 40 80 40 {lab=VSS}
N 80 40 80 140 {lab=VSS}
N 260 90 260 140 {lab=VSS}
N 260 60 320 60 {lab=VSS}
N 320 60 320 140 {lab=VSS}
N 500 90 500 140 {lab=VSS}
N 440 60 500 60 {lab=VSS}
N 440 60 440 140 {lab=VSS}
N 20 140 500 140 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPI w=ipw l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNI w=inw l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MP2 w=pw l=pl ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 1 {name=MP1 w=pw l=pl ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MN2 w=nw l=nl ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 1 {name=MN1 w=nw l=nl ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} -120 0 0 0 {name=p1 lab=IN}
C {opin.sym} 640 -40 0 0 {name=p2 lab=OUT}
C {opin.sym} 640 0 0 0 {name=p3 lab=OUTB}
C {iopin.sym} 20 -100 0 1 {name=p4 lab=VDD}
C {iopin.sym} 380 -200 0 0 {name=p5 lab=VH}
C {iopin.sym} 20 140 0 1 {name=p6 lab=VSS}
