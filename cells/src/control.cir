* Precharge timer and mode control
.subckt control VDD VSS PD TEST DECIDE FIRE DISCHARGE PRECHARGE
* input inverse
XMtin TESTB TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMtip TESTB TEST VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Cpd PD VSS 2f ; estimate: PD routing across the cell
* precharge timer, 1 Mohm and 0.8 pF from the release of PD or the supply ramp
XMts RT PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; off in power-down, so the timer draws no static current
XRt1 RT RT1 VSS rhigh w=0.5u l=92u b=0 ; four 250 kohm segments
XRt2 RT1 RT2 VSS rhigh w=0.5u l=92u b=0
XRt3 RT2 RT3 VSS rhigh w=0.5u l=92u b=0
XRt4 RT3 TIMER VSS rhigh w=0.5u l=92u b=0
XCt TIMER VSS cap_cmim w=23u l=23u ; 0.8 pF, DONE about 0.55 us after PD falls at tt
XMtr TIMER PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; empties the timer in power-down
* timer threshold, DONEB = NOT TIMER, long channels limit the crowbar current on the slow edge
XMdn1 DONEB TIMER VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XMdp1 DONEB TIMER VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMdn2 DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdp2 DONE DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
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
* test-mode latch, TL = NOT(DECIDE.TESTB + PD + DONEB + TLB)
* Clearing TL while the timer runs gives it a defined state after every supply ramp and power-down.
XMln1 TL DECIDE LN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln2 LN1 TESTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln3 TL PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln4 TL TLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMln5 TL DONEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlp1 LP1 DECIDE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp2 LP1 TESTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp3 LP2 PD LP1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp5 LP3 DONEB LP2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlp4 TL TLB LP3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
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
