* Two pump halves placed from one half cell, with decoys
.subckt half VDD VSS VOUT PH TOP VW VAUX
XMnc TOP GN VDD VSS sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMpo1 VOUT GP TOP VW sg13_hv_pmos w=40u l=0.45u ng=8 m=1
XMpo2 TOP GP VOUT VW sg13_hv_pmos w=40u l=0.45u ng=8 m=1
XMb3n BOT B2 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=8 m=1
XMb3p BOT B2 VDD VDD sg13_lv_pmos w=112u l=0.25u ng=28 m=1
XC1a TOP BOT cap_cmim w=48.3u l=48.3u m=1
XC1b BOT TOP cap_cmim w=48.3u l=48.3u m=1
Ctop TOP VSS 100f m=1
* driver slice: to VDD by an hv NMOS, but to VAUX rather than VOUT
XCs XS BOT cap_cmim w=48.3u l=48.3u m=1
XMsn XS GN VDD VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XMsp VAUX GP XS VW sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMi B2 PH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt pump_core VDD VSS VOUT PH_A PH_B
xhalf_a VDD VSS VOUT PH_A TOP_A VW VAUX half
xhalf_b VDD VSS VOUT PH_B TOP_B VW VAUX half
* higher-of selector, an hv PMOS with VOUT on its source but no MIM unit
XMm2 VMAX VDD VOUT VMAX sg13_hv_pmos w=2u l=0.45u ng=1 m=1
Cvmax VMAX VSS 30f m=1
.ends
.subckt doubler VDD VSS VOUT CLK VREF PD TEST
xpump VDD VSS VOUT PH_A PH_B pump_core
Cpha PH_A VSS 15f
.ends
