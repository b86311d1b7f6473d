* lufbalun bias check at the end of a transient

.control
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let r_unit = v(RULER)/1e-3
let i1 = (v(VDD) - v(OUTP))/r_unit
let i2 = 3*(v(VDD) - v(OUTN))/r_unit + 24*abs(@n.xdut.xrep.xmbr.nsg13_lv_pmos[ids])
let last = length(core) - 1
let core_end = core[last]
let i1_end = i1[last]
let i2_end = i2[last]
echo "name measured design" > bias.dat
echo "core $&core_end 50e-6" >> bias.dat
echo "i1 $&i1_end 1.5e-3" >> bias.dat
echo "i2 $&i2_end 6.4e-3" >> bias.dat
.endc
