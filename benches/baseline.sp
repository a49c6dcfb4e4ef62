* shaper baseline at rest
.include spice/csa_core.spice
.include spice/channel.spice
.param cdet=450f ileak=100p cinj=10f itrim=1u

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 0
cinject inj in {cinj}

* TRIM DAC
itrim vdd trim {itrim}
rtrim vdd trim 1g

* OPERATING POINT
* The plain Newton attempt never converges here, and gmin steps cut off at 200 iterations find
* the same point about four times faster than at 1000. Source stepping is off, because its point
* is not at rest, so a failed search (ff at 0 C) stops the run instead.
.option noopiter itl2=200 srcsteps=0

.control
set num_threads=1

op
let out_mv = v(out) * 1000
let csa_out_mv = v(csa_out) * 1000
print out_mv csa_out_mv
.endc
.end
