* two 3 fC hits 10 us apart
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=18725 cinj=5f itrim=1u
.param injection_time=2u injection_step={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* SECOND HIT
* The second hit has its own source, so the script finds each step alone.
vsecond second 0 pwl(0 0 12u 0 12.005u {-injection_step})
csecond second in {cinj}

.control
set num_threads=1
tran 10n 150u 0 20n
wrdata two_hit.txt v(out) v(inj) v(second) v(csa_out)
.endc
.end
