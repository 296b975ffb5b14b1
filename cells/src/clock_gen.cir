* Clock and phase generator
.subckt clock_gen VDD VSS CLK PD FIRE SAMPLE PH_A PH_B
* clock gate, CLKG = NOR(CLK, PD)
XMgn1 CLKG CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgn2 CLKG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMgp1 GP1 PD VDD VDD sg13_lv_pmos w=0.8u l=0.25u ng=1 ; PD at the top and L=0.25 for power-down leakage
XMgp2 CLKG CLK GP1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMcbn CB CLKG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcbp CB CLKG VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
Cclkg CLKG VSS 2f ; estimate: CLKG to the delay line and the XOR
* power-down inverse
XMpin PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMpip PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
Cpd PD VSS 3f ; estimate: PD routing across the cell
* delay line, two long-channel stages
XMd1n N1 CB VSS VSS sg13_lv_nmos w=0.15u l=1.8u ng=1 ; sets the ADV tap about 0.6 ns after SAMPLE, long channel to limit the corner spread
XMd1p N1 CB VDD VDD sg13_lv_pmos w=0.15u l=0.45u ng=1
XMd2n N2 N1 DF VSS sg13_lv_nmos w=0.15u l=5u ng=1 ; with the gate load, the rest of the 3.2 ns SAMPLE width
XMd2f DF PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; foot, cuts the long NMOS leakage in power-down
XMd2p N2 N1 VDD VDD sg13_lv_pmos w=0.15u l=0.95u ng=1
XMl2n VSS N2 VSS VSS sg13_lv_nmos w=0.15u l=1.8u ng=1 ; gate load, sets the second delay
XMl2p VDD N2 VDD VDD sg13_lv_pmos w=0.3u l=1.8u ng=1
* square up the taps
XMs1n T1B N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs1p T1B N1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs2n T1 T1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p T1 T1B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMs3n T2 N2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs3p T2 N2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMs4n T2B T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs4p T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* sample pulse, XNOR(CLKG, T2) then NOR with PD
XMxn1 XN CLKG XA1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMxn2 XA1 T2B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMxn3 XN CB XA2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMxn4 XA2 T2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMxp1 XP1 CLKG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxp2 XP1 T2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxp3 XN CB XP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxp4 XN T2 XP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMon1 SAMPLE XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMon2 SAMPLE PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMop1 OP1 PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; 20 fF comparator clock
XMop2 SAMPLE XN OP1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
* advance window, XOR(T1, T2)
XMan1 ADVN T1 AA1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMan2 AA1 T2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMan3 ADVN T1B AA2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMan4 AA2 T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMap1 AP1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMap2 AP1 T2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMap3 ADVN T1B AP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMap4 ADVN T2 AP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMain ADV ADVN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMaip ADV ADVN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* toggle clock, ADV and FIRE
XMkn1 TCKB ADV KN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkn2 KN1 FIRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkp1 TCKB ADV VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkp2 TCKB FIRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkin TCK TCKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkip TCK TCKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* phase flip-flop, master
XMt1n M TCKB QN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p M TCK QN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmn1 MB M MN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmn2 MN1 PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmp1 MB M VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMmp2 MB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfn MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMfp MF MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt2n M TCK MF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p M TCKB MF VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ; weak feedback, loses to the input path during clock overlap
* phase flip-flop, slave, Q reset low by PD
XMt3n S TCK MB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p S TCKB MB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMqn1 Q S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMqn2 Q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMqp1 QP1 PD VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMqp2 Q S QP1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMqin QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMqip QN Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt4n S TCKB QN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p S TCK QN VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
Cq Q VSS 2f ; estimate: Q to phase B and the master
Cqn QN VSS 2f ; estimate: QN to phase A and the dead-time delay
* delayed copy of Q for the dead time
XMyn QDL QN VSS VSS sg13_lv_nmos w=0.15u l=0.8u ng=1 ; sets the 0.3 ns dead time, input high in power-down
XMyp QDL QN VDD VDD sg13_lv_pmos w=0.3u l=0.8u ng=1
XMen QDN QDL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMep QDN QDL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMdn QDD QDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdp QDD QDN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* phase A, NOR(QN, QDN, PD)
XMhan1 PH_A QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhan2 PH_A QDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhan3 PH_A PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhap1 HA1 PD VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 ; L=0.25 for power-down leakage
XMhap2 HA2 QN HA1 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ; three-high stack for 20 fF
XMhap3 PH_A QDN HA2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* phase B, NOR(Q, QDD, PD)
XMhbn1 PH_B Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhbn2 PH_B QDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhbn3 PH_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhbp1 HB1 PD VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XMhbp2 HB2 Q HB1 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMhbp3 PH_B QDD HB2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
.ends
