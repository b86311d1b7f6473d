lufbalun ac bench with a pad allowance
.include $ROOT/benches/harness.sp

* 150 fF of pad and ESD capacitance at RFIN, drawn as a kit capacitor
xpad RFIN 0 cap_cmim w=10u l=10u

vdd VDD 0 {vdd}
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set sweep_file = ac.dat
.endc
.include $ROOT/benches/ac_sweep.sp
.end
