lufbalun model noise run
.include $ROOT/benches/dut.sp
.include $ROOT/benches/bias_start.sp

vdd VDD 0 {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1
xport EMF RFIN bench_port
.include $ROOT/benches/port_t0.sp

.control
* write every contribution as a density in V^2/Hz
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(OUTP,OUTN) vsrc lin 23 0.3e9 2.5e9 1
setplot noise1
wrdata noise.dat all
.endc
.end
