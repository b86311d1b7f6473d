* lna_cm corner bench, fast_low
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include ../../design/lna_cm.sp
.option method=gear reltol=1e-4
.temp 85
.param vsupply=1.08 ibias=130u

* Model the bias generator output
.subckt mirror vdd out ref
XPD ref ref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XPO out ref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends mirror

* Model the four mixer bias resistors
.subckt mixload vcm far
XR1 vcm far 0 rppd w=1u l=7.5u b=0
XR2 vcm far 0 rppd w=1u l=7.5u b=0
XR3 vcm far 0 rppd w=1u l=7.5u b=0
XR4 vcm far 0 rppd w=1u l=7.5u b=0
.ends mixload

* Inject current into VCM, mirror feed, no load
Vdd_z vdd_z 0 {vsupply}
Iref_z ref_z 0 {ibias}
Xmir_z vdd_z if_z ref_z mirror
xcm vdd_z 0 if_z vcm_z lna_cm
Iz 0 vcm_z dc 0 ac 1

* Inject current into VCM, mirror feed, load returned to a source
Vdd_zl vdd_zl 0 {vsupply}
Iref_zl ref_zl 0 {ibias}
Xmir_zl vdd_zl if_zl ref_zl mirror
xcm_zl vdd_zl 0 if_zl vcm_zl lna_cm
Xload_zl vcm_zl far_zl mixload
Vret_zl far_zl 0 0.3
Izl 0 vcm_zl dc 0 ac 1

* Drive a common-mode tone into the load, mirror feed
Vdd_c vdd_c 0 {vsupply}
Iref_c ref_c 0 {ibias}
Xmir_c vdd_c if_c ref_c mirror
xcm_c vdd_c 0 if_c vcm_c lna_cm
Xload_c vcm_c far_c mixload
Vret_c far_c 0 dc 0.3 ac 0.1

* Ripple the supply, mirror feed
Vdd_m vdd_m 0 dc {vsupply} ac 1
Iref_m ref_m 0 {ibias}
Xmir_m vdd_m if_m ref_m mirror
xcm_m vdd_m 0 if_m vcm_m lna_cm
Xload_m vcm_m far_m mixload
Vret_m far_m 0 0.3

* Ripple the supply, ideal feed
Vdd_i vdd_i 0 dc {vsupply} ac 1
Iif_i vdd_i if_i {ibias}
xcm_i vdd_i 0 if_i vcm_i lna_cm
Xload_i vcm_i far_i mixload
Vret_i far_i 0 0.3

* Step IF by 10 percent, ideal feed
* Return the load to a capacitor in both transient circuits, because a source would force a DC current into it while VCM moves.
Vdd_p vdd_p 0 {vsupply}
Iif_p vdd_p if_p pwl(0 {ibias} 6u {ibias} 6.01u {1.1*ibias})
xcm_p vdd_p 0 if_p vcm_p lna_cm
Xload_p vcm_p far_p mixload
Cfar_p far_p 0 4p

* Ramp the supply together with IF, mirror feed
Vdd_s vdd_s 0 pwl(0 0 1u {vsupply})
Iref_s ref_s 0 pwl(0 0 1u {ibias})
Xmir_s vdd_s if_s ref_s mirror
xcm_s vdd_s 0 if_s vcm_s lna_cm
Xload_s vcm_s far_s mixload
Cfar_s far_s 0 4p

.control
set num_threads=1
echo "running fast_low operating point"
op

* Report the operating point with mirror and ideal feed
let vcm_mirror = v(vcm_z)
let if_mirror = v(if_z)
let iif_mirror = @n.xcm.xmd.nsg13_lv_nmos[ids]
let ifollower = @n.xcm.xmf.nsg13_lv_nmos[ids]
let iblock = iif_mirror + ifollower
let gm_follower = @n.xcm.xmf.nsg13_lv_nmos[gm]
let hr_diode = @n.xcm.xmd.nsg13_lv_nmos[vds] - @n.xcm.xmd.nsg13_lv_nmos[vdss]
let hr_follower = @n.xcm.xmf.nsg13_lv_nmos[vds] - @n.xcm.xmf.nsg13_lv_nmos[vdss]
let hr_block = min(hr_diode, hr_follower)
let hr_mirror = @n.xmir_z.xpo.nsg13_lv_pmos[vds] - @n.xmir_z.xpo.nsg13_lv_pmos[vdss]
let if_margin = min(0.8 - if_mirror, 1.08 - 0.25 - if_mirror)
let vcm_ideal = v(vcm_p)
let if_ideal = v(if_p)
let hr_diode_ideal = @n.xcm_p.xmd.nsg13_lv_nmos[vds] - @n.xcm_p.xmd.nsg13_lv_nmos[vdss]
let hr_follower_ideal = @n.xcm_p.xmf.nsg13_lv_nmos[vds] - @n.xcm_p.xmf.nsg13_lv_nmos[vdss]
echo "vcm_mirror = $&vcm_mirror"
echo "if_mirror = $&if_mirror"
echo "if_margin = $&if_margin"
echo "iif_mirror = $&iif_mirror"
echo "ifollower = $&ifollower"
echo "iblock = $&iblock"
echo "gm_follower = $&gm_follower"
echo "hr_diode = $&hr_diode"
echo "hr_follower = $&hr_follower"
echo "hr_block = $&hr_block"
echo "hr_mirror = $&hr_mirror"
echo "vcm_ideal = $&vcm_ideal"
echo "if_ideal = $&if_ideal"
echo "hr_diode_ideal = $&hr_diode_ideal"
echo "hr_follower_ideal = $&hr_follower_ideal"

* Return the load to VCM so that it carries no DC current
set vcm_mirror_value = $&vcm_mirror
set vcm_ideal_value = $&vcm_ideal
alter vret_zl dc = $vcm_mirror_value
alter vret_c dc = $vcm_mirror_value
alter vret_m dc = $vcm_mirror_value
alter vret_i dc = $vcm_ideal_value
op
let iload_residual = max(abs(v(vcm_c) - v(far_c)), abs(v(vcm_i) - v(far_i))) / 500
echo "iload_residual = $&iload_residual"

echo "running fast_low ac"
ac dec 50 1e3 10e9
meas ac ripple_ideal_100m find vm(vcm_i) at=100e6
meas ac ripple_mirror_100m find vm(vcm_m) at=100e6
meas ac ripple_if_mirror_100m find vm(if_m) at=100e6
meas ac vcm_cm_100m find vm(vcm_c) at=100e6
meas ac vcm_cm_1g find vm(vcm_c) at=1e9
meas ac z_dc find vm(vcm_z) at=1e3
meas ac z_1m find vm(vcm_z) at=1e6
meas ac z_100m find vm(vcm_z) at=100e6
meas ac z_peak max vm(vcm_z) from=1e6 to=10e9
meas ac zl_1m find vm(vcm_zl) at=1e6
meas ac zl_peak max vm(vcm_zl) from=1e6 to=10e9
meas ac z_peak_full max vm(vcm_z) from=1e3 to=10e9
let z_peaking_db = 20*log10(z_peak / z_1m)
let zl_peaking_db = 20*log10(zl_peak / zl_1m)
let ripple_ideal_db = 20*log10(ripple_ideal_100m)
let ripple_mirror_db = 20*log10(ripple_mirror_100m)
echo "ripple_ideal_100m = $&ripple_ideal_100m"
echo "ripple_ideal_db = $&ripple_ideal_db"
echo "ripple_mirror_100m = $&ripple_mirror_100m"
echo "ripple_mirror_db = $&ripple_mirror_db"
echo "ripple_if_mirror_100m = $&ripple_if_mirror_100m"
echo "vcm_cm_100m = $&vcm_cm_100m"
echo "vcm_cm_1g = $&vcm_cm_1g"
echo "z_dc = $&z_dc"
echo "z_1m = $&z_1m"
echo "z_100m = $&z_100m"
echo "z_peak = $&z_peak"
echo "z_peaking_db = $&z_peaking_db"
let z_peaking_full_db = 20*log10(z_peak_full / z_dc)
echo "z_peaking_full_db = $&z_peaking_full_db"
echo "zl_1m = $&zl_1m"
echo "zl_peak = $&zl_peak"
echo "zl_peaking_db = $&zl_peaking_db"

echo "running fast_low transient"
tran 2n 12u 0 2n

* Measure the startup settling against the value at 5.9 us
meas tran vcm_start_final find v(vcm_s) at=5.9u
meas tran vcm_start_max max v(vcm_s) from=0 to=5.9u
let err_start = abs(v(vcm_s) - vcm_start_final) / vcm_start_final
meas tran t_settle_start when err_start=0.01 cross=last
let start_overshoot = vcm_start_max - vcm_start_final
echo "vcm_start_final = $&vcm_start_final"
echo "start_overshoot = $&start_overshoot"
echo "t_settle_start = $&t_settle_start"

* Measure the IF step for settling and a monotonic response
meas tran vcm_step_before find v(vcm_p) at=5.99u
meas tran vcm_step_final find v(vcm_p) at=11.9u
meas tran vcm_step_max max v(vcm_p) from=6u to=12u
meas tran vcm_step_min min v(vcm_p) from=6u to=12u
let step_size = vcm_step_final - vcm_step_before
let step_overshoot = (vcm_step_max - vcm_step_final) / step_size
let step_undershoot = (vcm_step_before - vcm_step_min) / step_size
let err_step = abs(v(vcm_p) - vcm_step_final) / abs(step_size)
meas tran t_step_cross when err_step=0.01 cross=last
let t_settle_step = t_step_cross - 6u
echo "step_size = $&step_size"
echo "step_overshoot = $&step_overshoot"
echo "step_undershoot = $&step_undershoot"
echo "t_settle_step = $&t_settle_step"
.endc
.end
