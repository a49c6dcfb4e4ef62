* shaper baseline at rest
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=10f itrim=1u

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

.control
set num_threads=1

op
let out_mv = v(out) * 1000
let csa_out_mv = v(csa_out) * 1000
print out_mv csa_out_mv
.endc
.end
