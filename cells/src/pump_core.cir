* Charge pump core
.subckt pump_core VDD VSS VOUT PH_A PH_B
* VMAX, the higher of VDD and VOUT; M2 is held off in power-down (both phases low)
XMpd1 PDI PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd2 PDI PH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd3 PD1 PH_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMpd4 PDI PH_B PD1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMpd5 PDIB PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd6 PDIB PDI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMlv1 VMOFFN PDI VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMlv2 VMOFF PDIB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMlv3 VMOFFN VMOFF VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
XMlv4 VMOFF VMOFFN VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
XMm1 VMAX VOUT VDD VMAX sg13_hv_pmos w=4u l=0.45u ng=1 ; holds VMAX at VDD while VOUT is low
XMm2 VMAX VMOFF VOUT VMAX sg13_hv_pmos w=12u l=0.45u ng=2 ; refills the gate drivers from VOUT
XCm VMAX VSS cap_cmim w=36.5u l=36.5u ; 2 pF, local supply for the gate drivers
* half A
* phase inverse
XMphn_A PHB_A PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMphp_A PHB_A PH_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bottom-plate order, AOI222: BOT rises after K is low, falls after GP is high
XMao1_A BOTN_A PH_A AN1_A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; two-high stack, doubled
XMao2_A AN1_A SK_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao3_A BOTN_A PHB_A AN2_A VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao4_A AN2_A SGP_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao5_A BOTN_A SK_A AN3_A VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao6_A AN3_A SGP_A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao7_A AP1_A PH_A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; three-high stack, tripled
XMao8_A AP1_A SK_A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao9_A AP2_A PHB_A AP1_A VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao10_A AP2_A SGP_A AP1_A VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao11_A BOTN_A SK_A AP2_A VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao12_A BOTN_A SGP_A AP2_A VDD sg13_lv_pmos w=3u l=0.13u ng=1
* bottom-plate driver, taper about 5
XMb1n_A B1_A BOTN_A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb1p_A B1_A BOTN_A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMb2n_A B2_A B1_A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMb2p_A B2_A B1_A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMb3n_A BOT_A B2_A VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 ; 33 ohm at slow, part of R_c
XMb3p_A BOT_A B2_A VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 ; 36 ohm at slow; L=0.25 cuts ff 85 C leakage 6x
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
* charge switch request, KON = not PH and BOT low
XMko1_A KON_A PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko2_A KON_A BOT_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko3_A KO1_A PH_A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMko4_A KON_A BOT_A KO1_A VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMki1_A KONB_A KON_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMki2_A KONB_A KON_A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VMAX for the output switch gate
XMlg1_A LSGN_A GPON_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; beats the cross pair at 1.08 V drive
XMlg2_A LSG_A GPONB_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlg3_A LSGN_A LSG_A VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak cross pair
XMlg4_A LSG_A LSGN_A VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
* output switch gate driver
XMgd1_A GPD_A LSGN_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMgd2_A GPD_A LSGN_A VMAX VMAX sg13_hv_pmos w=6u l=0.45u ng=1
XMgd3_A GP_A GPD_A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 250 fF gate in 0.3 ns
XMgd4_A GP_A GPD_A VMAX VMAX sg13_hv_pmos w=16u l=0.45u ng=4
* level shift to VMAX for the bootstrap kick
XMlk1_A LSKN_A KON_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlk2_A LSK_A KONB_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlk3_A LSKN_A LSK_A VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
XMlk4_A LSK_A LSKN_A VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
* bootstrap kick driver
XMkd1_A KD_A LSK_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMkd2_A KD_A LSK_A VMAX VMAX sg13_hv_pmos w=4u l=0.45u ng=1
XMkd3_A K_A KD_A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMkd4_A K_A KD_A VMAX VMAX sg13_hv_pmos w=8u l=0.45u ng=2
* edge sense back to VDD, thick oxide inputs
XMsg1_A SGP_A GP_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsg2_A SGP_A GP_A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; strong pull-up: trips with GP well up
XMsk1_A SK_A K_A VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; strong pull-down: trips only with K well down
XMsk2_A SK_A K_A VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* charge switch with bootstrapped gate
XMnc_A TOP_A GN_A VDD VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; 110 ohm at slow with 1.5 V of boost
XCb_A GN_A K_A cap_cmim w=25.8u l=25.8u ; 1 pF, ten times the switch gate
XMnr_A GN_A GN_B VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; refresh while the other half boosts
* output switch
XMpo_A VOUT GP_A TOP_A VMAX sg13_hv_pmos w=80u l=0.45u ng=16 ; 105 ohm at slow, part of R_t
* flying capacitor, four equal units
XC1a_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u ; 3.5 pF unit, top plate on the switches
XC1b_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
XC1c_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
XC1d_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u
* half B
* phase inverse
XMphn_B PHB_B PH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMphp_B PHB_B PH_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bottom-plate order, AOI222: BOT rises after K is low, falls after GP is high
XMao1_B BOTN_B PH_B AN1_B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; two-high stack, doubled
XMao2_B AN1_B SK_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao3_B BOTN_B PHB_B AN2_B VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao4_B AN2_B SGP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao5_B BOTN_B SK_B AN3_B VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao6_B AN3_B SGP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMao7_B AP1_B PH_B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; three-high stack, tripled
XMao8_B AP1_B SK_B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao9_B AP2_B PHB_B AP1_B VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao10_B AP2_B SGP_B AP1_B VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao11_B BOTN_B SK_B AP2_B VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMao12_B BOTN_B SGP_B AP2_B VDD sg13_lv_pmos w=3u l=0.13u ng=1
* bottom-plate driver, taper about 5
XMb1n_B B1_B BOTN_B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMb1p_B B1_B BOTN_B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMb2n_B B2_B B1_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMb2p_B B2_B B1_B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMb3n_B BOT_B B2_B VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 ; 33 ohm at slow, part of R_c
XMb3p_B BOT_B B2_B VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 ; 36 ohm at slow; L=0.25 cuts ff 85 C leakage 6x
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
* charge switch request, KON = not PH and BOT low
XMko1_B KON_B PH_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko2_B KON_B BOT_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMko3_B KO1_B PH_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMko4_B KON_B BOT_B KO1_B VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMki1_B KONB_B KON_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMki2_B KONB_B KON_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* level shift to VMAX for the output switch gate
XMlg1_B LSGN_B GPON_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; beats the cross pair at 1.08 V drive
XMlg2_B LSG_B GPONB_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlg3_B LSGN_B LSG_B VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak cross pair
XMlg4_B LSG_B LSGN_B VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
* output switch gate driver
XMgd1_B GPD_B LSGN_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMgd2_B GPD_B LSGN_B VMAX VMAX sg13_hv_pmos w=6u l=0.45u ng=1
XMgd3_B GP_B GPD_B VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; 250 fF gate in 0.3 ns
XMgd4_B GP_B GPD_B VMAX VMAX sg13_hv_pmos w=16u l=0.45u ng=4
* level shift to VMAX for the bootstrap kick
XMlk1_B LSKN_B KON_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlk2_B LSK_B KONB_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMlk3_B LSKN_B LSK_B VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
XMlk4_B LSK_B LSKN_B VMAX VMAX sg13_hv_pmos w=0.5u l=0.45u ng=1
* bootstrap kick driver
XMkd1_B KD_B LSK_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMkd2_B KD_B LSK_B VMAX VMAX sg13_hv_pmos w=4u l=0.45u ng=1
XMkd3_B K_B KD_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMkd4_B K_B KD_B VMAX VMAX sg13_hv_pmos w=8u l=0.45u ng=2
* edge sense back to VDD, thick oxide inputs
XMsg1_B SGP_B GP_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsg2_B SGP_B GP_B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 ; strong pull-up: trips with GP well up
XMsk1_B SK_B K_B VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 ; strong pull-down: trips only with K well down
XMsk2_B SK_B K_B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
* charge switch with bootstrapped gate
XMnc_B TOP_B GN_B VDD VSS sg13_hv_nmos w=32u l=0.45u ng=8 ; 110 ohm at slow with 1.5 V of boost
XCb_B GN_B K_B cap_cmim w=25.8u l=25.8u ; 1 pF, ten times the switch gate
XMnr_B GN_B GN_A VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; refresh while the other half boosts
* output switch
XMpo_B VOUT GP_B TOP_B VMAX sg13_hv_pmos w=80u l=0.45u ng=16 ; 105 ohm at slow, part of R_t
* flying capacitor, four equal units
XC1a_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u ; 3.5 pF unit, top plate on the switches
XC1b_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
XC1c_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
XC1d_B TOP_B BOT_B cap_cmim w=48.3u l=48.3u
.ends
