* lufbalun CG-CS core

.subckt lna_core VDD VSS RFIN OUTP OUTN VBCG VBT VBCS VBCC VBP GL VSH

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

* shunt gate driver
* GLS follows GLB, but its low level is VSH, the gate level at which the
* replica's shunt finger tracks the rppd loads. It drives the 132 um of
* shunt gates as the first stage drives the switches.
xmgl3n GLS GLD VSH VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl3p GLS GLD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

xcg VDD VSS RFIN OUTP VBCG VBT GLB GLS lna_cg
xcs VDD VSS RFIN OUTN VBCS VBCC VBP GLB GLD GLS lna_cs

* phase trim
* 44 fF at OUTP delays it by the cascode node's lag on OUTN, set on the
* extracted core, where the low-gain trim switch adds about 30 fF more off.
* It is the least that holds the phase at fast, because every femtofarad at
* OUTP costs gain at 2.5 GHz at the slow corner.
xctrim OUTP VSS cap_cmim w=5.42u l=5.42u

* low-gain phase trim
* The shunted loads cut the trim's delay while the cascode node's lag stays,
* so 210 fF more joins OUTP in low gain. The switch is 32 um, about 20 ohm
* on, because an 8 um switch's 80 to 90 ohm made the trim lossy: it took
* 2 dB at 2.5 GHz at slow for 11 degrees, and the loss followed the corner.
xctl OUTP TRIML cap_cmim w=11.8u l=11.8u
xmtl TRIML GLD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

* low-gain input shunt
* M1's transconductance falls in low gain, so an 8 um switch, about 70 ohm
* on, brings the input back to the match through 4 pF, which keeps RFIN's
* DC level. In high gain the switch's drain and the capacitor's plate add
* about 30 fF at RFIN.
xcsh RFIN SHUNT cap_cmim w=51.64u l=51.64u
xmsh SHUNT GLD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends lna_core
