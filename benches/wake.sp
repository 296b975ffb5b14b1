* Wake bench
.param iload=200u
.include $ROOT/spice/doubler.spice

* supply and inputs, power-down from the start
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 200
Cclk clk 0 20f ; estimate: clock route to the pin
Vpd pdsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0)
Rpd pdsrc pd 200
Cpd pd 0 20f ; estimate: route to the pin
Vtest testsrc 0 0
Rtest testsrc test 200
Ctest test 0 20f ; estimate: route to the pin
Vref refsrc 0 {vref}
Rref refsrc vref 10k

Xdut vdd 0 vout clk vref pd test doubler

* load through an ammeter, smoothly off below 0.2 V
Vload vout load 0
Bload load 0 i={iload}*0.5*(1+tanh((v(load)-0.2)/0.05))

* discharged output
.ic v(vout)=0

.tran 100p 4u
.control
set num_threads=1
save v(vout) v(vdd) v(pd) v(xdut.xpump.top_a) v(xdut.xpump.top_b)
run
write wake.raw
.endc
.end
