* LNA output common-mode network

.subckt lna_cm VDD VSS VCM PD

* Buffer PD
* minimum-size inverter pair, no static current
XINVN1 pdinv PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVP1 pdinv PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XINVN2 pdbuf pdinv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVP2 pdbuf pdinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Divide the supply down to the tap
XSWT top pdbuf VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.02p ad=0.68p ps=6.68u pd=3.36u $ cuts the divider in power-down, about 0.5 kohm on against the 25 kohm string
XRT top TAP VSS rppd w=1u l=72u b=0 $ upper leg, about 19 kohm
XMD TAP TAP diode_source VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.6p ad=1.7p ps=14.04u pd=7.04u $ lower leg, two of the XMF fingers at the divider's 30 uA, so both sit near one density; minimum length gives a higher Vth than XMF, and the extra Vgs grows at ss and cold, which holds VCM up at the slow corner
XRB diode_source VSS VSS rppd w=1u l=24u b=0 $ lower leg, about 6.3 kohm; its drop sets VCM above the XMD/XMF Vgs offset, at 0.30 V at tt

* Filter the tap
XRF TAP gate VSS rppd w=0.5u l=140u b=0 $ about 72 kohm at minimum width; with XCF a 360 ns time constant, long enough to keep the Cgs bootstrap bump out of Z(VCM) and short enough for 1% startup settling in 3 us
XCF gate VSS cap_cmim w=58u l=58u $ 5 pF, about 30 times the XMF Cgs so the gate stays put when VCM moves; corner near 440 kHz filters the tap's supply ripple
XSWG gate pdbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ follower gate to VSS in power-down

* Follow the tap down to VCM
XMF VDD gate VCM VSS sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ eight times the XMD fingers for about 200 uA and 3.3 mS, 0.5u length for low gds against supply ripple
XR2 VCM VSS VSS rppd w=2u l=11.3u b=0 $ about 1.5 kohm, so the follower current VCM/R2 tracks the divider's current over the rppd corners

* Decouple VCM
XCD1 VCM VSS cap_cmim w=58u l=58u $ 5 pF each, two devices because the kit limits one cmim to 8 pF
XCD2 VCM VSS cap_cmim w=58u l=58u $ with XCD1 keeps the common-mode residue and supply ripple on VCM small

* Add estimated wire loads
XCW1 VCM VSS cparasitic c=30f $ route to the four mixer bias resistors
XCW3 pdbuf VSS cparasitic c=5f
XCW4 pdinv VSS cparasitic c=3f

.ends lna_cm
