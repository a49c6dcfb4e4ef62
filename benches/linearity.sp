* shaper peak against charge up to 3 fC
.include spice/csa_core.spice
.include spice/channel.spice
.include benches/channel_setup.inc
.param cdet=450f ileak=100p qe=1640 cinj=10f itrim=1u
.param injection_step={qe*1.602177e-19/cinj}

vsupply vdd 0 {vdd}
xdut vdd 0 in out csa_out trim channel

* BENCH VALUES
vcharge electrons 0 {qe}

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
