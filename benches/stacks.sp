* lufbalun stack headroom at the end of a transient

* The drawn core's devices are renumbered by extraction, so each stack
* device's Vds comes from its nodes, and its Vdsat from the replica copy that
* runs at its density. The inner nets carry their extracted names
* (xcg_tails, xcs_casc), so the bench needs the drawn core. The calling deck
* sets stack_file before it includes this file.
.control
let last = length(v(VDD)) - 1
let vdd_end = v(VDD)[last]
let outp_end = v(OUTP)[last]
let outn_end = v(OUTN)[last]
let rfin_end = v(RFIN)[last]
let tails_end = v(xdut.xcore.xcg_tails)[last]
let casc_end = v(xdut.xcore.xcs_casc)[last]
echo "device vds vdsat" > $stack_file
unlet vds vdsat
let vds = outp_end - rfin_end
let vdsat = abs(@n.xdut.xrep.xm1r.nsg13_lv_nmos[vdss])
echo "m1 $&vds $&vdsat" >> $stack_file
unlet vds vdsat
let vds = rfin_end - tails_end
let vdsat = abs(@n.xdut.xrep.xmtr2.nsg13_lv_nmos[vdss])
echo "mt $&vds $&vdsat" >> $stack_file
unlet vds vdsat
let vds = casc_end
let vdsat = abs(@n.xdut.xrep.xm2r0.nsg13_lv_nmos[vdss])
echo "m2 $&vds $&vdsat" >> $stack_file
unlet vds vdsat
let vds = outn_end - casc_end
let vdsat = abs(@n.xdut.xrep.xmc2r0.nsg13_lv_nmos[vdss])
echo "mc2 $&vds $&vdsat" >> $stack_file
.endc
