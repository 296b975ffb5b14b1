** Pump core excerpt for the pump figure tests
.subckt pump_core VDD VSS VOUT PH_A PH_B
XMnc_A TOP_A GN_A VDD VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMpo_A VOUT GP_A TOP_A VW sg13_hv_pmos w=80u l=0.45u ng=16 m=1
XMph_A PHB_A PH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC1_A TOP_A BOT_A cap_cmim w=48.3u l=48.3u m=1
.ends
.subckt other VDD VSS
XMx X Y VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
