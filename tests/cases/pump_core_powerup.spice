** Pump core excerpt for the power-up figure tests
.subckt pump_core VDD VSS VOUT PH_A PH_B
XMpo_A VOUT GP_A TOP_A VW sg13_hv_pmos w=80u l=0.45u ng=16 m=1
XMnr_A GN_A K_A VDD VW sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMnc_A TOP_A GN_A VDD VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMb3p_A BOT_A B2_A VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 m=1
XMb3n_A BOT_A B2_A VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 m=1
.ends
