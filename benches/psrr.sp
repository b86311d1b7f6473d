lufbalun supply rejection bench
.include $ROOT/benches/harness.sp

vdd VDD 0 dc {vdd} ac 1

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 0

.control
ac lin 3 50e6 150e6
set wr_singlescale
set wr_vecnames
let re_p = real(v(OUTP))
let im_p = imag(v(OUTP))
let re_n = real(v(OUTN))
let im_n = imag(v(OUTN))
let re_vdd = real(v(VDD))
let im_vdd = imag(v(VDD))
wrdata psrr.dat re_p im_p re_n im_n re_vdd im_vdd
.endc
.end
