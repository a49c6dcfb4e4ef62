* shaper peak against charge up to 3 fC
.include spice/csa_core.spice
.include spice/channel.spice
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 pwl(0 0 1u 0 1.005u {-vstep})
cinject inj in {cinj}

* BENCH VALUES
vcharge electrons 0 {qe}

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

* 0.5 TO 3 FC IN ELECTRONS
foreach charge 3121 6242 9363 12484 15605 18725
  alterparam qe = $charge
  reset
  tran 1n 3u 0 5n
  wrdata linearity_{$charge}.txt v(out) v(inj) v(electrons)
end
.endc
.end
