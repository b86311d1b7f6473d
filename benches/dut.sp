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
