v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -1000 -560 0 0 0.6 0.6 {}
T {NMOS input pair and return-to-zero output: DECIDE is high only after a fresh decision that VFB is below VREF. SAMPLE low holds the latch in reset.} -1000 -500 0 0 0.25 0.25 {}
T {reset to VDD} -960 -280 0 0 0.3 0.3 {}
T {cross-coupled inverters} -180 -280 0 0 0.3 0.3 {}
T {reset to VDD} 800 -280 0 0 0.3 0.3 {}
T {tail and input pair} -120 330 0 0 0.3 0.3 {}
T {regenerates after the NMOS pair, kept small for current} -280 -125 0 1 0.2 0.2 {}
T {1.8 um2, minimum latch gave 20 mV sigma offset} -280 -25 0 1 0.2 0.2 {}
T {1.8 um2, minimum latch gave 20 mV sigma offset} 280 -25 0 0 0.2 0.2 {}
T {4 um2, 8.2 mV 3-sigma pair offset} -280 75 0 1 0.2 0.2 {}
T {4 um2, 8.2 mV 3-sigma pair offset} 280 75 0 0 0.2 0.2 {}
N -1000 -200 940 -200 {lab=SAMPLE}
N -1000 -160 880 -160 {lab=VDD}
N -1000 300 260 300 {lab=VSS}
N -1000 100 -240 100 {lab=VFB}
N 240 100 1000 100 {lab=VREF}
N -200 -160 -200 -130 {lab=VDD}
N -260 -100 -200 -100 {lab=VDD}
N -260 -160 -260 -100 {lab=VDD}
N -200 -70 -200 -30 {lab=OFB}
N -260 0 -200 0 {lab=VSS}
N -260 0 -260 300 {lab=VSS}
N -200 30 -200 70 {}
N -200 100 -140 100 {lab=VSS}
N -140 100 -140 300 {lab=VSS}
N 200 -160 200 -130 {lab=VDD}
N 200 -100 260 -100 {lab=VDD}
N 260 -160 260 -100 {lab=VDD}
N 200 -70 200 -30 {lab=OREF}
N 200 0 260 0 {lab=VSS}
N 260 0 260 300 {lab=VSS}
N 200 30 200 70 {}
N 140 100 200 100 {lab=VSS}
N 140 100 140 300 {lab=VSS}
N -160 -100 -160 0 {lab=OREF}
N -160 -50 200 -50 {lab=OREF}
N 160 -100 160 0 {lab=OFB}
N -200 -40 160 -40 {lab=OFB}
N -200 130 -200 150 {}
N 200 130 200 150 {}
N -200 150 200 150 {}
N 0 150 0 190 {}
N 0 250 0 300 {lab=VSS}
N 0 220 60 220 {lab=VSS}
N 60 220 60 300 {lab=VSS}
N -80 220 -40 220 {lab=SAMPLE}
N -880 -160 -880 -130 {lab=VDD}
N -880 -100 -820 -100 {lab=VDD}
N -820 -160 -820 -100 {lab=VDD}
N -880 -70 -880 -60 {lab=OFB}
N -880 -60 -200 -60 {lab=OFB}
N -880 -10 -800 -10 {lab=VDD}
N -880 20 -800 20 {lab=VDD}
N -800 -160 -800 20 {lab=VDD}
N -880 50 -200 50 {}
N -920 -200 -920 20 {lab=SAMPLE}
N 880 -160 880 -130 {lab=VDD}
N 820 -100 880 -100 {lab=VDD}
N 820 -160 820 -100 {lab=VDD}
N 880 -70 880 -60 {lab=OREF}
N 200 -60 880 -60 {lab=OREF}
N 800 -10 880 -10 {lab=VDD}
N 800 20 880 20 {lab=VDD}
N 800 -160 800 20 {lab=VDD}
N 200 50 880 50 {}
N 920 -200 920 20 {lab=SAMPLE}
C {ipin.sym} -1000 -200 0 0 {name=p1 lab=SAMPLE}
C {iopin.sym} -1000 -160 0 1 {name=p2 lab=VDD}
C {iopin.sym} -1000 300 0 1 {name=p3 lab=VSS}
C {ipin.sym} -1000 100 0 0 {name=p4 lab=VFB}
C {ipin.sym} 1000 100 0 1 {name=p5 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 1 {name=Mlp_fb w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=Mln_fb w=4.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 100 0 0 {name=Min_fb w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=Mlp_ref w=1u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=Mln_ref w=4.5u l=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 1 {name=Min_ref w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=Mtail w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 0 {name=l1 lab=SAMPLE}
C {lab_wire.sym} -420 -60 0 0 {name=l2 lab=OFB}
C {lab_wire.sym} 420 -60 0 0 {name=l3 lab=OREF}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -100 0 0 {name=Mro_fb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 20 0 0 {name=Mrd_fb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 1 {name=Mro_ref w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 20 0 1 {name=Mrd_ref w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {kickback dummies, on in reset and off in evaluation} -440 380 0 0 0.3 0.3 {}
T {follower: stops a Vth below VDD, still empties the dummies} -100 455 0 0 0.2 0.2 {}
T {input-pair gate area, cancels its channel charge} 420 555 0 0 0.2 0.2 {}
T {input-pair gate area, cancels its channel charge} 1040 555 0 0 0.2 0.2 {}
N -360 430 -180 430 {lab=VDD}
N -180 430 -180 450 {lab=VDD}
N -340 430 -340 510 {lab=VDD}
N -440 480 -220 480 {lab=SAMPLE}
N -420 480 -420 560 {lab=SAMPLE}
N -420 560 -380 560 {lab=SAMPLE}
N -300 560 -220 560 {}
N -180 510 -180 530 {}
N -180 520 1020 520 {}
N -180 480 -120 480 {lab=VSS}
N -180 560 -120 560 {lab=VSS}
N -120 480 -120 660 {lab=VSS}
N -180 590 -180 660 {lab=VSS}
N -340 610 -340 660 {lab=VSS}
N -360 660 980 660 {lab=VSS}
N 300 520 300 540 {}
N 300 600 300 620 {}
N 300 620 400 620 {}
N 400 520 400 620 {}
N 300 570 360 570 {lab=VSS}
N 360 570 360 660 {lab=VSS}
N 220 570 260 570 {lab=VFB}
N 920 520 920 540 {}
N 920 600 920 620 {}
N 920 620 1020 620 {}
N 1020 520 1020 620 {}
N 920 570 980 570 {lab=VSS}
N 980 570 980 660 {lab=VSS}
N 840 570 880 570 {lab=VREF}
C {lab_pin.sym} -360 430 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -440 480 0 0 {name=l5 lab=SAMPLE}
C {lab_pin.sym} -360 660 0 0 {name=l6 lab=VSS}
C {gates/inv.sym} -340 560 0 0 {name=xdi nw=0.3u nl=0.13u pw=0.5u pl=0.13u}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 480 0 0 {name=Mdu2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 560 0 0 {name=Mdn2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 570 0 0 {name=Mdm_fb w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 570 0 0 {name=Mdm_ref w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l7 lab=VFB}
C {lab_pin.sym} 840 570 0 0 {name=l8 lab=VREF}
T {output sense, one inverter and one NOR input on each side} 1200 -540 0 0 0.3 0.3 {}
T {below = NOR(OREF, OFBB), low in reset and while both outputs fall together} 1400 -500 0 0 0.3 0.3 {}
T {output buffer} 1560 -460 0 0 0.3 0.3 {}
T {mirror NOR, keeps the latch loads equal} 1400 -180 0 0 0.3 0.3 {}
T {high threshold: flags a falling OFB early} 1240 -235 0 0 0.2 0.2 {}
T {13 fF with the wire, 90 ps edges at tt} 1680 -235 0 0 0.2 0.2 {}
N 1200 -300 1260 -300 {lab=OFB}
N 1340 -300 1380 -300 {lab=OFBB}
N 1380 -300 1380 -290 {lab=OFBB}
N 1380 -290 1420 -290 {lab=OFBB}
N 1400 -330 1400 -310 {lab=OREF}
N 1400 -310 1420 -310 {lab=OREF}
N 1510 -300 1560 -300 {lab=BELOW}
N 1640 -300 1680 -300 {}
N 1760 -300 1840 -300 {lab=DECIDE}
N 1260 -350 1740 -350 {lab=VDD}
N 1260 -250 1740 -250 {lab=VSS}
N 1200 -60 1260 -60 {lab=OREF}
N 1340 -60 1380 -60 {lab=OREFB}
N 1380 -60 1380 -50 {lab=OREFB}
N 1380 -50 1420 -50 {lab=OREFB}
N 1400 -90 1400 -70 {lab=OFB}
N 1400 -70 1420 -70 {lab=OFB}
N 1260 -110 1500 -110 {lab=VDD}
N 1260 -10 1500 -10 {lab=VSS}
C {lab_pin.sym} 1200 -300 0 0 {name=l9 lab=OFB}
C {gates/inv.sym} 1300 -300 0 0 {name=xsfb nw=0.2u nl=0.13u pw=0.6u pl=0.13u}
C {lab_wire.sym} 1380 -295 0 0 {name=l10 lab=OFBB}
C {lab_pin.sym} 1400 -330 0 0 {name=l11 lab=OREF}
C {gates/nor2.sym} 1460 -300 0 0 {name=xbelow nw=0.2u nl=0.13u pw=0.6u pl=0.13u pwa=0.6u pla=0.13u}
C {lab_wire.sym} 1540 -300 0 0 {name=l12 lab=BELOW}
C {gates/inv.sym} 1600 -300 0 0 {name=xo1 nw=0.3u nl=0.13u pw=0.6u pl=0.13u}
C {gates/inv.sym} 1720 -300 0 0 {name=xo2 nw=0.6u nl=0.13u pw=1.5u pl=0.13u}
C {opin.sym} 1840 -300 0 0 {name=p6 lab=DECIDE}
C {lab_pin.sym} 1260 -350 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1260 -250 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1200 -60 0 0 {name=l15 lab=OREF}
C {gates/inv.sym} 1300 -60 0 0 {name=xsref nw=0.2u nl=0.13u pw=0.6u pl=0.13u}
C {lab_wire.sym} 1380 -55 0 0 {name=l16 lab=OREFB}
C {lab_pin.sym} 1400 -90 0 0 {name=l17 lab=OFB}
C {gates/nor2.sym} 1460 -60 0 0 {name=xabove nw=0.2u nl=0.13u pw=0.6u pl=0.13u pwa=0.6u pla=0.13u}
C {noconn.sym} 1510 -60 0 1 {name=l18}
C {lab_pin.sym} 1260 -110 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1260 -10 0 0 {name=l20 lab=VSS}
T {wire loads} 2000 -420 0 0 0.3 0.3 {}
T {estimate: SAMPLE to the tail, reset and dummy-driver gates} 2030 -310 0 0 0.2 0.2 {}
T {estimate: VFB pin to input and dummy gates} 2030 -210 0 0 0.2 0.2 {}
T {estimate: VREF pin to input and dummy gates} 2030 -110 0 0 0.2 0.2 {}
T {estimate: latch output to sense gates} 2030 -10 0 0 0.2 0.2 {}
T {estimate: latch output to sense gates} 2030 90 0 0 0.2 0.2 {}
T {estimate: buffer to cell edge} 2030 190 0 0 0.2 0.2 {}
N 1920 -270 1920 260 {lab=VSS}
N 1920 -270 2000 -270 {lab=VSS}
N 1920 -170 2000 -170 {lab=VSS}
N 1920 -70 2000 -70 {lab=VSS}
N 1920 30 2000 30 {lab=VSS}
N 1920 130 2000 130 {lab=VSS}
N 1920 230 2000 230 {lab=VSS}
C {capa.sym} 2000 -300 0 0 {name=Csample m=1 value=5f footprint=1206 device="wire estimate"}
C {capa.sym} 2000 -200 0 0 {name=Cvfb m=1 value=3f footprint=1206 device="wire estimate"}
C {capa.sym} 2000 -100 0 0 {name=Cvref m=1 value=3f footprint=1206 device="wire estimate"}
C {capa.sym} 2000 0 0 0 {name=Cofb m=1 value=2f footprint=1206 device="wire estimate"}
C {capa.sym} 2000 100 0 0 {name=Coref m=1 value=2f footprint=1206 device="wire estimate"}
C {capa.sym} 2000 200 0 0 {name=Cdecide m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -330 0 0 {name=l21 lab=SAMPLE}
C {lab_pin.sym} 2000 -230 0 0 {name=l22 lab=VFB}
C {lab_pin.sym} 2000 -130 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} 2000 -30 0 0 {name=l24 lab=OFB}
C {lab_pin.sym} 2000 70 0 0 {name=l25 lab=OREF}
C {lab_pin.sym} 2000 170 0 0 {name=l26 lab=DECIDE}
C {lab_pin.sym} 1920 260 0 0 {name=l27 lab=VSS}
