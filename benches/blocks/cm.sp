lufbalun output common-mode block bench
.include $ROOT/design/lna_bias.sp
.include $ROOT/design/lna_cm.sp

* feed the network from its own bias generator, other outputs held
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
xbias VDD 0 IT IS IC IP IL 0 lna_bias
vit IT 0 dc 0.65
vis IS 0 dc 0.7
vic IC 0 dc 0.8
vip IP 0 dc {vdd-0.5}
vil IL 0 dc 0.6
xdut VDD 0 VCM 0 lna_cm

.control
* start from a dead supply, because a failed operating point lands on zero
alter vdd dc = 0
tran 10n 8u
let last = length(v(VCM)) - 1
let vcm = v(VCM)[last]
echo "vcm = $&vcm"
let tap = v(xdut.tap)[last]
echo "tap = $&tap"
let divider_ua = 1e6*@n.xdut.xmd.nsg13_lv_nmos[ids]
echo "divider_ua = $&divider_ua"
let follower_ua = 1e6*@n.xdut.xmf.nsg13_lv_nmos[ids]
echo "follower_ua = $&follower_ua"
foreach device xmd xmf
  let margin = 1000*(abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss]))
  echo "margin_$device = $&margin"
end
.endc
.end
