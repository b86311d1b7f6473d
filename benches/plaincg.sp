lufbalun plain CG noise bench
.include $ROOT/benches/port.sp
.include $ROOT/design/cg_plain.sp

* stage with its port and one mixer load
* The stage is single-ended, so its noise is taken at OUT against ground. An
* ideal VCM stands in for the LNA's common-mode network, whose noise is common
* mode at the LNA's output but would reach this single output.
xport EMF RFIN bench_port
.include $ROOT/benches/port_t0.sp
xdut VDD 0 RFIN OUT IREF cg_plain
xload OUT VCM VDD 0 mixer_load
vcm VCM 0 0.3

* bias reference
* The LNA's own bias block feeds the tail copy with its IT output, so the
* stage's current follows the same constant-gm law over the corners. Its
* other outputs are left open.
xbias VDD 0 IREF IS IC IP IL 0 lna_bias

vdd VDD 0 {vdd}
vsrc EMF 0 dc 0 ac 1

.control
* check the bias at the operating point
op
let i1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
let sink = @n.xdut.xms.nsg13_lv_nmos[ids]
let supply_ma = -1000*i(vdd)
let stage_ma = 1000*(i1 + sink)
echo "name measured design" > bias.dat
echo "i1 $&i1 1.5e-3" >> bias.dat
echo "sink $&sink 6.4e-3" >> bias.dat
echo "name value" > figures.dat
echo "stage_ma $&stage_ma" >> figures.dat
echo "supply_ma $&supply_ma" >> figures.dat

* list the devices' saturation margins
echo "device vds vdsat" > headroom.dat
foreach device xm1 xmt xms xmtr xm1r xmtr2
  let vds = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds])
  let vdsat = abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])
  echo "$device $&vds $&vdsat" >> headroom.dat
  unlet vds vdsat
end

* write every contribution as a density in V^2/Hz
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(OUT) vsrc lin 23 0.3e9 2.5e9 1
setplot noise1
wrdata noise.dat all

* take gain and match over the band
ac lin 23 0.3e9 2.5e9
let zin = v(RFIN)/i(v.xport.vprobe)
let s11 = db((zin - 50)/(zin + 50))
let gain = db(v(OUT)/v(RFIN))
let s11_db = vecmax(s11)
let gain_db = vecmin(gain)
echo "s11_db $&s11_db" >> figures.dat
echo "gain_db $&gain_db" >> figures.dat

* take the gain at 1 GHz
ac lin 1 1e9 1e9
let gain_db_1g = db(v(OUT)/v(RFIN))
echo "gain_db_1g $&gain_db_1g" >> figures.dat
.endc
.end
