lufbalun slow-ramp start-up bench
.include $ROOT/benches/harness.sp

* the operating point sees the DC value, the transient a 10 ms ramp with
* no edge to kick the bias core
vdd VDD 0 dc {vdd} pwl(0 0 10m {vdd})

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0

.control
set step = 1u
set stop = 10.02m
set max_step = 2u
.endc
.include $ROOT/benches/startup_run.sp
.end
