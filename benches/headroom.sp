* saturation margin of the signal path at the operating point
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
* As in the pulse bench: no plain Newton attempt, 1000 iterations for each gmin step, and no
* source stepping, so a failed search stops the run.
.option noopiter itl2=1000 srcsteps=0

.control
set num_threads=1
op
.endc
.end
