* channel power-up from every node at zero
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f idac=1u
.param tramp=10u tdelay=1m settled=0
.param injection_time={settled ? 1u : tramp+tdelay} injection_step={qe*1.602177e-19/cinj}
.csparam tstop={injection_time+3u} tbase={injection_time-0.5u} thit={injection_time}
.csparam tpeak={injection_time+2u}

* The first run ramps the supply and the trim current from zero, with every node at zero. The
* second starts from the operating point with both at their values, for the settled pulse.
vsupply vdd 0 pwl(0 {settled*vdd} {tramp} {vdd})
xdut vdd 0 in out csa_out trim channel

* TRIM DAC
* The ideal source of the common set-up carries nothing here.
.param itrim=0
idac vdd trim pwl(0 {settled*idac} {tramp} {idac})

* The hit is measured on steps of at most 5 ns, as in the pulse bench, so the edges of this clock
* set the steps from shortly before the hit. Before it the run steps at most 100 ns.
vgrid grid 0 pulse(0 1 {injection_time-0.2u} 1n 1n 1.5n 5n)
rgrid grid 0 1k

.control
set num_threads=1

* FROM ZERO
tran 10n $&tstop 0 100n uic
meas tran base_v avg v(out) from=$&tbase to=$&thit
meas tran min_v min v(out) from=$&thit to=$&tpeak
meas tran csa_v avg v(csa_out) from=$&tbase to=$&thit
let powerup_mv = (base_v - min_v) * 1000
let csa_powerup_mv = csa_v * 1000

* SETTLED
alterparam settled=1
reset
tran 1n 3u 0 5n
meas tran base_v avg v(out) from=0.5u to=1u
meas tran min_v min v(out) from=1u to=3u
meas tran csa_v avg v(csa_out) from=0.5u to=1u
let settled_mv = (base_v - min_v) * 1000
let csa_settled_mv = csa_v * 1000
let powerup_mv = tran1.powerup_mv
let csa_powerup_mv = tran1.csa_powerup_mv
let error_pct = (powerup_mv - settled_mv) * 100 / settled_mv
print powerup_mv settled_mv error_pct csa_powerup_mv csa_settled_mv
.endc
.end
