* Control bench
.csparam vth={vdd/2}

* power the cell
Vdd vdd 0 {vdd}

* hold power-down until 20 ns and again from 742 to 768 ns
Vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 742n 0 742.1n {vdd} 768n {vdd} 768.1n 0)
Rpd pdsrc pd 200

* enter test mode from 694 to 724 ns
Vtest testsrc 0 pwl(0 0 694n 0 694.1n {vdd} 724n {vdd} 724.1n 0)
Rtest testsrc test 200

* pulse DECIDE for 1 ns every 10 ns from 30 ns, except in the second power-down
Vdecide decidesrc 0 pwl
+ 0 0 30n 0 30.1n {vdd} 31n {vdd} 31.1n 0 40n 0 40.1n {vdd} 41n {vdd}
+ 41.1n 0 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0 60n 0 60.1n {vdd} 61n {vdd}
+ 61.1n 0 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0 80n 0 80.1n {vdd} 81n {vdd}
+ 81.1n 0 90n 0 90.1n {vdd} 91n {vdd} 91.1n 0 100n 0 100.1n {vdd} 101n {vdd}
+ 101.1n 0 110n 0 110.1n {vdd} 111n {vdd} 111.1n 0 120n 0 120.1n {vdd} 121n {vdd}
+ 121.1n 0 130n 0 130.1n {vdd} 131n {vdd} 131.1n 0 140n 0 140.1n {vdd} 141n {vdd}
+ 141.1n 0 150n 0 150.1n {vdd} 151n {vdd} 151.1n 0 160n 0 160.1n {vdd} 161n {vdd}
+ 161.1n 0 170n 0 170.1n {vdd} 171n {vdd} 171.1n 0 180n 0 180.1n {vdd} 181n {vdd}
+ 181.1n 0 190n 0 190.1n {vdd} 191n {vdd} 191.1n 0 200n 0 200.1n {vdd} 201n {vdd}
+ 201.1n 0 210n 0 210.1n {vdd} 211n {vdd} 211.1n 0 220n 0 220.1n {vdd} 221n {vdd}
+ 221.1n 0 230n 0 230.1n {vdd} 231n {vdd} 231.1n 0 240n 0 240.1n {vdd} 241n {vdd}
+ 241.1n 0 250n 0 250.1n {vdd} 251n {vdd} 251.1n 0 260n 0 260.1n {vdd} 261n {vdd}
+ 261.1n 0 270n 0 270.1n {vdd} 271n {vdd} 271.1n 0 280n 0 280.1n {vdd} 281n {vdd}
+ 281.1n 0 290n 0 290.1n {vdd} 291n {vdd} 291.1n 0 300n 0 300.1n {vdd} 301n {vdd}
+ 301.1n 0 310n 0 310.1n {vdd} 311n {vdd} 311.1n 0 320n 0 320.1n {vdd} 321n {vdd}
+ 321.1n 0 330n 0 330.1n {vdd} 331n {vdd} 331.1n 0 340n 0 340.1n {vdd} 341n {vdd}
+ 341.1n 0 350n 0 350.1n {vdd} 351n {vdd} 351.1n 0 360n 0 360.1n {vdd} 361n {vdd}
+ 361.1n 0 370n 0 370.1n {vdd} 371n {vdd} 371.1n 0 380n 0 380.1n {vdd} 381n {vdd}
+ 381.1n 0 390n 0 390.1n {vdd} 391n {vdd} 391.1n 0 400n 0 400.1n {vdd} 401n {vdd}
+ 401.1n 0 410n 0 410.1n {vdd} 411n {vdd} 411.1n 0 420n 0 420.1n {vdd} 421n {vdd}
+ 421.1n 0 430n 0 430.1n {vdd} 431n {vdd} 431.1n 0 440n 0 440.1n {vdd} 441n {vdd}
+ 441.1n 0 450n 0 450.1n {vdd} 451n {vdd} 451.1n 0 460n 0 460.1n {vdd} 461n {vdd}
+ 461.1n 0 470n 0 470.1n {vdd} 471n {vdd} 471.1n 0 480n 0 480.1n {vdd} 481n {vdd}
+ 481.1n 0 490n 0 490.1n {vdd} 491n {vdd} 491.1n 0 500n 0 500.1n {vdd} 501n {vdd}
+ 501.1n 0 510n 0 510.1n {vdd} 511n {vdd} 511.1n 0 520n 0 520.1n {vdd} 521n {vdd}
+ 521.1n 0 530n 0 530.1n {vdd} 531n {vdd} 531.1n 0 540n 0 540.1n {vdd} 541n {vdd}
+ 541.1n 0 550n 0 550.1n {vdd} 551n {vdd} 551.1n 0 560n 0 560.1n {vdd} 561n {vdd}
+ 561.1n 0 570n 0 570.1n {vdd} 571n {vdd} 571.1n 0 580n 0 580.1n {vdd} 581n {vdd}
+ 581.1n 0 590n 0 590.1n {vdd} 591n {vdd} 591.1n 0 600n 0 600.1n {vdd} 601n {vdd}
+ 601.1n 0 610n 0 610.1n {vdd} 611n {vdd} 611.1n 0 620n 0 620.1n {vdd} 621n {vdd}
+ 621.1n 0 630n 0 630.1n {vdd} 631n {vdd} 631.1n 0 640n 0 640.1n {vdd} 641n {vdd}
+ 641.1n 0 650n 0 650.1n {vdd} 651n {vdd} 651.1n 0 660n 0 660.1n {vdd} 661n {vdd}
+ 661.1n 0 670n 0 670.1n {vdd} 671n {vdd} 671.1n 0 680n 0 680.1n {vdd} 681n {vdd}
+ 681.1n 0 690n 0 690.1n {vdd} 691n {vdd} 691.1n 0 700n 0 700.1n {vdd} 701n {vdd}
+ 701.1n 0 710n 0 710.1n {vdd} 711n {vdd} 711.1n 0 720n 0 720.1n {vdd} 721n {vdd}
+ 721.1n 0 730n 0 730.1n {vdd} 731n {vdd} 731.1n 0 740n 0 740.1n {vdd} 741n {vdd}
+ 741.1n 0 770n 0 770.1n {vdd} 771n {vdd} 771.1n 0 780n 0 780.1n {vdd} 781n {vdd}
+ 781.1n 0 790n 0 790.1n {vdd} 791n {vdd} 791.1n 0
Rdecide decidesrc decide 200

Xdut vdd 0 pd test decide fire discharge precharge control

* load the outputs with their next stages
Cfire fire 0 5f ; clock_gen toggle gate plus wire
Cdischarge discharge 0 30f ; gate of the 10 um hv discharge switch
Cprecharge precharge 0 5f ; reservoir level shifter input

.tran 100p 800n
.control
set num_threads=1
save v(decide) v(fire) v(precharge) v(discharge) v(xdut.done) i(vdd)
run
echo "control bench: transient done, measuring"

* Measures write to /dev/null so that only the figures at the end print as name = value.

* find the rising edges
let last = length(time) - 1
let prev = last - 1
let now = time[1,$&last]
let high_d = v(decide) gt vth
let high_f = v(fire) gt vth
let rise_d = (high_d[1,$&last] - high_d[0,$&prev]) gt 0
let rise_f = (high_f[1,$&last] - high_f[0,$&prev]) gt 0
let high_p = v(precharge)[1,$&last] gt vth

* count DECIDE pulses seen while PRECHARGE is high
let window = (now gt 20n) and (now lt 742n)
let precharge_pulses = floor(length(window)*mean(rise_d*high_p*window) + 0.5)
meas tran p_after max v(precharge) from=663n to=742n > /dev/null
let precharge_after = p_after gt vth

* count FIRE pulses for DECIDE pulses 65 to 67
let window = (now gt 20n) and (now lt 692n)
let fire_missed = 3 - floor(length(window)*mean(rise_f*window) + 0.5)

* measure DECIDE to FIRE, pulse 66
meas tran t_rise trig v(decide) val=$&vth rise=1 td=679n targ v(fire) val=$&vth rise=1 td=679n > /dev/null
meas tran t_fall trig v(decide) val=$&vth fall=1 td=679n targ v(fire) val=$&vth fall=1 td=679n > /dev/null
let fire_ns = t_rise*1e9
let fire_fall_ns = t_fall*1e9

* check TEST holds FIRE high
meas tran f_test min v(fire) from=696n to=724n > /dev/null
let test_fire_low = f_test lt vth

* measure DISCHARGE from TEST falling to the next DECIDE
meas tran t_dis trig v(discharge) val=$&vth rise=1 td=694n targ v(discharge) val=$&vth fall=1 td=694n > /dev/null
meas tran d_idle1 max v(discharge) from=22n to=723n > /dev/null
meas tran d_idle2 max v(discharge) from=732n to=741n > /dev/null
let discharge_ns = t_dis*1e9
let discharge_idle = (d_idle1 gt vth) or (d_idle2 gt vth)

* check the reset by the second power-down
meas tran pd_done find v(xdut.done) at=755n > /dev/null
meas tran pd_pre find v(precharge) at=755n > /dev/null
meas tran pd_fire find v(fire) at=755n > /dev/null
meas tran pd_dis find v(discharge) at=755n > /dev/null
meas tran pre_again find v(precharge) at=795n > /dev/null
let window = now gt 742n
let fire_again = floor(length(window)*mean(rise_f*window) + 0.5)
let pd_errors = (pd_done gt vth) + (pd_pre gt vth) + (pd_fire gt vth) + (pd_dis lt vth) + (pre_again lt vth) + fire_again

* measure supply current, regulation and power-down
meas tran idd avg i(vdd) from=665n to=685n > /dev/null
meas tran idd_pd avg i(vdd) from=746n to=766n > /dev/null
let idd_ua = -idd*1e6
let pd_leak_na = -idd_pd*1e9

* report the figures
echo "fire_ns = $&fire_ns"
echo "fire_fall_ns = $&fire_fall_ns"
echo "precharge_pulses = $&precharge_pulses"
echo "precharge_after = $&precharge_after"
echo "fire_missed = $&fire_missed"
echo "test_fire_low = $&test_fire_low"
echo "discharge_ns = $&discharge_ns"
echo "discharge_idle = $&discharge_idle"
echo "pd_errors = $&pd_errors"
echo "idd_ua = $&idd_ua"
echo "pd_leak_na = $&pd_leak_na"
.endc
.end
