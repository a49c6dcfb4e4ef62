* shaper baseline and gain at 0 and 1 nA of detector leakage
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=0 qe=1640 cinj=10f itrim=1u
.param injection_step={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* CHARGE IN FC
vcharge qfc 0 {qe*1.602177e-4}

.control
set num_threads=1

* NO LEAKAGE
* The rest levels are the first point of the transient, which is its operating point.
tran 1n 3u 0 5n
let out_mv = v(out)[0] * 1000
let csa_out_mv = v(csa_out)[0] * 1000
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=3u
meas tran q_fc avg v(qfc) from=0 to=1u
let gain_mv_fc = (base_v - min_v) * 1000 / q_fc

* 1 NA
* A fresh operating point, because one searched from the end of the transient can fail
* where a fresh search converges.
reset
alter ileakage dc = 1n
tran 1n 3u 0 5n
let out_mv = v(out)[0] * 1000
let csa_out_mv = v(csa_out)[0] * 1000
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=3u
meas tran q_fc avg v(qfc) from=0 to=1u
let gain_mv_fc = (base_v - min_v) * 1000 / q_fc

* FIGURES
let out_0na_mv = tran1.out_mv
let out_1na_mv = tran2.out_mv
let shift_mv = abs(out_1na_mv - out_0na_mv)
let csa_out_0na_mv = tran1.csa_out_mv
let csa_out_1na_mv = tran2.csa_out_mv
let gain_0na_mv_fc = tran1.gain_mv_fc
let gain_1na_mv_fc = tran2.gain_mv_fc
print out_0na_mv out_1na_mv shift_mv
print csa_out_0na_mv csa_out_1na_mv gain_0na_mv_fc gain_1na_mv_fc
.endc
.end
