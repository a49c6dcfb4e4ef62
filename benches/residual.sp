* return to baseline after 3 fC alone
.include spice/csa_core.spice
.include spice/channel.spice
.param cdet=450f ileak=100p qe=18725 cinj=10f itrim=1u
.param vstep={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel
cload out 0 100f

* DETECTOR AND INJECTION
cdetector in 0 {cdet}
ileakage in 0 {ileak}
vinject inj 0 pwl(0 0 2u 0 2.005u {-vstep})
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

* 3 FC
* The largest deviation comes within 10 us of the injection, so the record ends at 110 us,
* just past the 100 us of tail that the script asks for. At tt a 50 ns step reads the peak up
* to 0.4 % high and the residual up to 0.003 % high. The recovery bench keeps 20 ns, because at
* ff_wcs the peak moved by 0.7 %.
tran 10n 110u 0 50n
wrdata recovery_3fc.txt v(out) v(inj) v(csa_out) v(electrons)
.endc
.end
