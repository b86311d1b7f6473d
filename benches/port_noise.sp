lufbalun port noise reference
.include $ROOT/benches/port.sp

* port into a plain 50 ohm resistor at the circuit temperature
* Against a 290 K source its noise figure is 10 log(1 + T/290): 2.562 dB at
* -40 C, 3.086 dB at 27 C and 3.493 dB at 85 C. The DC block moves it by
* under 0.001 dB in the band.
xport EMF RFIN bench_port
rload RFIN 0 50
vsrc EMF 0 dc 0 ac 1
.include $ROOT/benches/port_t0.sp

.control
* write every contribution as a density in V^2/Hz
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(RFIN) vsrc lin 23 0.3e9 2.5e9 1
setplot noise1
wrdata noise.dat all
.endc
.end
