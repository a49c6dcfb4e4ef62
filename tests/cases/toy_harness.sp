* toy loop opened at its output
xtoy vdd 0 csa_drive csa_out toy_open
vsupply vdd 0 1

* LOOP BREAK
vloop csa_out csa_drive dc 0 ac 1
iloop 0 csa_out dc 0 ac 0

.control
set num_threads=1
ac dec 50 10 10g
let tv = -v(csa_drive) / v(csa_out)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 10 10g
let ti = i(vloop) / (1 - i(vloop))
let tv_voltage = ac1.tv
set wr_singlescale
wrdata injection.txt tv_voltage ti
.endc
.end
