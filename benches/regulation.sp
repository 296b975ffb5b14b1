* Regulation bench
.param iload=100u rref=10k
.include $ROOT/spice/doubler.spice

* supply and inputs
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 200
Vpd pdsrc 0 0
Rpd pdsrc pd 200
Vtest testsrc 0 0
Rtest testsrc test 200
Vref refsrc 0 {vref}
Rref refsrc vref {rref}

Xdut vdd 0 vout clk vref pd test doubler

* load through an ammeter
Vload vout load 0
Bload load 0 i={iload}*0.5*(1+tanh((v(load)-0.2)/0.05))

* start just below the threshold with the precharge finished
.ic v(vout)=1.79 v(xdut.xctl.done)={vdd} v(xdut.xctl.tl)=0

.tran 100p 3u
.control
set num_threads=1
save v(vout) v(vdd) i(vdd) i(vload) v(xdut.ph_a)
run
write regulation.raw
.endc
.end
