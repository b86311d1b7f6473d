lufbalun supply power bench
.include $ROOT/benches/harness.sp

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0

.control
save v(VDD) i(vdd) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] v(OUTP) v(OUTN) v(RULER) @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]
* start the transient from a dead supply, not from the operating point
alter vdd dc = 0
tran 10n 6u
.endc
.include $ROOT/benches/bias_end.sp

.control
let supply_power = -v(VDD)*i(vdd)
meas tran power_avg avg supply_power from=5u to=6u
let power_mw = 1000*power_avg
echo "name value" > figures.dat
echo "power_mw $&power_mw" >> figures.dat
.endc
.end
