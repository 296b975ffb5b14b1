v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output divider} -420 -880 0 0 0.6 0.6 {}
T {VFB = VOUT / 2 from matched rhigh segments (body on VSS), with equal MIM units across each leg and on VREF.} -420 -820 0 0 0.25 0.25 {}
T {upper leg, VOUT to VFB} -420 -560 0 0 0.3 0.3 {}
T {lower leg, VFB to VSS} -420 -80 0 0 0.3 0.3 {}
T {leg capacitors, equal so the ratio holds at the clock rate} 460 -740 0 0 0.3 0.3 {}
T {wiring} 880 -260 0 0 0.3 0.3 {}
T {reference filter, same units as VFB sees to ground} 1200 -120 0 0 0.3 0.3 {}
T {56 kohm, 8 equal segments of 450 kohm draw 4 uA} 160 -575 0 0 0.2 0.2 {}
T {2 um wide for rhigh matching; the lower leg is 0.8% longer, which centres VOUT on 1.8 V against the half packet it rides above the threshold} 160 -475 0 0 0.2 0.2 {}
T {0.5 pF unit cell} 580 -350 0 0 0.2 0.2 {}
T {estimate: VFB route to the comparator} 920 -115 0 0 0.2 0.2 {}
T {VFB sees four units, so does VREF} 1200 -40 0 0 0.2 0.2 {}
T {estimate: VREF route to the comparator} 1920 45 0 0 0.2 0.2 {}
N -80 -640 740 -640 {lab=VOUT}
N 0 -640 0 -590 {lab=VOUT}
N 0 -530 0 -490 {}
N 0 -430 0 -390 {}
N 0 -330 0 -290 {}
N 0 -230 0 -130 {lab=VFB}
N 0 -160 1000 -160 {lab=VFB}
N 0 -70 0 -30 {}
N 0 30 0 70 {}
N 0 130 0 170 {}
N 0 230 0 300 {lab=VSS}
N 560 -640 560 -430 {lab=VOUT}
N 740 -640 740 -430 {lab=VOUT}
N 560 -370 560 -160 {lab=VFB}
N 740 -370 740 -160 {lab=VFB}
N 560 -160 560 70 {lab=VFB}
N 740 -160 740 70 {lab=VFB}
N 560 130 560 300 {lab=VSS}
N 740 130 740 300 {lab=VSS}
N 900 -160 900 -130 {lab=VFB}
N 900 -70 900 300 {lab=VSS}
N 1100 0 1900 0 {lab=VREF}
N 1200 0 1200 30 {lab=VREF}
N 1380 0 1380 30 {lab=VREF}
N 1560 0 1560 30 {lab=VREF}
N 1740 0 1740 30 {lab=VREF}
N 1900 0 1900 30 {lab=VREF}
N 1200 90 1200 300 {lab=VSS}
N 1380 90 1380 300 {lab=VSS}
N 1560 90 1560 300 {lab=VSS}
N 1740 90 1740 300 {lab=VSS}
N 1900 90 1900 300 {lab=VSS}
N -80 300 1900 300 {lab=VSS}
C {iopin.sym} -80 -640 0 1 {name=p1 lab=VOUT}
C {opin.sym} 1000 -160 0 0 {name=p2 lab=VFB}
C {ipin.sym} 1100 0 0 0 {name=p3 lab=VREF}
C {iopin.sym} -80 300 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -560 0 0 {name=Ru1 w=2u l=79.4u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 -460 0 0 {name=Ru2 w=2u l=79.4u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 -360 0 0 {name=Ru3 w=2u l=79.4u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 -260 0 0 {name=Ru4 w=2u l=79.4u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=Rl1 w=2u l=80u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rl2 w=2u l=80u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=Rl3 w=2u l=80u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=Rl4 w=2u l=80u b=0 m=1 model=rhigh body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -400 0 0 {name=Cu1 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -400 0 0 {name=Cu2 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=Cl1 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 100 0 0 {name=Cl2 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {capa.sym} 900 -100 0 0 {name=Cvfb m=1 value=10f footprint=1206 device="wire estimate"}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=Cr1 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=Cr2 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 60 0 0 {name=Cr3 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 60 0 0 {name=Cr4 w=18.26u l=18.26u m=1 model=cap_cmim spiceprefix=X}
C {capa.sym} 1900 60 0 0 {name=Cvref m=1 value=10f footprint=1206 device="wire estimate"}
