lufbalun bias generator block bench
.include $ROOT/design/lna_bias.sp

* hold the outputs near the levels the replica gives them
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vit IT 0 dc 0.65
vis IS 0 dc 0.7
vic IC 0 dc 0.8
vip IP 0 dc {vdd-0.5}
vil IL 0 dc 0.6
xdut VDD 0 IT IS IC IP IL 0 lna_bias

.control
* start from a dead supply, because a failed operating point lands on zero
alter vdd dc = 0
tran 10n 6u
let core = 1e6*@n.xdut.xmn1.nsg13_lv_nmos[ids]
echo "core_ua = $&core"
let it_ua = 1e6*i(vit)
let is_ua = 1e6*i(vis)
let ic_ua = 1e6*i(vic)
let ip_ua = -1e6*i(vip)
let il_ua = -1e6*i(vil)
let last = length(it_ua) - 1
foreach name it_ua is_ua ic_ua ip_ua il_ua
  let value = {$name}[last]
  echo "$name = $&value"
end

* print Vds - Vdsat of every device that must stay saturated
foreach device xmp1 xmp2 xmoit xmois xmpc xmoic
  let margin = 1000*(abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss]))
  echo "margin_$device = $&margin"
end
foreach device xmn1 xmn2a xmn2b xmn2c xmn2d xmnc xmoip xmoil
  let margin = 1000*(abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))
  echo "margin_$device = $&margin"
end
.endc
.end
