* plain CG stage for comparison

* The match fixes gm + gmb, and M1 cannot carry the LNA's whole 7.9 mA at
* 20 mS: that takes a 20 um device at a Vgs of 1.17 V at tt. A bleed beside
* the load carries its current through M1 too, and adds more noise than the
* larger load saves. M1 and its tail therefore carry the LNA's I1 of 1.5 mA,
* and a sink off the signal path draws the other 6.4 mA (the LNA's I2), so the
* supply current is the same.
.subckt cg_plain VDD VSS RFIN OUT IREF

* CG device
* 80 fingers of 4 um at 1.5 mA: gm + gmb near 26 mS, because the larger load
* raises the input resistance through M1's output resistance
xm1 OUT VBCG RFIN VSS sg13_lv_nmos w=320u l=0.13u ng=80
+ as=62p ad=60.8p ps=359u pd=350.4u

* load
* 265 ohm keeps M1 and MT saturated at every corner, M1 with 27 mV over its
* Vdsat at fast, where the constant-gm current is highest
xrl VDD OUT VSS rppd w=4u l=3.8u b=0

* tail source
* MT of the LNA: 40 fingers of 3/0.5 um over 33 ohm
xmt RFIN VBTF TAILS VSS sg13_lv_nmos w=120u l=0.5u ng=40
+ as=23.7p ad=22.8p ps=141.8u pd=135.2u
xrt TAILS VSS VSS rppd w=10u l=1u b=0

* tail gate
* two of MT's fingers and twenty times RT, diode fed by IREF, then 10 kohm
* into 2 pF
xmtr IREF IREF TRS VSS sg13_lv_nmos w=6u l=0.5u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrtr TRS VSS VSS rppd w=0.5u l=1u b=0
xrtf IREF VBTF VSS rppd w=0.5u l=18u b=0
xctf VBTF VSS cap_cmim w=36.5u l=36.5u

* CG gate
* A second tail copy draws IREF through 2.4 kohm from VDD, so VBCG sits about
* 0.18 V under VDD. The M1 copy runs at M1's density and holds the tail copy
* at MT's Vds. 20 kohm into 4 pF filters the line.
xrg VDD CGR VSS rppd w=0.5u l=4.6u b=0
xm1r CGR CGR RFR VSS sg13_lv_nmos w=16u l=0.13u ng=4
+ as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtr2 RFR IREF TRS2 VSS sg13_lv_nmos w=6u l=0.5u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrtr2 TRS2 VSS VSS rppd w=0.5u l=1u b=0
xrbg CGR VBCG VSS rppd w=0.5u l=38.4u b=0
xcg VBCG VSS cap_cmim w=51.6u l=51.6u

* current sink
* 151 of MT's fingers over a scaled RT draw 6.4 mA from VDD to VSS, beside
* the signal path. The count is 151, not 171, because the drain sits at VDD,
* 0.7 V above MT's.
xms VDD VBS SINKS VSS sg13_lv_nmos w=453u l=0.5u ng=151
+ as=86.52p ad=86.52p ps=513.68u pd=513.68u
xrs SINKS VSS VSS rppd w=37.75u l=1u b=0
* own gate line, 10 kohm into the sink's gate, so that its source noise does
* not reach the tail gate
xrsf VBS IREF VSS rppd w=0.5u l=18u b=0

* wire loads
xwrf RFIN VSS cparasitic c=30f
xwout OUT VSS cparasitic c=20f
xwcg VBCG VSS cparasitic c=10f
xwbt VBTF VSS cparasitic c=10f
xwir IREF VSS cparasitic c=5f
xwbs VBS VSS cparasitic c=5f
xwcr CGR VSS cparasitic c=5f

.ends cg_plain
