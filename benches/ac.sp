lufbalun ac bench
.include $ROOT/benches/harness.sp

vdd VDD 0 {vdd}

* powered up, high gain first
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 ac 1

.control
* report the replica's tracking of I2
let i2_replica = 10*(@n.xdut.xrep.xm2r0.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r1.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r2.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r3.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r4.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r5.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r6.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r7.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r8.nsg13_lv_nmos[ids]+@n.xdut.xrep.xm2r9.nsg13_lv_nmos[ids])
echo "op: I2 $&i2 A from the drops across R2 and the bleed copy, 10 x replica $&i2_replica A"

set wr_singlescale
set wr_vecnames

* sweep high gain
set sweep_file = ac.dat
.endc
.include $ROOT/benches/ac_sweep.sp
.include $ROOT/benches/lowgain.sp

.control
* sweep low gain
set sweep_file = ac_low.dat
.endc
.include $ROOT/benches/ac_sweep.sp
.end
