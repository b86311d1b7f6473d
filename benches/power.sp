lufbalun supply power bench
.include $ROOT/benches/harness.sp

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc EMF 0 dc 0

.control
save v(VDD) i(vdd) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xcs.xm2.nsg13_lv_nmos[ids]
* start the transient from a dead supply, not from the operating point
alter vdd dc = 0
tran 10n 6u

* take the bias and the idle power once settled
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1 = @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xdut.xcore.xcs.xm2.nsg13_lv_nmos[ids]
let last = length(core) - 1
let core_end = core[last]
let i1_end = i1[last]
let i2_end = i2[last]
echo "name measured design" > bias.dat
echo "core $&core_end 50e-6" >> bias.dat
echo "i1 $&i1_end 1.64e-3" >> bias.dat
echo "i2 $&i2_end 6.3e-3" >> bias.dat
let supply_power = -v(VDD)*i(vdd)
meas tran power_avg avg supply_power from=5u to=6u
let power_mw = 1000*power_avg
echo "name value" > figures.dat
echo "power_mw $&power_mw" >> figures.dat
.endc
.end
