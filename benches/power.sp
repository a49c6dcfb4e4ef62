* supply power of the idle channel
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=10f itrim=1u

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

.control
set num_threads=1

tran 2n 2u 0 20n
meas tran supply_a avg i(vsupply) from=1u to=2u
meas tran supply_v avg v(vdd) from=1u to=2u
let supply_ua = -supply_a * 1e6
let total_mw = -supply_a * supply_v * 1000
print supply_ua total_mw
.endc
.end
