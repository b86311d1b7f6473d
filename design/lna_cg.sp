* lufbalun CG input stage

.subckt lna_cg VDD VSS RFIN OUTP VBCG VBT GLB GLS

* CG device
* 40 fingers of 4 um at 1.5 mA: gm/Id about 13 for a low I1 R1 drop, gm + gmb
* near 21 mS
xm1 OUTP VBCG RFIN VSS sg13_lv_nmos w=160u l=0.13u ng=40
+ as=31.6p ad=30.4p ps=183.8u pd=175.2u

* CG load
* 250 ohm, one rppd unit of 4 x 3.55 um shared with R2, 8 % above the first
* cut to lift the gain at 2.5 GHz at the slow corner. M1 keeps about 8 mV
* over its Vdsat at fast, where I1 R1 is largest.
xr1 VDD OUTP VSS rppd w=4u l=3.55u b=0

* low-gain load shunt
* Eight fingers of the shunt finger that the replica holds at 3.75 R1
* units, 0.47 R1 on (116 ohm at tt) and about 32 fF off at OUTP. The
* replica's gate level reaches about 0.1 V above VSS at ss, 1.08 V, 85 C,
* so a narrower shunt would run out of gate drive there.
xmsp OUTP GLS VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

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

* CG gate decoupling, switched
* 5 pF through a 48 um switch holds the gate at AC ground in high gain. In
* low gain the switch opens, the gate follows the source through Cgs, and
* M1's transconductance falls by 7 to 9 dB with no change of its DC bias.
* The off switch's drain is then the gate's main load, so the switch is no
* wider than the high-gain loss at 2.5 GHz needs (about 13 ohm on at tt).
xcg VBCG CGSW cap_cmim w=57.74u l=57.74u
xmcg CGSW GLB VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12
+ as=10.32p ad=9.12p ps=61.16u pd=52.56u

.ends lna_cg
