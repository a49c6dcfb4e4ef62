* charge amplifier step, discharge and replica charge for the channel model
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u cwire=2f
.param qbig=20f vbig={qbig/cinj}

* CORE LOADED BY THE SHAPER
* The blocks are joined as in the channel, with a zero-volt source in CSA_OUT and in PZ, so
* the core sees its real load and both currents into the shaper are read.
vsupply vdd 0 {vdd}
xbias vdd 0 ib_in ib_fc ib_bst ib_fb ib_sh vbl bias
xcore vdd 0 in csa_out pz ib_in ib_fc ib_bst ib_fb csa_core
vcin csa_out shaper_in 0
vreplica pz shaper_pz 0
xshaper vdd 0 shaper_in shaper_pz out ib_sh vbl trim shaper

* WIRE LOAD
cw_ib_in ib_in 0 {4*cwire}
cw_ib_fc ib_fc 0 {4*cwire}
cw_ib_bst ib_bst 0 {4*cwire}
cw_ib_fb ib_fb 0 {4*cwire}
cw_ib_sh ib_sh 0 {4*cwire}
cw_vbl vbl 0 {4*cwire}
cw_pz shaper_pz 0 {2*cwire}

* INJECTION
* The standard signal goes in at 1 us, and a large charge after the fit window finds the top
* of the swing.
.param injection_step={qe*1.602177e-19/cinj} second_time=13u second_step={vbig}

.control
set num_threads=1
tran 1n 15u 0 5n
wrdata model_core.txt v(csa_out) v(inj) i(vcin) i(vreplica)
meas tran csa_top_v max v(csa_out) from=13u to=15u
print csa_top_v
.endc
.end
