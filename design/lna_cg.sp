* lufbalun CG input stage

.subckt lna_cg VDD VSS RFIN OUTP VBCG VBT

* CG device
* 40 fingers of 4 um at 1.5 mA: gm/Id about 13 for a low I1 R1 drop, gm + gmb
* near 21 mS
xm1 OUTP VBCG RFIN VSS sg13_lv_nmos w=160u l=0.13u ng=40
+ as=31.6p ad=30.4p ps=183.8u pd=175.2u

* CG load
* 230 ohm, one rppd unit of 4 x 3.28 um shared with R2
xr1 VDD OUTP VSS rppd w=4u l=3.28u b=0

* tail source
* L = 0.5 um for output resistance. 40 fingers of 3 um hold Vdsat near
* 0.27 V at fast_low, where the current is 1.4 times typical.
xmt RFIN VBTF TAILS VSS sg13_lv_nmos w=120u l=0.5u ng=40
+ as=23.7p ad=22.8p ps=141.8u pd=135.2u
* 33 ohm degeneration, 50 mV at 1.5 mA
xrt TAILS VSS VSS rppd w=10u l=1u b=0

* tail gate filter
* 10 kohm and 2 pF put the pole near 8 MHz, well under the band
xrtf VBT VBTF VSS rppd w=0.5u l=18u b=0
xctf VBTF VSS cap_cmim w=36.5u l=36.5u

* CG gate decoupling
* 4 pF to VSS holds the gate quiet against the 50 ohm input
xcg VBCG VSS cap_cmim w=51.6u l=51.6u

.ends lna_cg
