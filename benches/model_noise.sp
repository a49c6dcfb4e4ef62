* output noise of the channel for the model's added noise
.include benches/channel_setup.inc
.param cdet=450f ileak=100p cinj=10f itrim=1u injection_ac=1
.param rshot=1e15

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* LEAKAGE SHOT NOISE
* Current sources are silent in a noise analysis, so a resistor of 2kT/(q ileak), set from
* the run's temperature, stands for the shot noise of the leakage.
rshotnoise in shot {rshot}
cshot shot 0 1n

.control
set num_threads=1
noise v(out) vinject dec 20 10 1g
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
