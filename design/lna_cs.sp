* lufbalun CS cancelling stage

.subckt lna_cs VDD VSS RFIN OUTN VBCS VBCC VBP GLB GLD

* gate coupling
* 3 pF in all, about 8 times the CS gate, split with M2 into its always-on
* part A (57 fingers) and its switched part B (43 fingers). The bottom plates
* sit on RFIN, where their capacitance to the substrate comes from the
* extracted layout.
xcca G2A RFIN cap_cmim w=33.77u l=33.77u
xccb G2B RFIN cap_cmim w=29.33u l=29.33u
* gate feeds, 17.5 and 23.3 kohm, 10 kohm in parallel as before, so the
* feed noise divided down by CC is unchanged
xrb2a VBCS G2A VSS rppd w=0.5u l=31.6u b=0
xrb2b FEEDB G2B VSS rppd w=0.5u l=41.9u b=0

* part B gate feed switch
* In low gain the feed end goes from VBCS to VSS and part B turns off. The
* switches sit behind RB2B, so their capacitance is kept off the RF gate.
xmfn VBCS GLB FEEDB VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp VBCS GLD FEEDB VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfd FEEDB GLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CS device
* 100 fingers of 3 um at 6.4 mA: gm/Id about 10, fT near 25 GHz. Part A
* alone carries 57 % of I2 in low gain at the same density, so the replica
* and VBCC need no change between the modes.
xm2a CASC G2A VSS VSS sg13_lv_nmos w=171u l=0.13u ng=57
+ as=32.94p ad=32.94p ps=196u pd=196u
xm2b CASC G2B VSS VSS sg13_lv_nmos w=129u l=0.13u ng=43
+ as=24.96p ad=24.96p ps=148.6u pd=148.6u

* cascode
* 100 fingers of 4.4 um beside M2's 100 of 3 um: the lower density cuts its Vgs,
* which sets how high VBCC must sit under VDD at ss and 85 C
xmc2 OUTN VBCC CASC VSS sg13_lv_nmos w=440u l=0.13u ng=100
+ as=84.92p ad=83.6p ps=487.4u pd=478u
* 4 pF holds the cascode gate against the bias line's supply ripple
xccc VBCC VSS cap_cmim w=51.6u l=51.6u

* CS load
* three R1 units in parallel, R2 = R1/3
xr2a VDD OUTN VSS rppd w=4u l=3.45u b=0
xr2b VDD OUTN VSS rppd w=4u l=3.45u b=0
xr2c VDD OUTN VSS rppd w=4u l=3.45u b=0

* low-gain load shunt
* four units of the OUTP shunt. A 4:1 ratio against the 3:1 of the loads
* shortens OUTN's time constant in low gain, where MC2 carries part A's
* current only and the cascode node lags more.
xmsna OUTN GLB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmsnb OUTN GLB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmsnc OUTN GLB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
xmsnd OUTN GLB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u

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
