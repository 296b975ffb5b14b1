* Clock generator bench
.csparam vth={vdd/2}

* power the cell and drive a 50 MHz clock, rising edges at 5 ns plus multiples of 20 ns
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 200
Cclk clk 0 20f ; estimate: clock route to the pin

* hold power-down until 50 ns and again from 352 ns
Vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 352n 0 352.1n {vdd})
Rpd pdsrc pd 200

* hold FIRE high over ten edges, then pulse it for 1 ns after nine rising edges
Vfire firesrc 0 pwl
+ 0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0 166n 0 166.1n {vdd} 167n {vdd}
+ 167.1n 0 186n 0 186.1n {vdd} 187n {vdd} 187.1n 0 206n 0 206.1n {vdd} 207n {vdd}
+ 207.1n 0 226n 0 226.1n {vdd} 227n {vdd} 227.1n 0 246n 0 246.1n {vdd} 247n {vdd}
+ 247.1n 0 266n 0 266.1n {vdd} 267n {vdd} 267.1n 0 286n 0 286.1n {vdd} 287n {vdd}
+ 287.1n 0 306n 0 306.1n {vdd} 307n {vdd} 307.1n 0 326n 0 326.1n {vdd} 327n {vdd}
+ 327.1n 0
Rfire firesrc fire 200

Xdut vdd 0 clk pd fire sample ph_a ph_b clock_gen

* load the outputs with their next stages
Csample sample 0 20f ; comparator clock: tail and reset gates plus wire
Cpha ph_a 0 20f ; pump input gates plus wire
Cphb ph_b 0 20f ; pump input gates plus wire

.tran 100p 405n
.control
set num_threads=1
save v(sample) v(ph_a) v(ph_b) i(vdd)
run
echo "clock_gen bench: transient done, measuring"

* Measures write to /dev/null so that only the figures at the end print as name = value.

* measure the SAMPLE pulse after a rising and a falling clock edge
meas tran sample_r trig v(sample) val=$&vth rise=1 td=104n targ v(sample) val=$&vth fall=1 td=104n > /dev/null
meas tran sample_f trig v(sample) val=$&vth rise=1 td=114n targ v(sample) val=$&vth fall=1 td=114n > /dev/null
let sample_ns = 1e9*(sample_r + sample_f - abs(sample_r - sample_f))/2
let sample_max_ns = 1e9*(sample_r + sample_f + abs(sample_r - sample_f))/2

* measure SAMPLE rise to the first phase falling, FIRE held high
* The phase that stays high at this edge falls one edge later, so the smaller delay is the toggle.
meas tran adv_a trig v(sample) val=$&vth rise=1 td=104n targ v(ph_a) val=$&vth fall=1 td=104n > /dev/null
meas tran adv_b trig v(sample) val=$&vth rise=1 td=104n targ v(ph_b) val=$&vth fall=1 td=104n > /dev/null
let adv_ns = 1e9*(adv_a + adv_b - abs(adv_a - adv_b))/2

* measure the dead time both ways, FIRE held and pulsed
* Each pair of measures sees this toggle and the next one, and the smallest gap is kept.
meas tran gap_ab1 trig v(ph_a) val=$&vth fall=1 td=104n targ v(ph_b) val=$&vth rise=1 td=104n > /dev/null
meas tran gap_ba1 trig v(ph_b) val=$&vth fall=1 td=104n targ v(ph_a) val=$&vth rise=1 td=104n > /dev/null
meas tran gap_ab2 trig v(ph_a) val=$&vth fall=1 td=164n targ v(ph_b) val=$&vth rise=1 td=164n > /dev/null
meas tran gap_ba2 trig v(ph_b) val=$&vth fall=1 td=164n targ v(ph_a) val=$&vth rise=1 td=164n > /dev/null
let gap1 = (gap_ab1 + gap_ba1 - abs(gap_ab1 - gap_ba1))/2
let gap2 = (gap_ab2 + gap_ba2 - abs(gap_ab2 - gap_ba2))/2
let overlap_ns = 1e9*(gap1 + gap2 - abs(gap1 - gap2))/2

* count phase toggles from 52 to 350 ns, 19 expected
let last = length(time) - 1
let prev = last - 1
let window = (time[1,$&last] gt 52n) and (time[1,$&last] lt 350n)
let high_a = v(ph_a) gt vth
let high_b = v(ph_b) gt vth
let rise_a = (high_a[1,$&last] - high_a[0,$&prev]) gt 0
let rise_b = (high_b[1,$&last] - high_b[0,$&prev]) gt 0
let toggles = floor(length(window)*mean((rise_a + rise_b)*window) + 0.5)
let missed = 19 - toggles

* count SAMPLE pulses in both power-down windows
let pd_window = (time[1,$&last] lt 50n) or (time[1,$&last] gt 353n)
let high_s = v(sample) gt vth
let rise_s = (high_s[1,$&last] - high_s[0,$&prev]) gt 0
let pd_samples = floor(length(pd_window)*mean(rise_s*pd_window) + 0.5)

* measure supply current, pulsed FIRE and power-down, over whole periods
meas tran idd avg i(vdd) from=165n to=325n > /dev/null
meas tran idd_pd avg i(vdd) from=365n to=405n > /dev/null
let idd_ua = -idd*1e6
let pd_leak_na = -idd_pd*1e9

* report the figures
echo "sample_ns = $&sample_ns"
echo "sample_max_ns = $&sample_max_ns"
echo "adv_ns = $&adv_ns"
echo "overlap_ns = $&overlap_ns"
echo "missed = $&missed"
echo "pd_samples = $&pd_samples"
echo "idd_ua = $&idd_ua"
echo "pd_leak_na = $&pd_leak_na"
.endc
.end
