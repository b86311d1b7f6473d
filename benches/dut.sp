* lufbalun LNA with its mixer loads

.include $ROOT/benches/port.sp
.include $ROOT/design/lna.sp

* DUT and mixer loads
xdut VDD 0 RFIN OUTP OUTN VCM PD GL lna
xloadp OUTP VCM VDD 0 mixer_load
xloadn OUTN VCM VDD 0 mixer_load

* measure the load resistor unit at this corner
* The drawn core's devices are renumbered by extraction, so I1 and I2 are
* taken from the drops across R1 and R2 rather than from M1 and M2. A copy
* of the R1 unit on 1 mA gives the unit's value at the run's corner. I2 adds
* the bleed current, 24 times the bleed copy's (three units of eight).
iruler 0 RULER dc 1m
xruler RULER 0 0 rppd w=4u l=3.55u b=0

* check the bias at the operating point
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
