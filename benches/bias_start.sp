* lufbalun bias check at the operating point
* A deck that runs the control block in d_cosim leaves this out, because
* the Icarus image serves one analysis only.

.control
op
let r_unit = v(RULER)/1e-3
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1 = (v(VDD) - v(OUTP))/r_unit
let i2 = 3*(v(VDD) - v(OUTN))/r_unit + 24*abs(@n.xdut.xrep.xmbr.nsg13_lv_pmos[ids])
echo "name measured design" > bias.dat
echo "core $&core 50e-6" >> bias.dat
echo "i1 $&i1 1.5e-3" >> bias.dat
echo "i2 $&i2 6.4e-3" >> bias.dat

* keep the logic high level and RFIN's level for benches that switch GL
set logic_high = "$&v(VDD)"
set rfin_high = "$&v(RFIN)"
.endc
