* peaking time at one trim code
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 pwl(0 0 1u 0 1.005u {-vstep})
cinject inj in {cinj}

* TRIM DAC
itrim vdd trim {itrim}
rtrim vdd trim 1g

.control
optran 1 1 1 0 0 0
set num_threads=1
tran 1n 2u
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=2u
meas tran pin_v avg v(trim) from=0.5u to=1u
meas tran vdd_v avg v(vdd) from=0.5u to=1u
let peak_mv = (base_v - min_v) * 1000
let pin_headroom_mv = (vdd_v - pin_v) * 1000
print peak_mv pin_headroom_mv
wrdata trim_wave.txt v(out) v(inj)
.endc
.end
