* two fingers of one PMOS with drain and source swapped, one of another gate, a capacitor
.subckt cell A B G H VDD VSS
X0 A G VDD VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.25u pre_layout=0
X1 VDD G A VDD sg13_lv_pmos ad=3p pd=8u as=5p
+ ps=10u w=4u l=0.25u pre_layout=0
X2 A H VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.25u pre_layout=0
X3 A B cap_cmim w=10u l=10u
C0 A VSS 1.5f
.ends
