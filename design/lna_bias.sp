* lna_bias constant-gm bias generator

.subckt lna_bias VDD VSS IT IS IC IP IL PD

* PMOS mirror
* 10 fingers of 7.5/1.5 um at 5 uA each: Vdsat 0.17 V at tt, so 0.8 V outputs keep 70 mV at 1.08 V and 85 C
Xmp1 ngate pgate VDD VDD sg13_lv_pmos w=75u l=1.5u ng=10 as=16.5p ad=14.25p ps=94.4u pd=78.8u
* diode, same as mp1
Xmp2 pgate pgate VDD VDD sg13_lv_pmos w=75u l=1.5u ng=10 as=16.5p ad=14.25p ps=94.4u pd=78.8u

* NMOS beta multiplier
* 4 fingers of 4/2 um: gm/Id about 9 at 50 uA, 32 um^2 to halve the Vt
* mismatch against the mn2 group, which sets the core current's spread
Xmn1 ngate ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* copy 1 of 4 of the mn1 unit, K = 4
Xmn2a pgate ngate nsource VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* copy 2 of 4 of the mn1 unit, K = 4
Xmn2b pgate ngate nsource VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* copy 3 of 4 of the mn1 unit, K = 4
Xmn2c pgate ngate nsource VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* copy 4 of 4 of the mn1 unit, K = 4
Xmn2d pgate ngate nsource VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 16.13/2 um rppd, about 2.1 kohm: sets 51 uA in the core at tt, 2 um wide
* to halve its mismatch
Xrb nsource VSS VSS rppd w=2u l=16.13u b=0

* Mirror outputs
* 15 fingers of the mp1 unit: 75 uA, L = 1.5 um holds the change under 3% over the node range
Xmoit IT pgate VDD VDD sg13_lv_pmos w=112.5u l=1.5u ng=15 as=22.5p ad=22.5p ps=126u pd=126u
* 138 fingers of the mp1 unit: 690 uA, of which 640 uA (1/10 of I2) reach
* the CS copy and 50 uA return through IL. The 1:10 copy holds the balance
* sigma over mismatch near 0.2 dB.
Xmois IS pgate VDD VDD sg13_lv_pmos w=1035u l=1.5u ng=138 as=198.9p ad=196.65p ps=1103.04u pd=1087.44u

* Cascode-bias output
* IC runs from its own gate line because the cascode-bias stack sits 0.2 V
* under VDD at ss, 1.08 V and 85 C, and the main mirror's Vdsat of 0.21 V at
* fast_low leaves no margin there. The wide devices keep Vdsat close to its
* floor of about 4 kT/q.
* copy of the mn1 unit: 50 uA into the IC gate line
Xmnc cgate ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 40 fingers of 24/2 um: deep in weak inversion, Vdsat 0.14 V at fast_low,
* L = 2 um for low DIBL
Xmpc cgate cgate VDD VDD sg13_lv_pmos w=960u l=2u ng=40 as=189.6p ad=182.4p ps=1023.8u pd=975.2u
* 36 fingers of the mpc unit: 50 uA, trims the higher Vds of mnc
Xmoic IC cgate VDD VDD sg13_lv_pmos w=864u l=2u ng=36 as=171.36p ad=164.16p ps=926.28u pd=877.68u

* Sink outputs
* copies of the mn1 unit, 50 uA each: IP feeds the bleed-source copy and IL
* the level shift of the CS copy
Xmoip IP ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xmoil IL ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Start-up
* msu, mss and msi are off or in triode in operation and are left out of the headroom check.
* 0.5/10 um pull-up, on while PD is low: 1.3 to 2.1 uA, holds sense high while ngate is low
Xmsu sense pdbuf VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2/0.5 um: pulls sense to VSS once ngate passes the threshold
Xmss sense ngate VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/0.5 um injector from pgate into mn1: Vgs of about -0.43 V in operation
Xmsi pgate sense ngate VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Power-down buffer
* minimum-size inverter pair, no static current
Xinvn1 pdinv PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xinvp1 pdinv PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinvn2 pdbuf pdinv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xinvp2 pdbuf pdinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Power-down switches
* The gates go to their off rails and sense is pulled low. With sense high
* the injector would join pgate at VDD to ngate at VSS and pass about 0.17 mA.
* Each switch only holds its node at a rail once the loop has stopped, and
* carries the decoupling's charge while it does, so it is near minimum
* size; its capacitance and leakage stay small on the loop's nodes.
Xpdpg pgate pdinv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpdpc cgate pdinv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpdng ngate pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpdse sense pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Decoupling
* Start-up time grows with these values. With 60x60 um on pgate and cgate and
* 30x30 um on ngate the whole LNA settles 3.7 us after the start of a 1 us ramp
* at slow.
Xdpg VDD pgate cap_cmim w=60u l=60u
Xdpc VDD cgate cap_cmim w=60u l=60u
Xdng ngate VSS cap_cmim w=30u l=30u

* Wire loads
Xcpgate pgate VSS cparasitic c=10f
Xcngate ngate VSS cparasitic c=6f
Xccgate cgate VSS cparasitic c=6f
Xcit IT VSS cparasitic c=5f
Xcis IS VSS cparasitic c=5f
Xcic IC VSS cparasitic c=5f
Xcip IP VSS cparasitic c=5f
Xcil IL VSS cparasitic c=5f
Xcpdinv pdinv VSS cparasitic c=3f
Xcpdbuf pdbuf VSS cparasitic c=5f

.ends lna_bias
