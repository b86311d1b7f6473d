* lufbalun start-up run, shared by the start-up benches

.control
* keep the operating point as the settling targets
let core_op = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1_op = i1
let i2_op = i2
let vcm_op = v(VCM)
set core_op = "$&core_op"
set i1_op = "$&i1_op"
set i2_op = "$&i2_op"
set vcm_op = "$&vcm_op"

save v(VCM) v(VDD) v(OUTP) v(OUTN) v(RULER) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmbr.nsg13_lv_pmos[ids]
* start the transient from a dead supply, not from the operating point
alter vdd dc = 0
tran $step $stop 0 $max_step

let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let i1 = (v(VDD) - v(OUTP))/(v(RULER)/1e-3)
let i2 = 3*(v(VDD) - v(OUTN))/(v(RULER)/1e-3) + 24*abs(@n.xdut.xrep.xmbr.nsg13_lv_pmos[ids])
let vcm = v(VCM)
echo "name measured design" > bias.dat
echo "core_op $core_op 50e-6" >> bias.dat
echo "i1_op $i1_op 1.5e-3" >> bias.dat
echo "i2_op $i2_op 6.4e-3" >> bias.dat
echo "vcm_op $vcm_op 0.3" >> bias.dat
echo "name target" > targets.dat
echo "core $core_op" >> targets.dat
echo "i1 $i1_op" >> targets.dat
echo "i2 $i2_op" >> targets.dat
echo "vcm $vcm_op" >> targets.dat
set wr_singlescale
set wr_vecnames
wrdata startup.dat core i1 i2 vcm
.endc
