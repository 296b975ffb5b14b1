* Regulation bench
.param iload=100u rref=10k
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
Rref refsrc vref {rref}

Xdut vdd 0 vout clk vref pd test doubler

* load through an ammeter
Vload vout load 0
Bload load 0 i={iload}*0.5*(1+tanh((v(load)-0.2)/0.05))

* start with the precharge timer run out and TL cleared, under load just below the threshold
* Without load the pump fires only about every 2 us. The run starts just above the
* threshold, so that no catch-up burst falls in the window, and runs 6 us to hold
* two whole packet intervals. Under load 1.6 us hold 12 to 25 packets after the 0.6 us settling.
.param vstart={iload < 1u ? 1.803 : 1.79}
.param tstop={iload < 1u ? 6u : 1.6u}
.param tstep={iload < 1u ? 100p : 200p}
.ic v(vout)={vstart} v(xdut.xctl.timer)={vdd} v(xdut.xctl.tl)=0

.tran {tstep} {tstop}
.control
set num_threads=1
save v(vout) v(vdd) i(vdd) i(vload) v(xdut.ph_a)
run
write regulation.raw
.endc
.end
