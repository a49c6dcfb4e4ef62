* two 3 fC hits 10 us apart
.include spice/csa_core.spice
.include spice/channel.spice
.param cdet=450f ileak=100p qe=18725 cinj=5f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTIONS
* Each hit has its own source, so the script finds each step alone.
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vfirst first 0 pwl(0 0 2u 0 2.005u {-vstep})
cfirst first in {cinj}
vsecond second 0 pwl(0 0 12u 0 12.005u {-vstep})
csecond second in {cinj}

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
tran 10n 150u 0 20n
wrdata two_hit.txt v(out) v(first) v(second) v(csa_out)
.endc
.end
