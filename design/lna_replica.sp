* lufbalun replica bias

.subckt lna_replica VDD VSS IT IS IC IP IL VBT VBCG VBCS VBCC VBP PD GL

* tail copy
* two of MT's 40 fingers and twenty times RT, diode fed by IT
xmtr IT IT TRS VSS sg13_lv_nmos w=6u l=0.5u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrtr TRS VSS VSS rppd w=0.5u l=1u b=0

* CG gate
* VBCG hangs just under VDD on rppd, because a PMOS source there has
* no headroom at the slow corner. A second tail copy sets the current, so
* the M1 copy and the tail copy see the core's terminal voltages.
* 1.4 kohm with the switch carries the tail copy's 75 uA: 0.115 V under VDD
* at tt splits the stack between M1 at fast (high I1 R1) and the tail copy
* at sf, 1.08 V, 85 C with bcs passives, where M1's Vgs and the I R drop are
* both high. Shorter still, the balance at fast leaves its limit.
xrg CGT CGR VSS rppd w=0.5u l=2.5u b=0
* The switch opens in power-down so that VBCG can go to VSS. Left at VDD,
* VBCG holds M1 on over the off tail, which charges the off-chip DC block
* through M1 and reads as about 1 uA of supply current at tt for tens of us.
* Its 7 to 10 mV on is taken from xrg.
xpdg CGT pdbuf VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
+ as=4.42p ad=3.4p ps=29.08u pd=14.72u
xm1r CGR CGR RFR VSS sg13_lv_nmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmtr2 RFR IT TRS2 VSS sg13_lv_nmos w=6u l=0.5u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xrtr2 TRS2 VSS VSS rppd w=0.5u l=1u b=0

* low-gain VBCG step
* In low gain OUTP rises by 0.1 to 0.3 V, and M1's DIBL then lifts RFIN by
* 6 to 26 mV, which the off-chip DC block would follow over about 100 ns.
* A 0.65 um tail-copy finger, about 13 uA, joins xrg's current in low gain
* and lowers VBCG by about 19 mV at tt, in proportion to the bias current
* as the DIBL shift is. Its 2 um switch sits at the VSS end, a few
* hundred ohm on, so the 0.65 um finger alone sets the current.
xmgs CGR IT GSINK VSS sg13_lv_nmos w=0.65u l=0.5u ng=1
+ as=0.221p ad=0.221p ps=1.98u pd=1.98u
xmgsw GSINK gldrv VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CS copy
* ten single-finger copies of M2 and MC2 (1/10) in a cascode diode fed by
* IS. Separate instances average the kit's per-device length mismatch. The
* M2 copy sits at the cascode node's voltage. IL draws 50 uA through RSH,
* which lifts the MC2 copy's drain 0.1 V above VBCS to give it its Vdsat.
xmc2r0 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r1 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r2 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r3 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r4 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r5 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r6 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r7 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r8 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmc2r9 IS VBCC CSR VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xm2r0 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r1 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r2 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r3 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r4 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r5 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r6 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r7 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r8 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2r9 CSR IL VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrsh IS IL VSS rppd w=0.5u l=3.62u b=0
* 2 pF on the diode node against the IS line's ripple
xcbcs IL VSS cap_cmim w=36.5u l=36.5u

* cascode bias
* One MC2 finger at about MC2's density sits on a triode device that shares
* its gate. The finger repeats MC2's Vgs and body effect, and the triode
* device sets its source, and with it M2's Vds, near Vdsat plus 60 mV.
xmcct IC IC CCX VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
+ as=1.496p ad=1.496p ps=9.48u pd=9.48u
xmccb CCX IC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bleed-source copy
* one finger of the 8-finger bleed unit (1/8) at IP's 50 uA
xmbr IP IP VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias line feeds
* 2 kohm on VBT and VBCS, 10 kohm on VBCC, so the diode nodes stay apart
* from the lines they bias and the IC line's ripple is filtered
xrbt IT VBT VSS rppd w=0.5u l=3.62u b=0
xrbs IL VBCS VSS rppd w=0.5u l=3.62u b=0
xrbc IC VBCC VSS rppd w=0.5u l=19.2u b=0
* 20 kohm into the 5 pF gate decoupling: a 1.6 MHz pole, because supply
* ripple on the CG gate is only partly cancelled
xrbg CGR VBCG VSS rppd w=0.5u l=38.4u b=0
* 10 kohm into 2 pF to VDD holds the bleed gates still against VDD
xrbp IP VBP VSS rppd w=0.5u l=19.2u b=0
xcbp VDD VBP cap_cmim w=36.5u l=36.5u

* gain control buffer
* minimum-size inverter pair, no static current; it drives xmgsw alone
xglinvn glinv GL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xglinvp glinv GL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgldrvn gldrv glinv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgldrvp gldrv glinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down buffer
* minimum-size inverter pair, no static current
xinvn1 pdinv PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp1 pdinv PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn2 pdbuf pdinv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp2 pdbuf pdinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down switches
* The diode nodes go to VSS, because with their mirrors off they would
* float at a subthreshold Vgs that the 1:20 and 1:10 copies in the core
* multiply. VBP goes to VDD to turn the bleed sources off. The switches
* carry no current once the mirrors are off, only the nodes' charge, so
* they are near minimum size and load the bias lines little.
xpdit IT pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdil IL pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdic IC pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdbp VBP pdinv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdbg VBCG pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xwit IT VSS cparasitic c=5f
xwbt VBT VSS cparasitic c=5f
xwcg CGR VSS cparasitic c=5f
xwbg VBCG VSS cparasitic c=10f
xwis IS VSS cparasitic c=5f
xwbs VBCS VSS cparasitic c=10f
xwic IC VSS cparasitic c=5f
xwbc VBCC VSS cparasitic c=5f
xwip IP VSS cparasitic c=5f
xwbp VBP VSS cparasitic c=10f
xwil IL VSS cparasitic c=5f
xwpi pdinv VSS cparasitic c=3f
xwpb pdbuf VSS cparasitic c=5f

.ends lna_replica
