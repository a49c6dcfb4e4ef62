* DETECTOR
cdetector in 0 {cdet}
ileakage in 0 {ileak}

* INJECTION
* A deck sets its own waveform through these parameters: a step of 5 ns on INJ, an AC
* magnitude, and a second step that only the model's core run uses.
.param injection_time=1u injection_step=0 injection_ac=0 second_time=1 second_step=0
vinject inj 0 dc 0 ac {injection_ac} pwl(0 0 {injection_time} 0 {injection_time+5n} {-injection_step}
+ {second_time} {-injection_step} {second_time+5n} {-injection_step-second_step})
cinject inj in {cinj}

* TRIM DAC
itrim vdd trim {itrim}
rtrim vdd trim 1g

* LOAD
cload out 0 100f

* OPERATING POINT
* The plain Newton attempt never converges on the pA nodes of the feedback stage, so the search
* starts with gmin stepping. While the diagonal gmin outweighs the pA currents into IN, it holds
* IN low and the CSA at VDD, and that branch can end in a fold near 2e-10 S, where no gmin step
* lands on the operating point. Source stepping, with every loop closed, then finds it. Source
* stepping leaves gmin on every node for the analyses that follow, so gmin is 1e-15 S, which moves
* the operating point by under 1 uV. dyngmin leaves out the true gmin stepping, which never found
* this point. A failed search stops the run.
.option noopiter gminsteps=1 srcsteps=1 itl2=300 gmin=1e-15 dyngmin
