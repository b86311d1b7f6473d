* lufbalun bench harness

.include $ROOT/benches/port.sp
.include $ROOT/design/lna.sp

* Include the schematic blocks that a configuration does not list, so the
* drawn core's configuration reaches them too. signoff drops these copies
* where the blocks are listed cells.
.include $ROOT/design/lna_bias.sp
.include $ROOT/design/lna_replica.sp
.include $ROOT/design/lna_cm.sp

* DUT with its port and mixer loads
xport EMF RFIN bench_port
xdut VDD 0 RFIN OUTP OUTN VCM lna
xloadp OUTP VCM VDD 0 mixer_load
xloadn OUTN VCM VDD 0 mixer_load

* check the bias at the operating point
.control
op
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1 = @n.xdut.xcore.xcg.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xdut.xcore.xcs.xm2.nsg13_lv_nmos[ids]
echo "name measured design" > bias.dat
echo "core $&core 50e-6" >> bias.dat
echo "i1 $&i1 1.5e-3" >> bias.dat
echo "i2 $&i2 6.4e-3" >> bias.dat
.endc
