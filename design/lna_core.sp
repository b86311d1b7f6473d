* lufbalun CG-CS core

.subckt lna_core VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC VBP GL

* gain control buffer
* GLB is high in high gain and GLD follows GL. The first stage drives the
* wide switch gates, about 130 um of them (near 0.15 pF): 2 um NMOS and
* 4 um PMOS, for about equal edges, give a time constant well under 1 ns
* (estimated), far inside the 200 ns that the step may take to settle. The
* second stage drives only the 19 um of GLD gates and the first stage's own.
xmgl1n GLB GL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl1p GLB GL VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgl2n GLD GLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgl2p GLD GLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcg VDD VSS RFIN OUTP VBCG VBT GLB lna_cg
xcs VDD VSS RFIN OUTN VBCS VBCC VBP GLB GLD lna_cs

* phase trim
* 84 fF at OUTP delays it by the cascode node's lag on OUTN, set on the
* extracted core. It is the least that holds the phase at fast, because
* every femtofarad at OUTP costs gain at 2.5 GHz at the slow corner.
xctrim OUTP VSS cap_cmim w=7.5u l=7.5u

* low-gain phase trim
* The shunted loads cut the trim's delay while the cascode node's lag stays,
* so 350 fF more joins OUTP in low gain. Its 8 um switch adds about 8 fF in
* high gain.
xctl OUTP TRIML cap_cmim w=15.28u l=15.28u
xmtl TRIML GLD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* low-gain input shunt
* M1's transconductance falls in low gain, so an 8 um switch, about 70 ohm
* on, brings the input back to the match through 4 pF, which keeps RFIN's
* DC level. In high gain the switch's drain and the capacitor's plate add
* about 30 fF at RFIN.
xcsh RFIN SHUNT cap_cmim w=51.64u l=51.64u
xmsh SHUNT GLD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends lna_core
