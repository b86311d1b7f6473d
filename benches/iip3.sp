lufbalun two-tone bench
.include $ROOT/benches/harness.sp

* two equal tones at 1.00 and 1.02 GHz behind the port
* The tones rise over a 5 ns raised cosine, because a tone switched on at
* full amplitude leaves a slow step on the DC block that leaks into the IM3
* bins. LEVEL is the EMF amplitude of each tone, 11.247 mV for -35 dBm
* available from 50 ohm.
vdd VDD 0 dc {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vlevel LEVEL 0 dc 11.247m
btones EMF 0 v = v(LEVEL) * (time < 5n ? 0.5 - 0.5*cos(pi*time/5n) : 1)
+ * (sin(2*pi*1g*time) + sin(2*pi*1.02g*time))

.control
save v(OUTP) v(OUTN) v(RFIN) v(EMF) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] v(VDD) v(RULER) @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames

* Start each run from the operating point and keep two common periods
* (15 to 115 ns), the first of which serves the post script's drift
* correction. A fixed 20 ps step keeps the time grid uniform, so the
* resampling adds no products of its own.
option trtol=1

* run -35 dBm
tran 20p 115n 15n 20p
linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
let v_out = v(OUTP) - v(OUTN)
let v_in = v(RFIN)
let v_emf = v(EMF)
wrdata two_tone_1.dat v_out v_in v_emf

* run -30 dBm
alter vlevel dc = 20m
tran 20p 115n 15n 20p
linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
let v_out = v(OUTP) - v(OUTN)
let v_in = v(RFIN)
let v_emf = v(EMF)
wrdata two_tone_2.dat v_out v_in v_emf

* run -25 dBm, whose end is the bias check
alter vlevel dc = 35.566m
tran 20p 115n 15n 20p
.endc
.include $ROOT/benches/bias_end.sp

.control
linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
let v_out = v(OUTP) - v(OUTN)
let v_in = v(RFIN)
let v_emf = v(EMF)
wrdata two_tone_3.dat v_out v_in v_emf
.endc
.end
