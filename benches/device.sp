* input device at its operating point in the channel
* T0 carries 107 uA at a V_DS of 0.286 V in the channel at tt (headroom bench, probes of xt0).
.param id0=107u vds0=0.286

vd d 0 {vds0}
vg g 0 dc 0.3 ac 1
xt0 d g 0 0 sg13_lv_nmos w=80u l=0.5u ng=16 ad=27.2p as=27.2p pd=170.88u ps=170.88u
hsense out 0 vd 1
btemp kelvin 0 v=temper+273.15
vtarget target 0 {id0}

.control
set num_threads=1
dc vg 0.15 0.55 0.0005
let id = -i(vd)
let gmv = deriv(id)
let id_target = v(target)[0]
meas dc t0_vgs find v(g) when id=$&id_target
meas dc gm_s find gmv when id=$&id_target
let t0_gm_ms = gm_s * 1000
let t0_ua = id_target * 1e6
let t0_vds = v(d)[0]
print t0_ua t0_vds t0_vgs t0_gm_ms

* NOISE AT THE OPERATING POINT
alter vg dc = dc1.t0_vgs
op
let tk = v(kelvin)
noise v(out) vg dec 20 10 1e9
setplot noise1
* points 40 and 160 sit at 1 kHz and 1 GHz
let sv_1k = inoise_spectrum[40]
let sv_hf = inoise_spectrum[160]
let white_nv = sv_hf * 1e9
let gamma_n = sv_hf^2 * dc1.gm_s / (4 * 1.380649e-23 * op1.tk)
let flicker_v2 = (sv_1k^2 - sv_hf^2) * 1e3
let flicker_kf = flicker_v2 * 40e-12
print white_nv gamma_n flicker_v2 flicker_kf
.endc
.end
