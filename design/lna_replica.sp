* lufbalun replica bias

.subckt lna_replica VDD VSS IT IS IC VBT VBCG VBCS VBCC

* tail copy
* one twentieth of MT and twenty times RT, diode fed by IT
xmtr IT IT TRS VSS sg13_lv_nmos w=3u l=0.5u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrtr TRS VSS VSS rppd w=0.5u l=1u b=0

* CG gate
* VBCG hangs 0.1 V under VDD on rppd, because a PMOS source there has
* no headroom at the slow corner. A second tail copy sets the current, so
* the M1 copy and the tail copy see the core's terminal voltages.
* 1.2 kohm carries the tail copy's 85 uA
xrg VDD CGR VSS rppd w=0.5u l=2.06u b=0
xm1r CGR CGR RFR VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmtr2 RFR IT TRS2 VSS sg13_lv_nmos w=3u l=0.5u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrtr2 TRS2 VSS VSS rppd w=0.5u l=1u b=0

* CS copy
* two fingers of M2 and MC2 (1/50) in a cascode diode fed by IS, so the
* M2 copy sits at the cascode node's voltage
xmc2r IS IC CSR VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm2r CSR IS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
* 2 pF on the diode node against the IS line's ripple
xcbcs IS VSS cap_cmim w=36.5u l=36.5u

* cascode bias
* MC2's density at IC, lifted by IC times RQ: M2 gets Vds about 0.3 V
xmccr IC IC CCS VSS sg13_lv_nmos w=2.14u l=0.13u ng=1
+ as=0.7276p ad=0.7276p ps=4.96u pd=4.96u
xrq CCS VSS VSS rppd w=0.5u l=11.4u b=0

* bias line feeds
* 2 kohm on VBT and VBCS, 10 kohm on VBCC, so the diode nodes stay apart
* from the lines they bias and the IC line's ripple is filtered
xrbt IT VBT VSS rppd w=0.5u l=3.62u b=0
xrbs IS VBCS VSS rppd w=0.5u l=3.62u b=0
xrbc IC VBCC VSS rppd w=0.5u l=19.2u b=0
* 20 kohm into the 4 pF gate decoupling: a 2 MHz pole, because supply
* ripple on the CG gate is only partly cancelled
xrbg CGR VBCG VSS rppd w=0.5u l=38.4u b=0

* wire loads
xwit IT VSS cparasitic c=5f
xwbt VBT VSS cparasitic c=5f
xwcg CGR VSS cparasitic c=5f
xwbg VBCG VSS cparasitic c=10f
xwis IS VSS cparasitic c=5f
xwbs VBCS VSS cparasitic c=10f
xwic IC VSS cparasitic c=5f
xwbc VBCC VSS cparasitic c=5f

.ends lna_replica
