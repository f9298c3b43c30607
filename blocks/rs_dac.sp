* rs_dac feedback current source and sinks

.subckt rs_dac dsrc s1p s1n nbias vdda vss

* mirror the bias unit into a degenerated PMOS reference
XMN1 cg nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bias unit, 10 uA
XR1 vdda sr vss rppd w=1u l=38u b=0 ; 10 kohm, 0.1 V
XMP1 pg pg sr vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3.4p as=4.25p pd=21.7u ps=27.1u ; reference diode, 5 um fingers
XRC pg cg vss rppd w=1u l=76u b=0 ; 20 kohm, cascode gate 0.2 V below pg

* source I_D = 5x reference, cascoded
* Keep dsrc light. Its charge, kicked by the switch gates at every edge, drains back through the
* switches within a tap only if the node is small, otherwise a one-tap pulse loses part of it.
XR2 vdda s2 vss rppd w=5.025u l=38u b=0 ; R1/5
XMP2 d2 pg s2 vdda sg13_lv_pmos w=100u l=1u ng=20 ad=17p as=17.85p pd=106.8u ps=113.6u ; 5x MP1
XMP3 dsrc cg d2 vdda sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=7.65p pd=42.8u ps=49.6u ; cascode, small drain on dsrc

* build the sink bias from a second 10 uA copy
XR3 vdda s4 vss rppd w=1u l=38u b=0 ; R1
XMP4 gn pg s4 vdda sg13_lv_pmos w=20u l=1u ng=4 ad=3.4p as=4.25p pd=21.7u ps=27.1u ; 1x MP1
XMN2 gn gn vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; sink diode, 2 um fingers

* sink I_D/2 + I_cm = 35 uA from each summing node
XMN3 s1p gn vss vss sg13_lv_nmos w=14u l=2u ng=7 ad=2.72p as=3.4p pd=18.72u ps=23.4u ; 3.5x MN2
XMN4 s1n gn vss vss sg13_lv_nmos w=14u l=2u ng=7 ad=2.72p as=3.4p pd=18.72u ps=23.4u ; 3.5x MN2

.ends rs_dac
