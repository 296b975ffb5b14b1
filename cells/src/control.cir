* Precharge counter and mode control
.subckt control VDD VSS PD TEST DECIDE FIRE DISCHARGE PRECHARGE
* input inverses
XMpin PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpip PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 ; off in power-down, L=0.2 for leakage
XMtin TESTB TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtip TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Cpd PD VSS 2f ; estimate: PD routing across the cell
Cpdb PDB VSS 4f ; estimate: PDB to the seven counter stages
* counter clock, DECIDE gated off by DONE and PD
XMccn1 CCKB DECIDE CC1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMccn2 CC1 DONEB CC2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMccn3 CC2 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMccp1 CCKB DECIDE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMccp2 CCKB DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMccp3 CCKB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMcin CCK CCKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcip CCK CCKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* counter stage 0, master
XMt1n0 M0 CCKB QN0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p0 M0 CCK QN0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn10 MB0 M0 MN0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn20 MN0 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp10 MB0 M0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp20 MB0 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn0 MF0 MB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp0 MF0 MB0 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n0 M0 CCK MF0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p0 M0 CCKB MF0 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ; weak feedback, loses to the input path during clock overlap
* counter stage 0, slave
XMt3n0 S0 CCK MB0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p0 S0 CCKB MB0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn10 Q0 S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn20 Q0 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp10 QP0 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp20 Q0 S0 QP0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin0 QN0 Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip0 QN0 Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt4n0 S0 CCKB QN0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p0 S0 CCK QN0 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 1, local clock from the falling edge of Q0
XMkan1 CK1 Q0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap1 CK1 Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn1 CKB1 CK1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkbp1 CKB1 CK1 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
* counter stage 1, master
XMt1n1 M1 CKB1 QN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p1 M1 CK1 QN1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn11 MB1 M1 MN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn21 MN1 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp11 MB1 M1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp21 MB1 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn1 MF1 MB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp1 MF1 MB1 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n1 M1 CK1 MF1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p1 M1 CKB1 MF1 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 1, slave
XMt3n1 S1 CK1 MB1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p1 S1 CKB1 MB1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn11 Q1 S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn21 Q1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp11 QP1 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp21 Q1 S1 QP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin1 QN1 Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip1 QN1 Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt4n1 S1 CKB1 QN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p1 S1 CK1 QN1 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 2, local clock from the falling edge of Q1
XMkan2 CK2 Q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap2 CK2 Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn2 CKB2 CK2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkbp2 CKB2 CK2 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
* counter stage 2, master
XMt1n2 M2 CKB2 QN2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p2 M2 CK2 QN2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn12 MB2 M2 MN2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn22 MN2 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp12 MB2 M2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp22 MB2 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn2 MF2 MB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp2 MF2 MB2 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n2 M2 CK2 MF2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p2 M2 CKB2 MF2 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 2, slave
XMt3n2 S2 CK2 MB2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p2 S2 CKB2 MB2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn12 Q2 S2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn22 Q2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp12 QP2 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp22 Q2 S2 QP2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin2 QN2 Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip2 QN2 Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt4n2 S2 CKB2 QN2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p2 S2 CK2 QN2 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 3, local clock from the falling edge of Q2
XMkan3 CK3 Q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap3 CK3 Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn3 CKB3 CK3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkbp3 CKB3 CK3 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
* counter stage 3, master
XMt1n3 M3 CKB3 QN3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p3 M3 CK3 QN3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn13 MB3 M3 MN3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn23 MN3 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp13 MB3 M3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp23 MB3 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn3 MF3 MB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp3 MF3 MB3 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n3 M3 CK3 MF3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p3 M3 CKB3 MF3 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 3, slave
XMt3n3 S3 CK3 MB3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p3 S3 CKB3 MB3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn13 Q3 S3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn23 Q3 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp13 QP3 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp23 Q3 S3 QP3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin3 QN3 Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip3 QN3 Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt4n3 S3 CKB3 QN3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p3 S3 CK3 QN3 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 4, local clock from the falling edge of Q3
XMkan4 CK4 Q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap4 CK4 Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn4 CKB4 CK4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkbp4 CKB4 CK4 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
* counter stage 4, master
XMt1n4 M4 CKB4 QN4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p4 M4 CK4 QN4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn14 MB4 M4 MN4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn24 MN4 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp14 MB4 M4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp24 MB4 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn4 MF4 MB4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp4 MF4 MB4 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n4 M4 CK4 MF4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p4 M4 CKB4 MF4 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 4, slave
XMt3n4 S4 CK4 MB4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p4 S4 CKB4 MB4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn14 Q4 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn24 Q4 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp14 QP4 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp24 Q4 S4 QP4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin4 QN4 Q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip4 QN4 Q4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt4n4 S4 CKB4 QN4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p4 S4 CK4 QN4 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 5, local clock from the falling edge of Q4
XMkan5 CK5 Q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkap5 CK5 Q4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn5 CKB5 CK5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkbp5 CKB5 CK5 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
* counter stage 5, master
XMt1n5 M5 CKB5 QN5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt1p5 M5 CK5 QN5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMmn15 MB5 M5 MN5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn25 MN5 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp15 MB5 M5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp25 MB5 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn5 MF5 MB5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp5 MF5 MB5 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1
XMt2n5 M5 CK5 MF5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p5 M5 CKB5 MF5 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 5, slave
XMt3n5 S5 CK5 MB5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p5 S5 CKB5 MB5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn15 Q5 S5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqn25 Q5 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp15 QP5 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp25 Q5 S5 QP5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin5 QN5 Q5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqip5 QN5 Q5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt5n5 S5 CKB5 QN5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt5p5 S5 CK5 QN5 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
* counter stage 6, local clock from the falling edge of Q5
XMkan6 CK6 Q5 VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMkap6 CK6 Q5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn6 CKB6 CK6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMkbp6 CKB6 CK6 VDD VDD sg13_lv_pmos w=0.16u l=0.2u ng=1
* counter stage 6, master
XMt1n6 M6 CKB6 QN6 VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMt1p6 M6 CK6 QN6 VDD sg13_lv_pmos w=0.16u l=0.13u ng=1
XMmn16 MB6 M6 MN6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn26 MN6 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp16 MB6 M6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp26 MB6 PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn6 MF6 MB6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMfp6 MF6 MB6 VDD VDD sg13_lv_pmos w=0.16u l=0.2u ng=1
XMt2n6 M6 CK6 MF6 VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMt2p6 M6 CKB6 MF6 VDD sg13_lv_pmos w=0.16u l=0.3u ng=1
* counter stage 6, slave
XMt3n6 S6 CK6 MB6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p6 S6 CKB6 MB6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn16 Q6 S6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMqn26 Q6 PD VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMqp16 QP6 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqp26 Q6 S6 QP6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqin6 QN6 Q6 VSS VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMqip6 QN6 Q6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMt6n6 S6 CKB6 QN6 VSS sg13_lv_nmos w=0.16u l=0.13u ng=1
XMt6p6 S6 CK6 QN6 VDD sg13_lv_pmos w=0.16u l=0.3u ng=1
* set after the 64th pulse has ended, SET = Q6 and not DECIDE
XMsn1 SET QN6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsn2 SET DECIDE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMsp1 SP QN6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsp2 SET DECIDE SP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* DONE latch, cleared by PD
* DONE high means the count is complete. A bench forces it high to start out of precharge.
XMdn1 DONE PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdn2 DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdp1 DP PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMdp2 DONE DONEB DP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMen1 DONEB SET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMen2 DONEB DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMep1 EP SET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMep2 DONEB DONE EP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Cdone DONE VSS 1f ; estimate: DONE to the FIRE gate and PRECHARGE
* PRECHARGE = NOR(PD, DONE)
XMrn1 PRECHARGE PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrn2 PRECHARGE DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrp1 RP PD VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1
XMrp2 PRECHARGE DONE RP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* FIRE = DONE and (TEST or DECIDE) and not PD
XMon1 FB DECIDE ON1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; DECIDE to FIRE in two gates
XMon2 FB TEST ON1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMon3 ON1 DONE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMop1 OP TEST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMop2 FB DECIDE OP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMop3 FB DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfin1 FIRE FB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMfin2 FIRE PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfip1 FP PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; NOR with PD, the stack keeps power-down leakage low
XMfip2 FIRE FB FP VDD sg13_lv_pmos w=1u l=0.13u ng=1
* test-mode latch, TL = NOT(DECIDE.TESTB + PD + TLB)
* The latch only has a defined state after PD, so a run without PD must force TL low.
XMln1 TL DECIDE LN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln2 LN1 TESTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln3 TL PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln4 TL TLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlp1 LP1 DECIDE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp2 LP1 TESTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp3 LP2 PD LP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp4 TL TLB LP2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkn1 TLB TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkn2 TLB TL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMkp1 KP TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkp2 TLB TL KP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* DISCHARGE = PD or (TL and TESTB)
XMxn1 DISB TL XN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxn2 XN1 TESTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxn3 DISB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxp1 XP TL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxp2 XP TESTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxp3 DISB PD XP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMyn DISCHARGE DISB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMyp DISCHARGE DISB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; 30 fF hv switch gate
.ends
