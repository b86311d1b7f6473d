* lna_bias start-up from a 10 ms supply ramp at slow

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../design/lna_bias.sp
.temp -40
.option method=gear reltol=1e-4

* Supply and ideal loads
vdd vdd 0 pwl(0 0 0.01 1.08)
vit it 0 dc 0.8
vis is 0 dc 0.8
vic ic 0 dc 0.95
vif if 0 dc 0.8
xb vdd 0 it is ic if lna_bias

.save all @n.xb.xmn1.nsg13_lv_nmos[ids] @n.xb.xmsi.nsg13_lv_nmos[ids]

.control
set num_threads=1

* Ramp the supply from zero
echo running 10 ms ramp
tran 5e-06 0.012 0 5e-06

* Find the last time each current leaves its 1% band
let wave_core = @n.xb.xmn1.nsg13_lv_nmos[ids]
meas tran final_core avg wave_core from=0.0108 to=0.012
let error_core = abs(wave_core - final_core) / final_core
meas tran settle_core when error_core=0.01 cross=last
meas tran peak_core max wave_core from=0.01
let final_core_ua = 1e6 * final_core
let overshoot_core_pct = 100 * (peak_core - final_core) / final_core
let settle_core_ms = 1000 * settle_core
print final_core_ua settle_core_ms overshoot_core_pct
let wave_it = i(vit)
meas tran final_it avg wave_it from=0.0108 to=0.012
let error_it = abs(wave_it - final_it) / final_it
meas tran settle_it when error_it=0.01 cross=last
meas tran peak_it max wave_it from=0.01
let final_it_ua = 1e6 * final_it
let overshoot_it_pct = 100 * (peak_it - final_it) / final_it
let settle_it_ms = 1000 * settle_it
print final_it_ua settle_it_ms overshoot_it_pct
let wave_is = i(vis)
meas tran final_is avg wave_is from=0.0108 to=0.012
let error_is = abs(wave_is - final_is) / final_is
meas tran settle_is when error_is=0.01 cross=last
meas tran peak_is max wave_is from=0.01
let final_is_ua = 1e6 * final_is
let overshoot_is_pct = 100 * (peak_is - final_is) / final_is
let settle_is_ms = 1000 * settle_is
print final_is_ua settle_is_ms overshoot_is_pct
let wave_ic = i(vic)
meas tran final_ic avg wave_ic from=0.0108 to=0.012
let error_ic = abs(wave_ic - final_ic) / final_ic
meas tran settle_ic when error_ic=0.01 cross=last
meas tran peak_ic max wave_ic from=0.01
let final_ic_ua = 1e6 * final_ic
let overshoot_ic_pct = 100 * (peak_ic - final_ic) / final_ic
let settle_ic_ms = 1000 * settle_ic
print final_ic_ua settle_ic_ms overshoot_ic_pct
let wave_if = i(vif)
meas tran final_if avg wave_if from=0.0108 to=0.012
let error_if = abs(wave_if - final_if) / final_if
meas tran settle_if when error_if=0.01 cross=last
meas tran peak_if max wave_if from=0.01
let final_if_ua = 1e6 * final_if
let overshoot_if_pct = 100 * (peak_if - final_if) / final_if
let settle_if_ms = 1000 * settle_if
print final_if_ua settle_if_ms overshoot_if_pct

* Check that the injector is off
let wave_injector = abs(@n.xb.xmsi.nsg13_lv_nmos[ids])
meas tran final_injector avg wave_injector from=0.0108 to=0.012
let injector_ratio = final_injector / final_core
print injector_ratio
.endc

.end
