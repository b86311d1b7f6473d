* lna_bias operating point, headroom and supply ripple at tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../design/lna_bias.sp
.temp 27
.option method=gear reltol=1e-4

* Supply and ideal loads
vdd vdd 0 dc 1.2 ac 1
vit it 0 dc 0.8
vis is 0 dc 0.8
vic ic 0 dc 0.95
vif if 0 dc 0.8
xb vdd 0 it is ic if lna_bias

.control
set num_threads=1

* Solve with the outputs at the top of their ranges
echo running operating point, outputs high
op
let icore_ua = 1e6 * @n.xb.xmn1.nsg13_lv_nmos[ids]
print icore_ua
if icore_ua < 1
  echo error: core did not start
end
let it_high_ua = 1e6 * i(vit)
print it_high_ua
let is_high_ua = 1e6 * i(vis)
print is_high_ua
let ic_high_ua = 1e6 * i(vic)
print ic_high_ua
let if_high_ua = 1e6 * i(vif)
print if_high_ua
let total_ua = -1e6 * i(vdd)
print total_ua
let injector_ratio = abs(@n.xb.xmsi.nsg13_lv_nmos[ids]) / @n.xb.xmn1.nsg13_lv_nmos[ids]
print injector_ratio

* Check Vds - Vdsat of every saturated device
let headroom_mv = 1000
set worst = none
let margin_mp1_mv = 1000 * (abs(@n.xb.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xb.xmp1.nsg13_lv_pmos[vdss]))
print margin_mp1_mv
if margin_mp1_mv < headroom_mv
  let headroom_mv = margin_mp1_mv
  set worst = mp1
end
let margin_mp2_mv = 1000 * (abs(@n.xb.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xb.xmp2.nsg13_lv_pmos[vdss]))
print margin_mp2_mv
if margin_mp2_mv < headroom_mv
  let headroom_mv = margin_mp2_mv
  set worst = mp2
end
let margin_moit_mv = 1000 * (abs(@n.xb.xmoit.nsg13_lv_pmos[vds]) - abs(@n.xb.xmoit.nsg13_lv_pmos[vdss]))
print margin_moit_mv
if margin_moit_mv < headroom_mv
  let headroom_mv = margin_moit_mv
  set worst = moit
end
let margin_mois_mv = 1000 * (abs(@n.xb.xmois.nsg13_lv_pmos[vds]) - abs(@n.xb.xmois.nsg13_lv_pmos[vdss]))
print margin_mois_mv
if margin_mois_mv < headroom_mv
  let headroom_mv = margin_mois_mv
  set worst = mois
end
let margin_moif_mv = 1000 * (abs(@n.xb.xmoif.nsg13_lv_pmos[vds]) - abs(@n.xb.xmoif.nsg13_lv_pmos[vdss]))
print margin_moif_mv
if margin_moif_mv < headroom_mv
  let headroom_mv = margin_moif_mv
  set worst = moif
end
let margin_mpc_mv = 1000 * (abs(@n.xb.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xb.xmpc.nsg13_lv_pmos[vdss]))
print margin_mpc_mv
if margin_mpc_mv < headroom_mv
  let headroom_mv = margin_mpc_mv
  set worst = mpc
end
let margin_moic_mv = 1000 * (abs(@n.xb.xmoic.nsg13_lv_pmos[vds]) - abs(@n.xb.xmoic.nsg13_lv_pmos[vdss]))
print margin_moic_mv
if margin_moic_mv < headroom_mv
  let headroom_mv = margin_moic_mv
  set worst = moic
end
let margin_mn1_mv = 1000 * (abs(@n.xb.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn1.nsg13_lv_nmos[vdss]))
print margin_mn1_mv
if margin_mn1_mv < headroom_mv
  let headroom_mv = margin_mn1_mv
  set worst = mn1
end
let margin_mn2a_mv = 1000 * (abs(@n.xb.xmn2a.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2a.nsg13_lv_nmos[vdss]))
print margin_mn2a_mv
if margin_mn2a_mv < headroom_mv
  let headroom_mv = margin_mn2a_mv
  set worst = mn2a
end
let margin_mn2b_mv = 1000 * (abs(@n.xb.xmn2b.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2b.nsg13_lv_nmos[vdss]))
print margin_mn2b_mv
if margin_mn2b_mv < headroom_mv
  let headroom_mv = margin_mn2b_mv
  set worst = mn2b
end
let margin_mn2c_mv = 1000 * (abs(@n.xb.xmn2c.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2c.nsg13_lv_nmos[vdss]))
print margin_mn2c_mv
if margin_mn2c_mv < headroom_mv
  let headroom_mv = margin_mn2c_mv
  set worst = mn2c
end
let margin_mn2d_mv = 1000 * (abs(@n.xb.xmn2d.nsg13_lv_nmos[vds]) - abs(@n.xb.xmn2d.nsg13_lv_nmos[vdss]))
print margin_mn2d_mv
if margin_mn2d_mv < headroom_mv
  let headroom_mv = margin_mn2d_mv
  set worst = mn2d
end
let margin_mnc_mv = 1000 * (abs(@n.xb.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xb.xmnc.nsg13_lv_nmos[vdss]))
print margin_mnc_mv
if margin_mnc_mv < headroom_mv
  let headroom_mv = margin_mnc_mv
  set worst = mnc
end
echo worst headroom device: $worst
print headroom_mv

* Apply 1 V at 100 MHz on VDD
echo running supply ripple, outputs high
ac lin 1 100meg 100meg
let ripple_it_ua = 1e6 * abs(i(vit))
print ripple_it_ua
let ripple_is_ua = 1e6 * abs(i(vis))
print ripple_is_ua
let ripple_ic_ua = 1e6 * abs(i(vic))
print ripple_ic_ua
let ripple_if_ua = 1e6 * abs(i(vif))
print ripple_if_ua

* Move the outputs to the bottom of their ranges
alter vit dc = 0.55
alter vis dc = 0.5
alter vic dc = 0.75
alter vif dc = 0.45
echo running operating point, outputs low
op
let icore_low_ua = 1e6 * @n.xb.xmn1.nsg13_lv_nmos[ids]
print icore_low_ua
let it_low_ua = 1e6 * i(vit)
let it_change_pct = 100 * abs(op1.it_high_ua - it_low_ua) / op1.it_high_ua
print it_low_ua it_change_pct
let is_low_ua = 1e6 * i(vis)
let is_change_pct = 100 * abs(op1.is_high_ua - is_low_ua) / op1.is_high_ua
print is_low_ua is_change_pct
let ic_low_ua = 1e6 * i(vic)
let ic_change_pct = 100 * abs(op1.ic_high_ua - ic_low_ua) / op1.ic_high_ua
print ic_low_ua ic_change_pct
let if_low_ua = 1e6 * i(vif)
let if_change_pct = 100 * abs(op1.if_high_ua - if_low_ua) / op1.if_high_ua
print if_low_ua if_change_pct
echo running supply ripple, outputs low
ac lin 1 100meg 100meg
let ripple_low_it_ua = 1e6 * abs(i(vit))
print ripple_low_it_ua
let ripple_low_is_ua = 1e6 * abs(i(vis))
print ripple_low_is_ua
let ripple_low_ic_ua = 1e6 * abs(i(vic))
print ripple_low_ic_ua
let ripple_low_if_ua = 1e6 * abs(i(vif))
print ripple_low_if_ua
.endc

.end
