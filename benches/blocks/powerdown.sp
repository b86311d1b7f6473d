lufbalun power-down and wake bench
.include $ROOT/benches/harness.sp

* power up, PD high at 6 us, low again at 46 us
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vpd PD 0 dc 0 pwl(0 0 6u 0 6.002u {vdd} 46u {vdd} 46.002u 0)
vgl GL 0 dc 0
vsrc EMF 0 dc 0

.control
* Run to the end of the off state, where the device currents are read
alter vdd dc = 0
alter vpd dc = 0
save i(vdd) v(VDD)
tran 20n 46u 0 50n
let last = length(i(vdd)) - 1
let supply = -1e6*i(vdd)
let off_current_ua = supply[last]
meas tran off_current_10us_before_ua find supply at=36u
echo "off_current_ua = $&off_current_ua"

* Print the supply-side currents of the named blocks above 1 % of the supply
let threshold = 0.01*off_current_ua
let named = 0
foreach device xmp1 xmp2 xmoit xmois xmpc xmoic xmsu xinvp1 xinvp2 xpdpg xpdpc
  let current = 1e6*abs(@n.xdut.xbias.{$device}.nsg13_lv_pmos[ids])
  let named = named + current
  if current > threshold
    echo "leak_ua_bias_$device = $&current"
  end
end
foreach device xmbr xinvp1 xinvp2 xpdbp xpdg
  let current = 1e6*abs(@n.xdut.xrep.{$device}.nsg13_lv_pmos[ids])
  let named = named + current
  if current > threshold
    echo "leak_ua_replica_$device = $&current"
  end
end
foreach device xinvp1 xinvp2 xswt
  let current = 1e6*abs(@n.xdut.xcm.{$device}.nsg13_lv_pmos[ids])
  let named = named + current
  if current > threshold
    echo "leak_ua_cm_$device = $&current"
  end
end
let current = 1e6*abs(@n.xdut.xcm.xmf.nsg13_lv_nmos[ids])
let named = named + current
if current > threshold
  echo "leak_ua_cm_xmf = $&current"
end

* Print the sinks that return those currents to VSS
foreach device xmn1 xmn2a xmn2b xmn2c xmn2d xmnc xmoip xmoil xmsi xmss xpdng xpdse
  let current = 1e6*abs(@n.xdut.xbias.{$device}.nsg13_lv_nmos[ids])
  if current > threshold
    echo "sink_ua_bias_$device = $&current"
  end
end
foreach device xmtr xm1r xmtr2 xmc2r0 xm2r0 xmcct xpdit xpdil xpdic xpdbg
  let current = 1e6*abs(@n.xdut.xrep.{$device}.nsg13_lv_nmos[ids])
  if current > threshold
    echo "sink_ua_replica_$device = $&current"
  end
end
foreach device xmd xswg
  let current = 1e6*abs(@n.xdut.xcm.{$device}.nsg13_lv_nmos[ids])
  if current > threshold
    echo "sink_ua_cm_$device = $&current"
  end
end

* Give the rest to the core and the junctions
* The extracted core's devices carry numbers rather than names, so its share
* is what the named devices leave of the supply current.
let rest_ua = off_current_ua - named
echo "core_and_junctions_ua = $&rest_ua"

* Run again through the wake and watch the bias as the start-up benches do
reset
alter vdd dc = 0
alter vpd dc = 0
save v(VCM) v(VDD) v(OUTP) v(OUTN) v(RULER) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]
tran 10n 56u 0 20n
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1 = (v(VDD) - v(OUTP))/(v(RULER)/1e-3)
let i2 = 3*(v(VDD) - v(OUTN))/(v(RULER)/1e-3) + 24*abs(@n.xdut.xrep.xmbr.nsg13_lv_pmos[ids])
let vcm = v(VCM)

* Time each signal into its 1 % band after PD falls, against its value
* at 5.9 us, before PD rose
* Each measure starts from no vector, so a measure that fails stops the
* run with an error rather than leaving the last signal's value.
let wake_from = 46u
let core_ua = 1e6*core
meas tran bias_core_on_ua find core_ua at=5.9u
meas tran bias_core_off_ua find core_ua at=45.9u
foreach name core i1 i2 vcm
  let target = 0
  unlet target
  meas tran target find {$name} at=5.9u
  let outside = abs({$name} - target) gt 0.01*abs(target)
  let late = time gt wake_from
  let last_out = vecmax(time*outside*late)
  let settle_us = 1e6*(last_out - wake_from)
  let final_index = length(time) - 1
  let ratio = {$name}[final_index]/target
  echo "wake_{$name}_us = $&settle_us"
  echo "wake_{$name}_end_ratio = $&ratio"
end
.endc
.end
