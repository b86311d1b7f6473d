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
ac lin 291 0.1e9 3e9
let zin = v(RFIN)/i(v.xport.vprobe)
let re_p = real(v(OUTP))
let im_p = imag(v(OUTP))
let re_n = real(v(OUTN))
let im_n = imag(v(OUTN))
let re_in = real(v(RFIN))
let im_in = imag(v(RFIN))
let re_zin = real(zin)
let im_zin = imag(zin)
wrdata ac.dat re_p im_p re_n im_n re_in im_in re_zin im_zin
.endc
.include $ROOT/benches/lowgain.sp

.control
* sweep low gain
ac lin 291 0.1e9 3e9
let zin = v(RFIN)/i(v.xport.vprobe)
let re_p = real(v(OUTP))
let im_p = imag(v(OUTP))
let re_n = real(v(OUTN))
let im_n = imag(v(OUTN))
let re_in = real(v(RFIN))
let im_in = imag(v(RFIN))
let re_zin = real(zin)
let im_zin = imag(zin)
wrdata ac_low.dat re_p im_p re_n im_n re_in im_in re_zin im_zin
.endc
.end
