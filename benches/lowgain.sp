* lufbalun switch to low gain and check that mode's bias

* R1 and R2 are shunted by their switches in low gain, so I1 and I2 cannot
* be read from their drops. The bias core and the supply current are
* checked instead, the supply against its low-gain value at tt (part B of M2
* is off, 7.4 mA in all).
.control
alter vgl dc = $logic_high
op
let core_low = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let supply_low = -i(vdd)
echo "name measured design" > bias_low.dat
echo "core $&core_low 50e-6" >> bias_low.dat
echo "supply $&supply_low 7.4e-3" >> bias_low.dat

* keep RFIN's move between the modes, which the off-chip DC block follows
let rfin_shift_mv = 1000*(v(RFIN) - $rfin_high)
echo "name value" > lowgain.dat
echo "rfin_shift_mv $&rfin_shift_mv" >> lowgain.dat
.endc
