* Start-up bench
.param iload=200u done0=0 tl0=0 hold=0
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

* hold DONE and TL in a power-up state until the middle of the ramp (hold=1)
* An .ic alone fades within a nanosecond while VDD is still 0 V, so switches tie both nodes to
* their share of VDD until 1.1 us. They sit in an .if because even open switches change the
* default run's time steps, and Vrelease uses {hold} because signoff rejects an unused parameter.
.if (hold == 1)
Edonelevel donelevel 0 vdd 0 {done0}
Etllevel tllevel 0 vdd 0 {tl0}
Vrelease release 0 pwl(0 {hold} 1.1u {hold} 1.101u 0)
Sdone xdut.xctl.done donelevel release 0 holdswitch
Stl xdut.xctl.tl tllevel release 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=200 roff=1e12
.endif

.tran 100p 4.5u 0 90p
.control
set num_threads=1
save v(vout) v(vdd) v(xdut.xpump.top_a) v(xdut.xpump.top_b)
run
write startup.raw
.endc
.end
