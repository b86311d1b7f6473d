lufbalun noise bench
.include $ROOT/benches/harness.sp
.include $ROOT/benches/port_t0.sp

vdd VDD 0 {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1

.control
* write every contribution as a density in V^2/Hz
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(OUTP,OUTN) vsrc lin 30 0.1e9 3e9 1
setplot noise1
wrdata noise.dat all

* CG noise at OUTP alone, for its suppression
noise v(OUTP) vsrc lin 3 0.5e9 1.5e9 1
setplot noise3
wrdata noise_p.dat all
setplot const
.endc
.include $ROOT/benches/lowgain.sp

.control
* the same sweep in low gain
noise v(OUTP,OUTN) vsrc lin 30 0.1e9 3e9 1
setplot noise5
wrdata noise_low.dat all
.endc
.end
