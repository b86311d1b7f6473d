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
.end
