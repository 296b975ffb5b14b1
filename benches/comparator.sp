* Comparator bench
Vsupply vdd 0 {vdd}

* Drive one SAMPLE pulse per CLK edge, 20 in all
Vsample sample_src 0 pulse(0 {vdd} 5n 100p 100p 2.9n 10n 20)
Rsample sample_src sample 200

* Feed VREF through its filter
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Cref vref 0 1p

* Step VFB 2 mV either side of VREF between samples
* The first run drives VFB through 1 kohm, because the divider's 110 kohm would
* not settle between samples. The second run swaps Rstep and Rhold.
Vstep vfb_step 0 pwl(0 {vref-2m} 9.5n {vref-2m} 9.6n {vref+2m} 19.5n {vref+2m}
+ 19.6n {vref-2m} 29.5n {vref-2m} 29.6n {vref+2m} 39.5n {vref+2m} 39.6n {vref-2m}
+ 59.5n {vref-2m} 59.6n {vref+2m} 79.5n {vref+2m} 79.6n {vref-2m} 89.5n {vref-2m}
+ 89.6n {vref+2m} 99.5n {vref+2m} 99.6n {vref-2m} 129.5n {vref-2m} 129.6n {vref+2m}
+ 159.5n {vref+2m} 159.6n {vref-2m} 169.5n {vref-2m} 169.6n {vref+2m} 179.5n {vref+2m}
+ 179.6n {vref-2m} 189.5n {vref-2m} 189.6n {vref+2m})
Rstep vfb_step vfb 1k
Vhold vfb_hold 0 {vref-2m}
Rhold vfb_hold vfb 1e12
Cfb vfb 0 1p

Xdut vdd 0 sample vfb vref decide comparator
Cdecide decide 0 10f ; next stage: control input and wire

.tran 100p 250n

.control
set num_threads=1
save v(vdd) v(sample) v(decide) v(vfb) v(vref) v(vfb_hold) v(vref_src) i(vsupply)

* Intermediate meas results go to /dev/null, so that only the figures at the end
* print as name = number. Comparisons use gt, lt and ne, because > and < are
* redirections in ngspice's control language.

* Run the alternating pattern
echo "run 1: 20 samples at 2 mV, VFB through 1 kohm"
run
let half = v(vdd)[0] / 2
compose below values 1 0 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 1 0
let worst = 0
let wrong = 0
let missed = 0
let k = 0
while k lt 20
  let rise = k + 1
  let start = 5n + k * 10n
  let stop = start + 9n

  * Check the decision and the return to zero
  meas tran peak max v(decide) from=$&start to=$&stop > /dev/null
  meas tran rest find v(decide) at=$&stop > /dev/null
  let decided = peak gt half
  let bad = (decided ne below[k]) or (rest gt half)
  if bad
    let wrong = wrong + 1
    echo "sample $&rise: wrong decision or no return to zero"
  end

  * Time the below-threshold decisions
  if decided and below[k]
    let delay = -1
    meas tran delay trig v(sample) val=$&half rise=$&rise targ v(decide) val=$&half rise=1 td=$&start > /dev/null
    if delay lt 0
      let missed = missed + 1
    end
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end

* Average the supply over whole periods, then after the last reset
let idd = 0
let leak = 0
meas tran idd avg i(vsupply) from=5n to=205n > /dev/null
meas tran leak avg i(vsupply) from=220n to=250n > /dev/null
let idd_ua = -idd * 1e6
let leak_na = -leak * 1e9
set worst_first = "$&worst"
set wrong_first = "$&wrong"
set missed_first = "$&missed"
set idd_first = "$&idd_ua"
set leak_first = "$&leak_na"

* Hold VFB 2 mV low through the divider's resistance
echo "run 2: 20 samples at 2 mV below, VFB through 110 kohm"
alter rstep 1e12
alter rhold 110k
tran 100p 210n
let half = v(vdd)[0] / 2
let worst = $worst_first
let wrong = $wrong_first
let missed = $missed_first
let kick = 0
let input = v(vfb) - v(vref)
let k = 0
while k lt 20
  let rise = k + 1
  let start = 5n + k * 10n
  let stop = start + 9n

  * Check each decision
  meas tran peak max v(decide) from=$&start to=$&stop > /dev/null
  meas tran rest find v(decide) at=$&stop > /dev/null
  if (peak lt half) or (rest gt half)
    let wrong = wrong + 1
    echo "sample $&rise: wrong decision or no return to zero"
  else
    let delay = -1
    meas tran delay trig v(sample) val=$&half rise=$&rise targ v(decide) val=$&half rise=1 td=$&start > /dev/null
    if delay lt 0
      let missed = missed + 1
    end
    if delay gt worst
      let worst = delay
    end
  end

  * Read the input error at the sampling edge
  let error = 1
  meas tran error find input when v(sample)=$&half rise=$&rise > /dev/null
  if error gt 0.5
    let missed = missed + 1
  else
    let error = abs(error - v(vfb_hold)[0] + v(vref_src)[0])
    if error gt kick
      let kick = error
    end
  end
  let k = k + 1
end

* Take the peak kick on each pin
let kick_vfb_mv = vecmax(abs(v(vfb) - v(vfb_hold))) * 1e3
let kick_vref_mv = vecmax(abs(v(vref) - v(vref_src))) * 1e3
let kick_diff_mv = kick * 1e3

* Report the figures whose events were all found
if missed gt 0
  echo "$&missed measurement events not found, delays and kickback not reported"
else
  let decide_ns = worst * 1e9
  echo "decide_ns = $&decide_ns"
  echo "kick_vfb_mv = $&kick_vfb_mv"
  echo "kick_vref_mv = $&kick_vref_mv"
  echo "kick_diff_mv = $&kick_diff_mv"
end
echo "wrong = $&wrong"
echo "idd_ua = $idd_first"
echo "leak_na = $leak_first"
.endc
.end
