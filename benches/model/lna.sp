lufbalun model comparison run
.include $ROOT/benches/dut.sp
.include $ROOT/benches/bias_start.sp

vdd VDD 0 {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1
xport EMF RFIN bench_port

.control
set wr_singlescale
set wr_vecnames
ac lin 23 0.3e9 2.5e9
let gain_re = real(v(OUTP,OUTN)/v(RFIN))
let gain_im = imag(v(OUTP,OUTN)/v(RFIN))
wrdata gain.dat gain_re gain_im
.endc
.end
