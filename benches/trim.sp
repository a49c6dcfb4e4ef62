* peaking time at one trim code
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f idac=1u

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* INJECTION
* The operating point is a true DC solution, so the charge goes in after 200 ns, and the
* slowest code peaks within 600 ns of it.
.param injection_time=0.2u injection_step={qe*1.602177e-19/cinj}

* TRIM DAC
* The pin is fed by a PMOS mirror on VDD, as the chip's DAC is, so a pin that climbs too near
* VDD shows as a lost current. The ideal source of the common set-up carries nothing here.
.param itrim=0
iref dacref 0 {idac}
xpdacref dacref dacref vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u
xpdacout trim dacref vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=5.44p as=5.44p pd=33.36u ps=33.36u

.control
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
