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

.ic v(vout)={vhold}
.tran 100p 200n
.control
set num_threads=1
save i(vhold) v(hold) v(vdd) v(pha) v(xdut.top_a) v(xdut.top_b) @n.xdut.xmpo_a.nsg13_hv_pmos[ids] @n.xdut.xmpo_b.nsg13_hv_pmos[ids]
run
write pump.raw
.endc
.end
