lufbalun model CS stage run
.include $ROOT/benches/dut.sp
.include $ROOT/benches/bias_start.sp

vdd VDD 0 {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0

* drive the pin from an ideal source through a DC block
vin EMF 0 dc 0 ac 1
cin EMF RFIN 1

* hold OUTN at AC ground through its current probe
cshort OUTN SHORT 1
vshort SHORT 0 dc 0
iinject 0 OUTN dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* transconductance into the held output, down to the coupling corner
ac dec 40 1e5 2.5e9
let gm_re = real(i(vshort)/v(RFIN))
let gm_im = imag(i(vshort)/v(RFIN))
wrdata gm.dat gm_re gm_im

* output impedance with its mixer load, the pin held at AC ground, from
* below the mixer input's corner
alter cshort c = 1e-18
alter vin acmag = 0
alter iinject acmag = 1
ac dec 20 1e7 3e9
let z_re = real(v(OUTN))
let z_im = imag(v(OUTN))
wrdata load.dat z_re z_im
.endc
.end
