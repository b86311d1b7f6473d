* lufbalun CS cancelling stage

.subckt lna_cs VDD VSS RFIN OUTN VBCS VBCC VBP GLB GLD GLS

* gate coupling
* 3 pF in all, about 8 times the CS gate, split with M2 into its always-on
* part A (68 fingers) and its switched part B (32 fingers). The bottom plates
* sit on RFIN, where their capacitance to the substrate comes from the
* extracted layout.
xcca G2A RFIN cap_cmim w=36.88u l=36.88u
xccb G2B RFIN cap_cmim w=25.3u l=25.3u
* gate feeds, 17.5 and 13 kohm
* RB2B sets how fast part B's gate returns when low gain ends (about 15 ns
* with CCB). The feed noise divided down by CC grows with the two feeds'
* conductance, 0.13 mS against 0.1 mS for one 10 kohm feed, a share of F - 1
* under 0.01 at 2.5 GHz.
xrb2a VBCS G2A VSS rppd w=0.5u l=31.6u b=0
xrb2b FEEDB G2B VSS rppd w=0.5u l=23.4u b=0

* part B gate feed switch
* In low gain the feed end goes from VBCS to VSS and part B turns off. The
* switches sit behind RB2B, so their capacitance is kept off the RF gate.
* They carry no DC current, only CCB's charge when the mode changes, and
* RB2B's 13 kohm swamps their on resistance, so they are near minimum size.
* A transmission gate passes VBCS (about a Vgs of M2) at every corner.
xmfn VBCS GLB FEEDB VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfp VBCS GLD FEEDB VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfd FEEDB GLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CS device
* 100 fingers of 3 um at 6.4 mA: gm/Id about 10, fT near 25 GHz. Part A
* alone carries 68 % of I2 in low gain at the same density, so the replica
* and VBCC need no change between the modes. The split was set on the
* extracted core, where the CG gate's step is 1.4 dB weaker than on the
* schematic.
xm2a CASC G2A VSS VSS sg13_lv_nmos w=204u l=0.13u ng=68
+ as=39.66p ad=38.76p ps=236.4u pd=229.8u
xm2b CASC G2B VSS VSS sg13_lv_nmos w=96u l=0.13u ng=32
+ as=19.14p ad=18.24p ps=114.8u pd=108.2u

* cascode
* 100 fingers of 4.4 um beside M2's 100 of 3 um: the lower density cuts its Vgs,
* which sets how high VBCC must sit under VDD at ss and 85 C
xmc2 OUTN VBCC CASC VSS sg13_lv_nmos w=440u l=0.13u ng=100
+ as=84.92p ad=83.6p ps=487.4u pd=478u
* 4 pF holds the cascode gate against the bias line's supply ripple
xccc VBCC VSS cap_cmim w=51.6u l=51.6u

* CS load
* three R1 units in parallel, R2 = R1/3
xr2a VDD OUTN VSS rppd w=4u l=3.55u b=0
xr2b VDD OUTN VSS rppd w=4u l=3.55u b=0
xr2c VDD OUTN VSS rppd w=4u l=3.55u b=0

* low-gain load shunt
* five units of 5 fingers, 25 of the replica's shunt finger against the
* OUTP shunt's 8. The ratio sits above the loads' 3:1 because OUTN's path
* lags more through the cascode node, which the trim on OUTP matches.
xmsna OUTN GLS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmsnb OUTN GLS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmsnc OUTN GLS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmsnd OUTN GLS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmsne OUTN GLS VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

* bleed sources
* Three units carry 1.2 mA of I2 beside R2, so the I2 R2 drop leaves M2 and
* MC2 their Vdsat at fast_low, where the constant-gm current is 1.4 times
* typical. Their noise reaches the output through R2 = R1/3, a third of
* what the same relief on OUTP would cost. 8 fingers of 4/0.25 um at 0.4 mA
* each: half the gate length of the first cut at the same W/L, which halves
* their drain capacitance on OUTN and the gain they cost at 2.5 GHz.
xmbna OUTN VBP VDD VDD sg13_lv_pmos w=32u l=0.25u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmbnb OUTN VBP VDD VDD sg13_lv_pmos w=32u l=0.25u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmbnc OUTN VBP VDD VDD sg13_lv_pmos w=32u l=0.25u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

* dummy mixer loads
* two copies of 0.5 pF and 1.07 kohm, returned to VSS
xcd1 OUTN DUM1 cap_cmim w=18.26u l=18.26u
xrd1 DUM1 VSS VSS rppd w=1u l=3.85u b=0
xcd2 OUTN DUM2 cap_cmim w=18.26u l=18.26u
xrd2 DUM2 VSS VSS rppd w=1u l=3.85u b=0

.ends lna_cs
