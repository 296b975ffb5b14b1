* Load step bench
.include $ROOT/spice/doubler.spice

* supply and inputs
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 200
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

* 0 to 200 uA and back, 10 ns edges
Vload vout load 0
Istep load 0 pwl(0 0 0.8u 0 0.81u 200u 2u 200u 2.01u 0)

* start with the precharge timer run out and TL cleared
.ic v(vout)=1.79 v(xdut.xctl.timer)={vdd} v(xdut.xctl.tl)=0
.tran 200p 3.05u
.control
set num_threads=1
save v(vout) i(vload)
run
write step.raw
.endc
.end
