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
* LEVEL is the EMF amplitude. The tone rises over a 2 ns raised cosine.
vlevel LEVEL 0 dc 20m
btone EMF 0 v = v(LEVEL) * (time < 2n ? 0.5 - 0.5*cos(pi*time/2n) : 1) * sin(2*pi*1g*time)

* DC block start
* A strong tone lifts RFIN's mean, because M1 conducts more on the tone's
* low half than it gives up on the high half, and the 1 nF DC block follows
* with a time constant of about 150 ns (runs of 1 to 1.5 us at tt, in the
* datasheet). Each run therefore starts with the DC block charged to a trial
* level: a 1 S source holds RFIN there in the operating point and lets go
* within 10 ps, before the tone starts. The sweep steps the trial level until
* the DC block's mean current in the window is under block_tol, about 0.3 mV
* from the level at which it carries no mean current.
.csparam block_tol = 3u
* ON is 0 outside the sweeps, so the operating points are the circuit's own.
von ON 0 dc 0
vhold HOLD 0 dc 0.5
vlet LET 0 pwl(0 1 10p 0)
bhold 0 RFIN i = v(ON) * v(LET) * (v(HOLD) - v(RFIN))

.control
save v(OUTP) v(OUTN) v(RFIN) v(EMF) i(v.xport.vprobe) i(vdd) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
option trtol=1

* The levels are available power in dBm, 1 to 1.5 dB apart near each knee.
set mode = high
set levels = ( -30 -20 -15 -13 -11.5 -10 -8.5 -7 )
set rfin_start = $rfin_high
.endc
.include $ROOT/benches/compression_sweep.sp

.control
* check the low-gain bias at its operating point
* R1 and R2 are shunted in low gain, so the supply current and the bias core
* stand in for I1 and I2.
alter vlevel dc = 0
alter vgl dc = $&gl_high
alter von dc = 0
op
let supply_low = -i(vdd)
let core_low = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
echo "supply_low $&supply_low $&supply_low_design" >> bias.dat
echo "core_low $&core_low $&core_low_design" >> bias.dat
set rfin_low = "$&v(RFIN)"
destroy all

set mode = low
set levels = ( -20 -12 -8 -6 -4 -2.5 -1 0.5 2 )
set rfin_start = $rfin_low
.endc
.include $ROOT/benches/compression_sweep.sp
.end
