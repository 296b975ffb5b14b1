* Pump core bench
.param vhold=1.8
Vdd vdd 0 {vdd}

* output held at vhold on its reservoir
Vhold hold 0 {vhold}
Rhold vout hold 2
Cres vout 0 380p

* phases through a driver resistance, every edge
Vpha phasrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rpha phasrc pha 200
Vphb phbsrc 0 pulse({vdd} 0 2n 100p 100p 9.9n 20n)
Rphb phbsrc phb 200

Xdut vdd 0 vout pha phb pump_core

* replicas of the output switches on the core's own nets, probed for their channel current
* The extracted core renumbers its devices, so the switches can't be probed by name.
Edrain_a rdrain_a 0 vout 0 1
Egate_a rgate_a 0 xdut.gp_a 0 1
Esource_a rsource_a 0 xdut.top_a 0 1
Ewell_a rwell_a 0 xdut.vmax 0 1
Xrep_a rdrain_a rgate_a rsource_a rwell_a sg13_hv_pmos w=80u l=0.45u ng=16
Edrain_b rdrain_b 0 vout 0 1
Egate_b rgate_b 0 xdut.gp_b 0 1
Esource_b rsource_b 0 xdut.top_b 0 1
Ewell_b rwell_b 0 xdut.vmax 0 1
Xrep_b rdrain_b rgate_b rsource_b rwell_b sg13_hv_pmos w=80u l=0.45u ng=16

.ic v(vout)={vhold}
.tran 100p 200n
.control
set num_threads=1
save i(vhold) v(hold) v(vdd) v(pha) v(xdut.top_a) v(xdut.top_b) @n.xrep_a.nsg13_hv_pmos[ids] @n.xrep_b.nsg13_hv_pmos[ids]
run
write pump.raw
.endc
.end
