* Pump core bench
.param iload=0
Vdd vdd 0 {vdd}
Vhold hold 0 1.8
Rhold vout hold 2
Cres vout 0 380p
Vph pha_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rph pha_src pha 200
Vphb phb_src 0 pulse({vdd} 0 2n 100p 100p 9.9n 20n)
Rphb phb_src phb 200
Xdut vdd 0 vout pha phb pump_core
.ic v(vout)=1.8
.tran 100p 60n
.control
set num_threads=1
save i(vhold) @n.xdut.xmpo_a.nsg13_hv_pmos[ids] v(xdut.top_a)
run
meas tran iout avg i(vhold) from=20n to=60n
let iout_ua = iout*1e6
echo "delivered_ua = $&iout_ua"
write pump.raw
shell pwd; ls
.endc
.end
