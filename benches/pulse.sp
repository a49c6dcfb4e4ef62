* shaped pulse for the standard signal
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param injection_step={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* CHARGE IN FC FOR THE MEASUREMENTS
vcharge qfc 0 {qe*1.602177e-4}

.control
set num_threads=1
tran 1n 3u 0 5n
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=3u
meas tran csa_dc_v avg v(csa_out) from=0.5u to=1u
meas tran q_fc avg v(qfc) from=0 to=1u

* REPLICA OUTPUT HEADROOM
meas tran pz_v avg v(xdut.pz) from=0.5u to=1u
meas tran vdd_v avg v(vdd) from=0.5u to=1u
let replica_pmos_vsd_mv = (vdd_v - pz_v) * 1000

let peak_mv = (base_v - min_v) * 1000
let gain_mv_fc = peak_mv / q_fc
let csa_out_mv = csa_dc_v * 1000
let pz_mv = pz_v * 1000
print peak_mv gain_mv_fc csa_out_mv pz_mv replica_pmos_vsd_mv
wrdata pulse_wave.txt v(out) v(inj)
.endc
.end
