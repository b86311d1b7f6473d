lufbalun power-down and gain-step bench
.include $ROOT/benches/harness.sp

* schedule
* VDD ramps with PD high, PD falls at t_pd, and a 10 ns burst starts every
* burst_period from then on. A continuous tone runs from t_tone to t_tone_end
* across the GL rise and fall.
.param t_ramp = 1u
.param t_off_from = 4u
.param t_pd = 5u
.param burst_period = 200n
.param burst_count = 35
.param t_tone = 12u
.param t_gl_rise = 12.05u
.param t_gl_fall = 12.35u
.param t_tone_end = 12.65u
.param t_stop = 12.68u
.param t_wake_end = {t_pd + burst_count*burst_period - 100n}
.param edge = 1n
.param level = 20m

.csparam t_off_from = {t_off_from}
.csparam t_pd = {t_pd}
.csparam burst_period = {burst_period}
.csparam burst_count = {burst_count}
.csparam t_gl_rise = {t_gl_rise}
.csparam t_gl_fall = {t_gl_fall}
.csparam t_tone_end = {t_tone_end}
.csparam t_stop = {t_stop}

* supply with PD following it high
vdd VDD 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

* logic drivers
* 1 ns edges behind 300 ohm, as a logic gate's output
vpd PD_DRIVE 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_pd} {vdd} {t_pd+edge} 0)
rpd PD_DRIVE PD 300
vgl GL_DRIVE 0 dc 0 pwl(0 0 {t_gl_rise} 0 {t_gl_rise+edge} {vdd} {t_gl_fall} {vdd} {t_gl_fall+edge} 0)
rgl GL_DRIVE GL 300

* tone envelope
* The envelopes are PWL ramps, so every burst edge is a breakpoint and the
* time step can grow between bursts without stepping over one. The bursts
* repeat from t_pd, and WAKE gates them off in a quiet gap after the last.
vbursts BURSTS 0 pwl(0 0 2n 1 8n 1 10n 0 {burst_period} 0) r=0 td={t_pd}
vwake WAKE 0 pwl(0 0 {t_pd-50n} 0 {t_pd-49n} 1 {t_wake_end} 1 {t_wake_end+1n} 0)
vsteady STEADY 0 pwl(0 0 {t_tone} 0 {t_tone+2n} 1 {t_tone_end} 1 {t_tone_end+2n} 0)

* 1 GHz tone at -30 dBm available, raised-cosine edges
btone EMF 0 v = {level} * (0.5 - 0.5*cos(pi*(v(BURSTS)*v(WAKE) + v(STEADY)))) * sin(2*pi*1g*time)

.control
save v(OUTP) v(OUTN) v(RFIN) i(vdd) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] v(VDD) v(RULER) @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]

* write the schedule for the post script
* Each burst's window is its flat top less 2 ns of settling, 4 to 8 ns in.
echo "name value" > schedule.dat
echo "off_from $&t_off_from" >> schedule.dat
echo "off_to $&t_pd" >> schedule.dat
echo "pd_fall $&t_pd" >> schedule.dat
echo "burst_first $&t_pd" >> schedule.dat
echo "burst_period $&burst_period" >> schedule.dat
echo "burst_count $&burst_count" >> schedule.dat
echo "burst_from 4e-9" >> schedule.dat
echo "burst_to 8e-9" >> schedule.dat
echo "gl_rise $&t_gl_rise" >> schedule.dat
echo "gl_fall $&t_gl_fall" >> schedule.dat
echo "tone_end $&t_tone_end" >> schedule.dat

* start the transient from a dead supply, not from the operating point
* A large maximum step with a loose truncation tolerance keeps the quiet
* stretches cheap, and the tone's own curvature holds the step short.
alter vdd dc = 0
option trtol=1
tran 25p $&t_stop 0 5n
.endc
.include $ROOT/benches/bias_end.sp

.control
let v_out = v(OUTP) - v(OUTN)
let v_in = v(RFIN)
let i_vdd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata modes.dat v_out v_in i_vdd
.endc
.end
