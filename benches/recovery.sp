* return to baseline after 3 fC, and the discharge of the charge amplifier
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=18725 cinj=10f itrim=1u
.param injection_time=2u injection_step={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* BENCH VALUES
vcharge electrons 0 {qe}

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
