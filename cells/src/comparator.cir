* StrongARM comparator
.subckt comparator VDD VSS SAMPLE VFB VREF DECIDE
* tail and input pair
XMtail TAIL SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMin_fb DFB VFB TAIL VSS sg13_lv_nmos w=4u l=0.75u ng=2 ; 3 um2, 9.5 mV 3-sigma pair offset
XMin_ref DREF VREF TAIL VSS sg13_lv_nmos w=4u l=0.75u ng=2 ; 3 um2, 9.5 mV 3-sigma pair offset
* kickback dummies, on in reset and off in evaluation
XMdn1 SAMPLEB SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdp1 SAMPLEB SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdn2 SWING SAMPLEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMdu2 VDD SAMPLE SWING VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; follower: stops a Vth below VDD, still empties the dummies
XMdm_fb SWING VFB SWING VSS sg13_lv_nmos w=2u l=1.5u ng=1 ; input-pair gate area, cancels its channel charge
XMdm_ref SWING VREF SWING VSS sg13_lv_nmos w=2u l=1.5u ng=1 ; input-pair gate area, cancels its channel charge
* cross-coupled inverters
XMln_fb OFB OREF DFB VSS sg13_lv_nmos w=3u l=0.4u ng=1 ; 1.2 um2, minimum latch gave 20 mV sigma offset
XMln_ref OREF OFB DREF VSS sg13_lv_nmos w=3u l=0.4u ng=1 ; 1.2 um2, minimum latch gave 20 mV sigma offset
XMlp_fb OFB OREF VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 ; regenerates after the NMOS pair, kept small for current
XMlp_ref OREF OFB VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1
* reset to VDD
XMro_fb OFB SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMro_ref OREF SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrd_fb DFB SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMrd_ref DREF SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* output sense, one inverter and one NOR input on each side
XMsn_fb OFBB OFB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMsp_fb OFBB OFB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; high threshold: flags a falling OFB early
XMsn_ref OREFB OREF VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMsp_ref OREFB OREF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* below = NOR(OREF, OFBB), low in reset and while both outputs fall together
XMbn1 BELOW OREF VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMbn2 BELOW OFBB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMbp1 BP1 OREF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMbp2 BELOW OFBB BP1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* mirror NOR, keeps the latch loads equal
XMan1 ABOVE OFB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMan2 ABOVE OREFB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMap1 AP1 OFB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMap2 ABOVE OREFB AP1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* output buffer
XMo1n BELOWB BELOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMo1p BELOWB BELOW VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMo2n DECIDE BELOWB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMo2p DECIDE BELOWB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ; 13 fF with the wire, 90 ps edges at tt
* wire loads
Csample SAMPLE VSS 5f ; estimate: SAMPLE to the tail, reset and dummy-driver gates
Cvfb VFB VSS 3f ; estimate: VFB pin to input and dummy gates
Cvref VREF VSS 3f ; estimate: VREF pin to input and dummy gates
Cofb OFB VSS 2f ; estimate: latch output to sense gates
Coref OREF VSS 2f ; estimate: latch output to sense gates
Cdecide DECIDE VSS 3f ; estimate: buffer to cell edge
.ends
