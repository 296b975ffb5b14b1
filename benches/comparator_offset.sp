* Comparator trip point
.param span=0.12
Vsupply vdd 0 {vdd}

* one sample each CLK edge
Vsample samplesrc 0 pulse(0 {vdd} 5n 100p 100p 2.9n 10n)
Rsample samplesrc sample 200

* reference and a slow ramp on the feedback input
Vref refsrc 0 {vref}
Rref refsrc vref 10k
Cref vref 0 2p
Vramp rampsrc 0 pwl(0 {vref-span/2} 400n {vref+span/2})
Rfb rampsrc vfb 1k
Cfb vfb 0 2p

Xdut vdd 0 sample vfb vref decide comparator
Cnext decide 0 5f

.tran 100p 400n
.control
set num_threads=1
save v(decide) v(vfb) v(vref)
run
meas tran last when v(decide)=0.5 rise=last
meas tran vtrip find v(vfb) at=$&last
meas tran vth find v(vref) at=$&last
let offset_mv = (vtrip - vth)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
