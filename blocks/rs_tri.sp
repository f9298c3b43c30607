* rs_tri clock-synchronous triangle

.subckt rs_tri clk rst trip trin vocm nbias vdda vss

* mirror the bias unit into a degenerated PMOS reference
XMN1 pg nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bias unit, 10 uA
XR1 vdda sr vss rppd w=1u l=38u b=0 ; 10 kohm, 0.1 V
XMP1 pg pg sr vdda sg13_lv_pmos w=10u l=2u ng=2 ad=1.7p as=2.38p pd=11.36u ps=14.72u ; reference diode, 5 um fingers

* sink 80 uA, the charging current, through a cascode on each side
XR2 vdda s7 vss rppd w=1u l=38u b=0 ; R1
XMP7 vc pg s7 vdda sg13_lv_pmos w=10u l=2u ng=2 ad=1.7p as=2.38p pd=11.36u ps=14.72u ; 10 uA copy
XR3 vc gf vss rppd w=1u l=76u b=0 ; 20 kohm, cascode gate 0.2 V above gf
XMN7 gf gf vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; sink diode, 2 um fingers
XMN8 tsk gf vss vss sg13_lv_nmos w=32u l=2u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u ; 8x MN7
XC5 vc vss cap_cmim w=12u l=12u ; 216 fF, holds the cascode gate

* buffer the clock for the bridge switches
XMP3 ckb clk vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN3 ckb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMP4 ck ckb vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN4 ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* steer the source into an and the sink out of ap while CLK is high
XMP5 ap ck tp tp sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.9p pd=9.36u ps=12.08u ; common-gate when on
XMP6 an ckb tp tp sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=1.9p pd=9.36u ps=12.08u
XMN5 up ck tsk vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN6 un ckb tsk vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN9 ap vc up vss sg13_lv_nmos w=40u l=0.3u ng=8 ad=6.8p as=7.65p pd=42.7u ps=48.1u ; cascode, weak inversion
XMN10 an vc un vss sg13_lv_nmos w=40u l=0.3u ng=8 ad=6.8p as=7.65p pd=42.7u ps=48.1u

* source 60 uA fixed plus up to 40 uA from the common-mode loop
XR4 vdda s2 vss rppd w=6.03u l=38u b=0 ; R1/6
XMP2 tp pg s2 vdda sg13_lv_pmos w=60u l=2u ng=12 ad=10.2p as=11.05p pd=64.08u ps=69.44u ; 6x MP1
XMP8 tp gd vdda vdda sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=2.38p pd=11.36u ps=14.72u ; 2x MP9

* hold the internal common mode near VDDA/2, where both stacks have headroom
XR5 vdda vh vss rppd w=0.5u l=192u b=0 ; 100 kohm divider
XR6 vh vss vss rppd w=0.5u l=192u b=0
XMN11 vdda cm cs vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=2.38p pd=11.36u ps=14.72u
XMN12 gd vh cs vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=2.38p pd=11.36u ps=14.72u
XR7 cs vss vss rppd w=1u l=48u b=0 ; 12.5 kohm tail
XMP9 gd gd vdda vdda sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* average ap and an into cm and bleed their difference
XC1 ap cm cap_cmim w=15u l=15u ; 338 fF
XC2 an cm cap_cmim w=15u l=15u
XC3 ap vss cap_cmim w=9u l=9u ; 122 fF
XC4 an vss cap_cmim w=9u l=9u
XR8 ap cm vss rppd w=0.5u l=290u b=0 ; 150 kohm
XR9 an cm vss rppd w=0.5u l=290u b=0

* couple the triangle to the outputs and hold their midpoints at vocm
* The 250 kohm return keeps the ramp slope within 1 % at the vertices.
XC6 ap trip cap_cmim w=20u l=20u ; 600 fF
XC7 an trin cap_cmim w=20u l=20u
XR10 trip vocm vss rppd w=0.5u l=480u b=0 ; 250 kohm
XR11 trin vocm vss rppd w=0.5u l=480u b=0

* restore the midpoints faster while INT_RST is high
* A hard clamp would leave the output off centre by the ramp's level at release, a vertex since INT_RST moves on a
* clock edge. 25 kohm averages the ramp in 15 ns, so the midpoints are centred long before the loop is released.
XMN13 trip rst rtp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a few kohm, small beside R12
XMN14 trin rst rtn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR12 rtp vocm vss rppd w=0.5u l=48.4u b=0 ; 25 kohm
XR13 rtn vocm vss rppd w=0.5u l=48.4u b=0

.ends rs_tri
