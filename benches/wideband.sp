lufbalun wideband stability bench
.include $ROOT/benches/harness.sp

vdd VDD 0 {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1

.control
ac dec 40 10e6 20e9
set wr_singlescale
set wr_vecnames
let zin = v(RFIN)/i(v.xport.vprobe)
let re_zin = real(zin)
let im_zin = imag(zin)
wrdata wideband.dat re_zin im_zin
.endc
.end
