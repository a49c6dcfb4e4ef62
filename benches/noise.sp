* equivalent noise charge at the shaper output
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param injection_time=0.2u injection_step={qe*1.602177e-19/cinj} injection_ac=1

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* LEAKAGE SHOT NOISE
* Current sources are silent in a noise analysis, so the shot noise of the leakage comes
* from a resistor of 2kT/(q ileak), whose 4kT/R equals 2q ileak. Its value is set below
* from the run temperature, and the capacitor keeps it out of the operating point.
rshot in shot 1e15
cshot shot 0 1n

* BENCH VALUES
vcharge electrons 0 {qe}
vleakage leakage 0 {ileak*1e12}
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1

* GAIN
tran 1n 1u 0 5n
wrdata noise_pulse.txt v(out) v(inj) v(electrons)
meas tran leakage_pa avg v(leakage) from=0 to=0.2u
meas tran kelvin_k avg v(kelvin) from=0 to=0.2u
let rshot_ohm = 2 * 1.380649e-23 * kelvin_k / (1.602177e-19 * leakage_pa * 1e-12)

* SPECTRUM WITH THE LEAKAGE SHOT NOISE
* Each noise run starts from a reset circuit, because an operating point searched from
* the end of the transient can fail where a fresh search converges.
reset
alter rshot = $&rshot_ohm
noise v(out) vinject dec 50 10 1g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* SPECTRUM WITHOUT IT
reset
noise v(out) vinject dec 50 10 1g
setplot noise3
wrdata noise_noleak.txt onoise_spectrum
.endc
.end
