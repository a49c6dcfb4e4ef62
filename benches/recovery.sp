* return to baseline after 3 fC, and the discharge of the charge amplifier
.include spice/csa_core.spice
.include spice/channel.spice
.param cdet=450f ileak=100p qe=18725 cinj=10f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 pwl(0 0 2u 0 2.005u {-vstep})
cinject inj in {cinj}

* BENCH VALUES
vcharge electrons 0 {qe}

* TRIM DAC
itrim vdd trim {itrim}
rtrim vdd trim 1g

.control
set num_threads=1

* 3 FC
tran 10n 200u 0 20n
wrdata recovery_3fc.txt v(out) v(inj) v(csa_out) v(electrons)

* SMALL CHARGE, 0.3 FC
alterparam qe = 1873
reset
tran 10n 200u 0 100n
wrdata recovery_small.txt v(csa_out) v(inj) v(electrons)

* NEAR FULL SWING, 6 FC
alterparam qe = 37450
reset
tran 10n 200u 0 100n
wrdata recovery_large.txt v(csa_out) v(inj) v(electrons)
.endc
.end
