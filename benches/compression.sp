lufbalun compression bench
.include $ROOT/benches/harness.sp

* low-gain design currents
* Part B of M2 is off in low gain, so the supply current falls to 7.4 mA at
* tt, and the bias core keeps its 50 uA.
.param supply_low_design = 7.4m
.param core_low_design = 50u
.csparam supply_low_design = {supply_low_design}
.csparam core_low_design = {core_low_design}
.csparam gl_high = {vdd}

vdd VDD 0 dc {vdd}

* powered up, high gain first
vpd PD 0 dc 0
vgl GL 0 dc 0

* 1 GHz tone behind the port
* LEVEL is the EMF amplitude. The tone rises over a 2 ns raised cosine, so
* the DC block is not kicked.
vlevel LEVEL 0 dc 20m
btone EMF 0 v = v(LEVEL) * (time < 2n ? 0.5 - 0.5*cos(pi*time/2n) : 1) * sin(2*pi*1g*time)

.control
save v(OUTP) v(OUTN) v(RFIN) v(EMF) i(vdd) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
option trtol=1

* Each run starts from the operating point of its mode and keeps the five
* periods from 4 to 9 ns, in less than half the time of a 30 ns run. Runs of
* 20 periods from 10 to 30 ns put the high-gain point at -9.15 dBm at tt
* against -8.99 dBm here, because the bias still moves with the tone. The
* levels are available power in dBm, 1.5 to 2 dB apart near each knee.
set mode = high
set levels = ( -30 -20 -15 -12 -10.5 -9 -7.5 -6 -4.5 -3 )
set index = 0
foreach dbm $levels
  let emf = sqrt(0.4*10^($dbm/10))
  alter vlevel dc = $&emf
  tran 25p 9n 4n 40p
  linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
  let v_out = v(OUTP) - v(OUTN)
  let v_in = v(RFIN)
  let v_emf = v(EMF)
  let index = $index + 1
  set index = "$&index"
  wrdata compression_{$mode}_{$index}.dat v_out v_in v_emf
  destroy all
end

* check the low-gain bias at its operating point
* R1 and R2 are shunted in low gain, so the supply current and the bias core
* stand in for I1 and I2.
alter vlevel dc = 0
alter vgl dc = $&gl_high
op
let supply_low = -i(vdd)
let core_low = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
echo "supply_low $&supply_low $&supply_low_design" >> bias.dat
echo "core_low $&core_low $&core_low_design" >> bias.dat
destroy all

set mode = low
set levels = ( -20 -14 -9 -6 -4 -2.5 -1 0.5 2 4 6 8 10 )
set index = 0
foreach dbm $levels
  let emf = sqrt(0.4*10^($dbm/10))
  alter vlevel dc = $&emf
  tran 25p 9n 4n 40p
  linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
  let v_out = v(OUTP) - v(OUTN)
  let v_in = v(RFIN)
  let v_emf = v(EMF)
  let index = $index + 1
  set index = "$&index"
  wrdata compression_{$mode}_{$index}.dat v_out v_in v_emf
  destroy all
end
.endc
.end
