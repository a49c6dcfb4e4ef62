* peaking time at one trim code
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
* The operating point is a true DC solution, so the charge goes in after 200 ns, and the
* slowest code peaks within 600 ns of it.
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 pwl(0 0 0.2u 0 0.205u {-vstep})
cinject inj in {cinj}

* TRIM DAC
* The pin is fed by a PMOS mirror on VDD, as the chip's DAC is, so a pin that climbs too near
* VDD shows as a lost current.
iref dacref 0 {itrim}
xpdacref dacref dacref vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u
xpdacout trim dacref vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u

.control
optran 1 1 1 0 0 0
set num_threads=1
tran 1n 0.8u
meas tran base_v avg v(out) from=0.1u to=0.2u
meas tran min_v min v(out) from=0.2u to=0.8u
meas tran pin_v avg v(trim) from=0.1u to=0.2u
meas tran vdd_v avg v(vdd) from=0.1u to=0.2u
let peak_mv = (base_v - min_v) * 1000
let pin_headroom_mv = (vdd_v - pin_v) * 1000
print peak_mv pin_headroom_mv
wrdata trim_wave.txt v(out) v(inj)
.endc
.end
