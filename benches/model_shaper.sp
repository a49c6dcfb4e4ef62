* shaper response to a CSA step for the channel model
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=0 itrim=1u cwire=2f
.param vrest=0.25 vstep=10m vbig=0.8 rsource=1k
.param vpz=0.32

vsupply vdd 0 {vdd}
xbias vdd 0 ib_in ib_fc ib_bst ib_fb ib_sh vbl bias
xshaper vdd 0 shaper_in pz out ib_sh vbl trim shaper

* CORE AT REST
* The core stays in place for its bias share and feeds the replica's standing current into
* PZ, as in the channel. Its own output drives a copy of C1 instead of the shaper, and no
* charge goes in, so the injection capacitor is 0 F.
xcore vdd 0 in core_out pz ib_in ib_fc ib_bst ib_fb csa_core
xcin core_out cin cap_cmim w=25.8u l=25.8u
vcin cin 0 {vpz}

* WIRE LOAD
cw_ib_in ib_in 0 {4*cwire}
cw_ib_fc ib_fc 0 {4*cwire}
cw_ib_bst ib_bst 0 {4*cwire}
cw_ib_fb ib_fb 0 {4*cwire}
cw_ib_sh ib_sh 0 {4*cwire}
cw_vbl vbl 0 {4*cwire}
cw_pz pz 0 {2*cwire}

* CSA STEP
* The step has the height of the core's step for the standard signal, through a source
* resistance and with a 5 ns edge. A large step at 5 us finds the bottom of OUT's swing.
vdrive drive 0 pwl(0 {vrest} 1u {vrest} 1.005u {vrest+vstep} 5u {vrest+vstep} 5.005u {vrest+vstep+vbig})
rdrive drive shaper_in {rsource}

.control
set num_threads=1
tran 1n 7u 0 5n
wrdata model_shaper.txt v(out) v(drive) i(vdrive)
meas tran out_low_v min v(out) from=5u to=7u
print out_low_v
.endc
.end
