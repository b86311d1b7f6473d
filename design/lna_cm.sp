* LNA output common-mode network

.subckt lna_cm VDD VSS IF VCM PD

* Set the tap one follower Vgs above VCM
XMD IF IF diode_source VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ same 5u fingers as XMF at the same density; minimum length gives a higher Vth than XMF, and the extra Vgs grows at ss and cold, which holds VCM up at the slow corner
XR1 diode_source VSS VSS rppd w=1u l=7.5u b=0 $ about 2 kohm, sets VCM to 0.30 V at 100 uA together with the XMD/XMF Vgs offset

* Filter the tap
XRF IF gate VSS rppd w=0.5u l=140u b=0 $ about 72 kohm at minimum width; with XCF a 360 ns time constant, long enough to keep the Cgs bootstrap bump out of Z(VCM) and short enough for 1% startup settling in 3 us
XCF gate VSS cap_cmim w=58u l=58u $ 5 pF, about 30 times the XMF Cgs so the gate stays put when VCM moves; corner near 440 kHz filters the mirror noise

* Follow the tap down to VCM
XMF VDD gate VCM VSS sg13_lv_nmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ twice the XMD fingers for about 200 uA and 3.3 mS, 0.5u length for low gds against supply ripple
XR2 VCM VSS VSS rppd w=2u l=11.3u b=0 $ about 1.5 kohm, follower current VCM/R2 tracks the replica density

* Decouple VCM
XCD1 VCM VSS cap_cmim w=58u l=58u $ 5 pF each, two devices because the kit limits one cmim to 8 pF
XCD2 VCM VSS cap_cmim w=58u l=58u $ with XCD1 keeps the common-mode residue and supply ripple on VCM small

* Add estimated wire loads
XCW1 VCM VSS cparasitic c=30f $ route to the four mixer bias resistors
XCW2 IF VSS cparasitic c=10f $ route from the bias generator mirror

.ends lna_cm
