* lufbalun CS cancelling stage

.subckt lna_cs VDD VSS RFIN OUTN VBCS VBCC VBP

* gate coupling
* 3 pF, about 8 times the CS gate. The bottom plate sits on RFIN, where its
* capacitance to the substrate comes from the extracted layout.
xcc G2 RFIN cap_cmim w=45u l=45u
* 10 kohm gate feed, its noise divided down by CC at RF
xrb2 VBCS G2 VSS rppd w=0.5u l=18u b=0

* CS device
* 100 fingers of 3 um at 6.4 mA: gm/Id about 10, fT near 25 GHz
xm2 CASC G2 VSS VSS sg13_lv_nmos w=300u l=0.13u ng=100
+ as=57.9p ad=57p ps=344.6u pd=338u

* cascode
* 100 fingers of 4.4 um beside M2's 100 of 3 um: the lower density cuts its Vgs,
* which sets how high VBCC must sit under VDD at ss and 85 C
xmc2 OUTN VBCC CASC VSS sg13_lv_nmos w=440u l=0.13u ng=100
+ as=84.92p ad=83.6p ps=487.4u pd=478u
* 4 pF holds the cascode gate against the bias line's supply ripple
xccc VBCC VSS cap_cmim w=51.6u l=51.6u

* CS load
* three R1 units in parallel, R2 = R1/3
xr2a VDD OUTN VSS rppd w=4u l=3.28u b=0
xr2b VDD OUTN VSS rppd w=4u l=3.28u b=0
xr2c VDD OUTN VSS rppd w=4u l=3.28u b=0

* bleed sources
* Three units carry 1.2 mA of I2 beside R2, so the I2 R2 drop leaves M2 and
* MC2 their Vdsat at fast_low, where the constant-gm current is 1.4 times
* typical. Their noise reaches the output through R2 = R1/3, a third of
* what the same relief on OUTP would cost. L = 0.5 um for output resistance.
* 16 fingers of 4/0.5 um at 0.4 mA each
xmbna OUTN VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmbnb OUTN VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmbnc OUTN VBP VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u

* dummy mixer loads
* two copies of 0.5 pF and 1.07 kohm, returned to VSS
xcd1 OUTN DUM1 cap_cmim w=18.26u l=18.26u
xrd1 DUM1 VSS VSS rppd w=1u l=3.85u b=0
xcd2 OUTN DUM2 cap_cmim w=18.26u l=18.26u
xrd2 DUM2 VSS VSS rppd w=1u l=3.85u b=0

.ends lna_cs
