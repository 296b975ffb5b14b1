* Power-down bench
.include $ROOT/spice/doubler.spice

* supply and inputs, power-down from the start, clock running
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 200
Cclk clk 0 20f ; estimate: clock route to the pin
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 200
Cpd pd 0 20f ; estimate: route to the pin
Vtest testsrc 0 0
Rtest testsrc test 200
Ctest test 0 20f ; estimate: route to the pin
Vref refsrc 0 {vref}
Rref refsrc vref 10k

Xdut vdd 0 vout clk vref pd test doubler

* discharged output
.ic v(vout)=0
.tran 100p 1.5u
.control
set num_threads=1
save v(vdd) i(vdd) v(clk)
run
write powerdown.raw
.endc
.end
