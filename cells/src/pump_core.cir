* Charge pump core
.subckt pump_core VDD VSS VOUT PH_A PH_B
* driver rail VAUX, fed by the slices below, about 2VDD less the driver load
XCaux VAUX VSS cap_cmim w=51.6u l=51.6u ; 4 pF holds VAUX between slice packets
Cvaux VAUX VSS 50f ; estimate: VAUX wiring
* well rail VW, the higher bootstrap peak, above every top plate
XMw_A VW GN_B GN_A VW sg13_hv_pmos w=2u l=0.45u ng=1 ; on while GN_A is kicked and GN_B refreshed
XMw_B VW GN_A GN_B VW sg13_hv_pmos w=2u l=0.45u ng=1
XCw VW VSS cap_cmim w=18u l=18u ; 0.5 pF, only well leakage and junction charge to hold
Cvw VW VSS 30f ; estimate: VW wiring
* start of VAUX from VDD or VOUT while VW is still low
XMsv VAUX VW VDD VAUX sg13_hv_pmos w=16u l=0.45u ng=4 ; off once VW is above VAUX
XMst VAUX VW VMAX VAUX sg13_hv_pmos w=2u l=0.45u ng=1 ; lets the output switches open with VOUT held high
XMm1 VMAX VOUT VDD VMAX sg13_hv_pmos w=2u l=0.45u ng=1 ; VMAX, the higher of VDD and VOUT
XMm2 VMAX VDD VOUT VMAX sg13_hv_pmos w=2u l=0.45u ng=1
Cvmax VMAX VSS 30f ; estimate: VMAX wiring
* start doubler in the VDD domain, cross-coupled, driven from the phases
XMxd1_A XBA PHB_A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMxd2_A XBA PHB_A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XCx_A XA XBA cap_cmim w=48.3u l=48.3u ; 3.5 pF unit, lifts VAUX to 1.4 V at slow before the VAUX logic runs
XMxn_A XA XB VDD VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMxp_A VAUX XB XA XW sg13_hv_pmos w=16u l=0.45u ng=4 ; well on the higher plate, as VAUX lags XA by up to VDD at the first edges
Cxa XA VSS 20f ; estimate: start doubler top-plate wiring
XMxw_A XW XB XA XW sg13_hv_pmos w=1u l=0.45u ng=1
XMxd1_B XBB PHB_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMxd2_B XBB PHB_B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XCx_B XB XBB cap_cmim w=48.3u l=48.3u
XMxn_B XB XA VDD VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMxp_B VAUX XA XB XW sg13_hv_pmos w=16u l=0.45u ng=4
Cxb XB VSS 20f ; estimate: start doubler top-plate wiring
XMxw_B XW XA XB XW sg13_hv_pmos w=1u l=0.45u ng=1
* half A
* phase inverse
XMphn_A PHB_A PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMphp_A PHB_A PH_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bottom-plate sense
XMbsn_A BSN_A BOT_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbsp_A BSN_A BOT_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* output switch request, GPON = PH and BOT high
XMgo1_A GPON_A PHB_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgo2_A GPON_A BSN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgo3_A GO1_A PHB_A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMgo4_A GPON_A BSN_A GO1_A VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMgi1_A GPONB_A GPON_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgi2_A GPONB_A GPON_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VAUX for the output switch gate
XMlg1_A LSGN_A GPON_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; beats the cross pair at 1.08 V drive
XMlg2_A LSG_A GPONB_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlg3_A LSGN_A LSG_A VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1 ; four times the first cut, so the shifter still flips with VAUX near VDD at slow
XMlg4_A LSG_A LSGN_A VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
* output switch gate driver
XMgd1_A GPD_A LSGN_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMgd2_A GPD_A LSGN_A VAUX VAUX sg13_hv_pmos w=6u l=0.45u ng=1
XMgd3_A GP_A GPD_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 250 fF gate in 0.3 ns
XMgd4_A GP_A GPD_A VAUX VAUX sg13_hv_pmos w=16u l=0.45u ng=4
* output switch gate sense, SG high while the switch is on
XMsg1_A SG_A GP_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMsg2_A SG_A GP_A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; mid threshold, so it trips with VAUX near VDD at start
XCsg_A SG_A VSS cap_cmim w=7u l=7u ; 75 fF holds the GP edge kick on SG within 0.1 V of the rails
* charge switch request, KON = not PH and output switch off
XMko1_A KON_A PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko2_A KON_A SG_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko3_A KO1_A PH_A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMko4_A KON_A SG_A KO1_A VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMki1_A KONB_A KON_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMki2_A KONB_A KON_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VAUX for the bootstrap kick
XMlk1_A LSKN_A KON_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlk2_A LSK_A KONB_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlk3_A LSKN_A LSK_A VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
XMlk4_A LSK_A LSKN_A VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
* bootstrap kick driver
XMkd1_A KD_A LSK_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMkd2_A KD_A LSK_A VAUX VAUX sg13_hv_pmos w=4u l=0.45u ng=1
XMkd3_A K_A KD_A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMkd4_A K_A KD_A VAUX VAUX sg13_hv_pmos w=8u l=0.45u ng=2
* kick sense, SK high once K is well down
XMsk1_A SK_A K_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; strong pull-down: trips only with K well down
XMsk2_A SK_A K_A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XCsk_A SK_A VSS cap_cmim w=7u l=7u ; 75 fF holds the K edge kick on SK within 0.1 V of the rails
* bottom-plate driver, BOT follows SK
XMb2n_A B2_A SK_A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMb2p_A B2_A SK_A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMb3n_A BOT_A B2_A VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 ; 33 ohm at slow, part of R_c
XMb3p_A BOT_A B2_A VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 ; 36 ohm at slow; L=0.25 cuts ff 85 C leakage 6x
* charge switch with bootstrapped gate
XMnc_A TOP_A GN_A VDD VSS sg13_hv_nmos w=40u l=0.45u ng=8 ; charging plate 11 mV below VDD at slow with GN at 2.47 V
XCb_A GN_A K_A cap_cmim w=12u l=12u ; kick ratio about 0.7, GN at most 2.96 V at fast
XMnr_A GN_A K_A VDD NR_A sg13_hv_pmos w=2u l=0.45u ng=1 ; refresh to VDD while K is low
XMnw1_A NR_A GN_A VDD NR_A sg13_hv_pmos w=1u l=0.45u ng=1 ; refresh well to VDD while GN is kicked below it
XMnw2_A NR_A VDD GN_A NR_A sg13_hv_pmos w=1u l=0.45u ng=1 ; and to GN while GN is kicked above VDD
* driver slice, switched with the main plate, feeding VAUX
XCs_A XS_A BOT_A cap_cmim w=48.3u l=48.3u ; 3.5 pF unit
Cxs_A XS_A VSS 20f ; estimate: slice top-plate wiring
XMsn_A XS_A GN_A VDD VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMsp_A VAUX GP_A XS_A VW sg13_hv_pmos w=10u l=0.45u ng=2
* output switch
XMpo_A VOUT GP_A TOP_A VW sg13_hv_pmos w=80u l=0.45u ng=16 ; part of R_t, well on VW
* flying capacitor, four equal units
XC1a_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u ; 3.5 pF unit, top plate on the switches
XC1b_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
XC1c_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
XC1d_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
Ctop_A TOP_A VSS 100f ; estimate: top-plate wiring
Cbot_A BOT_A VSS 150f ; estimate: Metal5 bottom plate to substrate
* half B
* phase inverse
XMphn_B PHB_B PH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMphp_B PHB_B PH_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bottom-plate sense
XMbsn_B BSN_B BOT_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbsp_B BSN_B BOT_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* output switch request, GPON = PH and BOT high
XMgo1_B GPON_B PHB_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgo2_B GPON_B BSN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgo3_B GO1_B PHB_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMgo4_B GPON_B BSN_B GO1_B VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMgi1_B GPONB_B GPON_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgi2_B GPONB_B GPON_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VAUX for the output switch gate
XMlg1_B LSGN_B GPON_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; beats the cross pair at 1.08 V drive
XMlg2_B LSG_B GPONB_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlg3_B LSGN_B LSG_B VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1 ; four times the first cut, so the shifter still flips with VAUX near VDD at slow
XMlg4_B LSG_B LSGN_B VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
* output switch gate driver
XMgd1_B GPD_B LSGN_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMgd2_B GPD_B LSGN_B VAUX VAUX sg13_hv_pmos w=6u l=0.45u ng=1
XMgd3_B GP_B GPD_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 250 fF gate in 0.3 ns
XMgd4_B GP_B GPD_B VAUX VAUX sg13_hv_pmos w=16u l=0.45u ng=4
* output switch gate sense, SG high while the switch is on
XMsg1_B SG_B GP_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMsg2_B SG_B GP_B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; mid threshold, so it trips with VAUX near VDD at start
XCsg_B SG_B VSS cap_cmim w=7u l=7u
* charge switch request, KON = not PH and output switch off
XMko1_B KON_B PH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko2_B KON_B SG_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko3_B KO1_B PH_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMko4_B KON_B SG_B KO1_B VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMki1_B KONB_B KON_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMki2_B KONB_B KON_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VAUX for the bootstrap kick
XMlk1_B LSKN_B KON_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlk2_B LSK_B KONB_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMlk3_B LSKN_B LSK_B VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
XMlk4_B LSK_B LSKN_B VAUX VAUX sg13_hv_pmos w=2u l=0.45u ng=1
* bootstrap kick driver
XMkd1_B KD_B LSK_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMkd2_B KD_B LSK_B VAUX VAUX sg13_hv_pmos w=4u l=0.45u ng=1
XMkd3_B K_B KD_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMkd4_B K_B KD_B VAUX VAUX sg13_hv_pmos w=8u l=0.45u ng=2
* kick sense, SK high once K is well down
XMsk1_B SK_B K_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; strong pull-down: trips only with K well down
XMsk2_B SK_B K_B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XCsk_B SK_B VSS cap_cmim w=7u l=7u
* bottom-plate driver, BOT follows SK
XMb2n_B B2_B SK_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMb2p_B B2_B SK_B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMb3n_B BOT_B B2_B VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 ; 33 ohm at slow, part of R_c
XMb3p_B BOT_B B2_B VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 ; 36 ohm at slow; L=0.25 cuts ff 85 C leakage 6x
* charge switch with bootstrapped gate
XMnc_B TOP_B GN_B VDD VSS sg13_hv_nmos w=40u l=0.45u ng=8 ; charging plate 11 mV below VDD at slow with GN at 2.47 V
XCb_B GN_B K_B cap_cmim w=12u l=12u ; kick ratio about 0.7, GN at most 2.96 V at fast
XMnr_B GN_B K_B VDD NR_B sg13_hv_pmos w=2u l=0.45u ng=1
XMnw1_B NR_B GN_B VDD NR_B sg13_hv_pmos w=1u l=0.45u ng=1
XMnw2_B NR_B VDD GN_B NR_B sg13_hv_pmos w=1u l=0.45u ng=1
* driver slice, switched with the main plate, feeding VAUX
XCs_B XS_B BOT_B cap_cmim w=48.3u l=48.3u ; 3.5 pF unit
Cxs_B XS_B VSS 20f ; estimate: slice top-plate wiring
XMsn_B XS_B GN_B VDD VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMsp_B VAUX GP_B XS_B VW sg13_hv_pmos w=10u l=0.45u ng=2
* output switch
XMpo_B VOUT GP_B TOP_B VW sg13_hv_pmos w=80u l=0.45u ng=16 ; part of R_t, well on VW
* flying capacitor, four equal units
XC1a_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u ; 3.5 pF unit, top plate on the switches
XC1b_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
XC1c_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
XC1d_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
Ctop_B TOP_B VSS 100f ; estimate: top-plate wiring
Cbot_B BOT_B VSS 150f ; estimate: Metal5 bottom plate to substrate
.ends
