* return to baseline after 3 fC alone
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
* The largest deviation comes within 10 us of the injection, so the record ends at 110 us,
* just past the 100 us of tail that the script asks for. At tt a 50 ns step reads the peak up
* to 0.4 % high and the residual up to 0.003 % high. The recovery bench keeps 20 ns, because at
* ff_wcs the peak moved by 0.7 %.
tran 10n 110u 0 50n
wrdata recovery_3fc.txt v(out) v(inj) v(csa_out) v(electrons)
.endc
.end
