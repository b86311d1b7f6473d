lufbalun start-up bench
.include $ROOT/benches/harness.sp

* the operating point sees the DC value, the transient the 1 us ramp
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0

.control
set step = 10n
set stop = 12u
set max_step = 10n
.endc
.include $ROOT/benches/startup_run.sp
.end
