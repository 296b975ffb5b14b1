* Start-up bench
.param iload=200u
.include $ROOT/spice/doubler.spice

* supply ramp, inputs follow it
Vdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
Vclk clksrc 0 pulse(0 1 5n 100p 100p 9.9n 20n)
Bclk clkamp 0 v=v(clksrc)*v(vdd)
Rclk clkamp clk 200
Cclk clk 0 20f ; estimate: clock route to the pin
Vpd pdsrc 0 0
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

.ic v(vout)=0
.tran 100p 4.5u
.control
set num_threads=1
save v(vout) v(vdd) v(xdut.xpump.top_a) v(xdut.xpump.top_b)
run
write startup.raw
.endc
.end
