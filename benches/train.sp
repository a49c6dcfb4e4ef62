* shaper heights in a periodic train of hits
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=0 period=5u hits=30 itrim=1u
.param iin={qe*1.602177e-19/5n}
.csparam stop={3u + hits*period}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* HITS
* Each hit is the standard charge as a 5 ns current pulse out of IN, one a period from 2 us.
* The injection capacitor is 0 F, so IN carries the detector capacitance alone.
iinject in 0 pulse(0 {iin} 2u 1n 1n 4n {period} {hits})

.control
set num_threads=1
tran 1n $&stop 0 5n
wrdata train.txt v(out) v(csa_out)
.endc
.end
