lufbalun function bench
.include $ROOT/benches/harness.sp

* -30 dBm available from 50 ohm is 20 mV of EMF amplitude
vdd VDD 0 dc {vdd} pwl(0 0 0.2u {vdd})

* powered up, high gain
vpd PD 0 dc 0
vgl GL 0 dc 0
vsrc EMF 0 dc 0 sin(0 20m 1g 2u)

.control
save v(OUTP) v(OUTN) v(RFIN) v(VCM) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] v(VDD) v(RULER) @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]
* start the transient from a dead supply, not from the operating point
alter vdd dc = 0
* Let the time step grow during the quiet power-up, and hold the tone's
* accuracy with a tight truncation-error tolerance instead of a small
* maximum step, which would make the extracted core's run take minutes.
option trtol=1
tran 5p 2.1u 2.04u 1n
.endc
.include $ROOT/benches/bias_end.sp

.control
* resample the window for the DFT
linearize v(OUTP) v(OUTN) v(RFIN) v(VCM)
let v_p = v(OUTP)
let v_n = v(OUTN)
let v_in = v(RFIN)
let v_cm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata tran.dat v_p v_n v_in v_cm
.endc
.end
