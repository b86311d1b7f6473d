lufbalun two-tone bench
.include $ROOT/benches/harness.sp

* two equal tones at 1.00 and 1.02 GHz behind the port
* The tones rise over a 5 ns raised cosine, because a tone switched on at
* full amplitude leaves a slow step on the DC block that leaks into the IM3
* bins. LEVEL is the EMF amplitude of each tone, 6.3246 mV for -40 dBm
* available from 50 ohm.
vdd VDD 0 dc {vdd}

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vlevel LEVEL 0 dc 6.3246m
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

* run -40 dBm
echo "two-tone run at -40 dBm per tone"
tran 20p 115n 15n 20p
.endc

* Check the bias on the weakest run, because the strongest tones shift the
* operating point by rectification.
.include $ROOT/benches/bias_end.sp

.control
linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
let v_out = v(OUTP) - v(OUTN)
let v_in = v(RFIN)
let v_emf = v(EMF)
wrdata two_tone_m40.dat v_out v_in v_emf

* run -35 to -15 dBm in 5 dB steps, each level in dB below 1 mW
foreach level 35 30 25 20 15
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^(-$level / 10))
  alter vlevel dc = $&amplitude
  echo "two-tone run at -$level dBm per tone"
  tran 20p 115n 15n 20p
  linearize v(OUTP) v(OUTN) v(RFIN) v(EMF)
  let v_out = v(OUTP) - v(OUTN)
  let v_in = v(RFIN)
  let v_emf = v(EMF)
  wrdata two_tone_m{$level}.dat v_out v_in v_emf
end
.endc
.end
