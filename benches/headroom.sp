* saturation margin of the signal path at the operating point
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=10f itrim=1u

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

.control
set num_threads=1
op
.endc
.end
