* lufbalun bench port and mixer load

* 50 ohm port
* The source resistor sits at the circuit temperature, and a noise deck
* sets it to 290 K with benches/port_t0.sp. The 1 nF DC block is off-chip
* and ideal, and dc_block can be set for a recorded run. VPROBE reads the
* pin current.
.param dc_block=1n
.subckt bench_port EMF PIN
rport EMF SRC 50
cblock SRC PROBE {dc_block}
vprobe PROBE PIN 0
.ends bench_port

* passive-mixer input
* 0.5 pF into two 8 um switches held on, each ending in 2 kohm to VCM
.subckt mixer_load OUT VCM VDD VSS
xcin OUT SW cap_cmim w=18.26u l=18.26u
xsw1 SW VDD LEG1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsw2 SW VDD LEG2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrload1 LEG1 VCM VSS rppd w=1u l=7.5u b=0
xrload2 LEG2 VCM VSS rppd w=1u l=7.5u b=0
.ends mixer_load
