* charge loop margin, opened at the core output
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=10f itrim=1u

vsupply vdd 0 {vdd}
xbias vdd 0 ib_in ib_fc ib_bst ib_fb ib_sh vbl bias
xcore vdd 0 in csa_drive pz ib_in ib_fc ib_bst ib_fb csa_out csa_core_open
xshaper vdd 0 csa_out pz out ib_sh vbl trim shaper

* LOOP BREAK
* The forward stage drives csa_drive. Cf, the feedback pair and the shaper input sit on csa_out.
vloop csa_out csa_drive dc 0 ac 1
iloop 0 csa_out dc 0 ac 0

* WIRE LOAD
cw_ib_in ib_in 0 8f
cw_ib_fc ib_fc 0 8f
cw_ib_bst ib_bst 0 8f
cw_ib_fb ib_fb 0 8f
cw_ib_sh ib_sh 0 8f
cw_vbl vbl 0 8f
cw_pz pz 0 4f

.control
set num_threads=1

ac dec 50 10 10g
let tv = -v(csa_drive) / v(csa_out)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 10 10g
let ti = i(vloop) / (1 - i(vloop))
let tv_voltage = ac1.tv
set wr_singlescale
wrdata injection.txt tv_voltage ti
.endc
.end
