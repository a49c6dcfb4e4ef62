* channel response to steps on VDD and on VSS
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param injection_step={qe*1.602177e-19/cinj}
.param dvdd=20m dvss=0 tedge=10n tsupply=5u

* SUPPLIES
* Node 0 is the channel's VSS, and the detector and the load return to it. The bench ground
* lies below it by the VSS step, and VDD is held against the bench ground. The standard signal
* at 1 us gives the gain of each run, and the supply steps at 5 us, once the shaper has settled.
vground 0 bench pwl(0 0 {tsupply} 0 {tsupply+tedge} {dvss})
vsupply vdd bench pwl(0 {vdd} {tsupply} {vdd} {tsupply+tedge} {vdd+dvdd})
xdut vdd 0 in out csa_out trim channel

.control
set num_threads=1

* VDD STEP
tran 1n 8u 0 5n

* GAIN FROM THE STANDARD SIGNAL
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=3u
let peak_mv = (base_v - min_v) * 1000
let gain_uv_e = peak_mv * 1000 / 1640

* CSA STEP
* CSA_OUT is still discharging the standard signal at 5 us, about 0.15 mV/us, which adds
* under 0.05 mV over the 0.3 us between the two samples.
meas tran csa_before_v avg v(csa_out) from=4.9u to=5u
meas tran csa_after_v find v(csa_out) at=5.2u
let csa_step_mv = (csa_after_v - csa_before_v) * 1000

* OUT EXCURSION
meas tran out_before_v avg v(out) from=4.5u to=5u
meas tran out_max_v max v(out) from=5u to=8u
meas tran out_min_v min v(out) from=5u to=8u
let out_up_mv = (out_max_v - out_before_v) * 1000
let out_down_mv = (out_before_v - out_min_v) * 1000
let out_swing_mv = (out_up_mv + out_down_mv + abs(out_up_mv - out_down_mv)) / 2
let charge_e = out_swing_mv * 1000 / gain_uv_e

print peak_mv gain_uv_e csa_step_mv out_up_mv out_down_mv out_swing_mv charge_e

* VSS STEP
* VSS rises by 20 mV against the bench ground, and OUT and CSA_OUT are read against VSS.
* The measurements have names of their own, so a failed one cannot reuse the VDD run's value.
alterparam dvdd = 0
alterparam dvss = 20m
reset
tran 1n 8u 0 5n
meas tran vss_base_v avg v(out) from=0.5u to=1u
meas tran vss_min_v min v(out) from=1u to=3u
let vss_peak_mv = (vss_base_v - vss_min_v) * 1000
let vss_gain_uv_e = vss_peak_mv * 1000 / 1640
meas tran vss_csa_before_v avg v(csa_out) from=4.9u to=5u
meas tran vss_csa_after_v find v(csa_out) at=5.2u
let vss_csa_step_mv = (vss_csa_after_v - vss_csa_before_v) * 1000
meas tran vss_out_before_v avg v(out) from=4.5u to=5u
meas tran vss_out_max_v max v(out) from=5u to=8u
meas tran vss_out_min_v min v(out) from=5u to=8u
let vss_out_up_mv = (vss_out_max_v - vss_out_before_v) * 1000
let vss_out_down_mv = (vss_out_before_v - vss_out_min_v) * 1000
let vss_out_swing_mv = (vss_out_up_mv + vss_out_down_mv + abs(vss_out_up_mv - vss_out_down_mv)) / 2
let vss_charge_e = vss_out_swing_mv * 1000 / vss_gain_uv_e

print vss_peak_mv vss_gain_uv_e vss_csa_step_mv vss_out_up_mv vss_out_down_mv vss_out_swing_mv vss_charge_e
.endc
.end
