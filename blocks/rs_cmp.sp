* rs_cmp PWM comparator with proportional input and clock replica

.subckt rs_cmp x2p x2n x1p x1n refp refn clk p clkr nbias vdda vss

* tail bias
XMN1 pb nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bias unit, 10 uA
XMP1 pb pb vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail unit reference
XC2 vdda pb cap_cmim w=16u l=16u ; 384 fF, holds the tails against kicks

* sink and cascode bias
XMP2 ns pb vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 ns ns vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sink unit, 10 uA
XMP3 cg pb vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN3 cg cg cgs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode unit at the cascode's density
XR3 cgs vss vss rppd w=0.5u l=53u b=0 ; 28 kohm, puts the folding nodes near 0.27 V
XC3 cg vss cap_cmim w=8u l=8u
XC4 ns vss cap_cmim w=8u l=8u

* Every input pair is built from one unit: two 4/0.3 um PMOS fingers at 10 uA each, split tails and a
* 60 kohm rppd between the sources, which keeps a pair linear over +-0.4 V. Ten units take x2, five take
* the triangle and six take x1, so x2 counts twice the triangle and x1 six tenths of x2 over corners. The double
* weight on x2 halves its swing, which the second amplifier needs at slow_cold.

* x2 pair, 10 units
XMA1 x x2p sa1 sa1 sg13_lv_pmos w=40u l=0.3u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u ; bulk on source for headroom
XMA2 y x2n sa2 sa2 sg13_lv_pmos w=40u l=0.3u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u
XMA3 sa1 pb vdda vdda sg13_lv_pmos w=40u l=0.5u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u ; 100 uA
XMA4 sa2 pb vdda vdda sg13_lv_pmos w=40u l=0.5u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u
XRA sa1 sa2 vss rppd w=0.5u l=114u b=0 m=10 ; 10 units of 60 kohm

* triangle pair, 5 units, crossed
XMB1 x refn sb1 sb1 sg13_lv_pmos w=20u l=0.3u ng=5 ad=3.4p as=4.76p pd=21.7u ps=30.4u
XMB2 y refp sb2 sb2 sg13_lv_pmos w=20u l=0.3u ng=5 ad=3.4p as=4.76p pd=21.7u ps=30.4u
XMB3 sb1 pb vdda vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=3.4p as=4.76p pd=21.7u ps=30.4u ; 50 uA
XMB4 sb2 pb vdda vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=3.4p as=4.76p pd=21.7u ps=30.4u
XRB sb1 sb2 vss rppd w=0.5u l=114u b=0 m=5

* x1 pair, 6 units
XMC1 x x1p sc1 sc1 sg13_lv_pmos w=24u l=0.3u ng=6 ad=4.08p as=5.44p pd=26.0u ps=34.72u
XMC2 y x1n sc2 sc2 sg13_lv_pmos w=24u l=0.3u ng=6 ad=4.08p as=5.44p pd=26.0u ps=34.72u
XMC3 sc1 pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=5.44p pd=26.0u ps=34.72u ; 60 uA
XMC4 sc2 pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=5.44p pd=26.0u ps=34.72u
XRC sc1 sc2 vss rppd w=0.5u l=114u b=0 m=6

* fold into cascodes with resistor loads
* The sinks leave about 120 uA in each cascode, so the loads can be 2.4 kohm and still keep the first gain
* stage's tail out of triode at slow_cold. Resistor loads keep every node from the sums to q within a few
* hundred mV of its resting level, so no stage has to come back from a rail at the crossing.
XMN4 x ns vss vss sg13_lv_nmos w=26u l=0.5u ng=5 ad=5.3p as=5.3p pd=33.2u ps=33.2u ; 260 uA
XMN5 y ns vss vss sg13_lv_nmos w=26u l=0.5u ng=5 ad=5.3p as=5.3p pd=33.2u ps=33.2u
XMN6 a cg x vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMN7 b cg y vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XRLA vdda a vss rppd w=1u l=9u b=0 ; 2.4 kohm
XRLB vdda b vss rppd w=1u l=9u b=0
XC5 a vss cap_cmim w=1.5u l=1.5u ; estimated wire load, 4 fF
XC7 b vss cap_cmim w=1.5u l=1.5u

* three resistor-loaded gain stages, 300 uA each
XMS1 c a s1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS2 d b s1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS3 s1 ns vss vss sg13_lv_nmos w=30u l=0.5u ng=4 ad=5.1p as=7.65p pd=16.4u ps=24.5u
XRS1 vdda c vss rppd w=1u l=5u b=0 ; 1.35 kohm
XRS2 vdda d vss rppd w=1u l=5u b=0

XMS4 e c s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS5 f d s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS6 s2 ns vss vss sg13_lv_nmos w=30u l=0.5u ng=4 ad=5.1p as=7.65p pd=16.4u ps=24.5u
XRS3 vdda e vss rppd w=1u l=5u b=0
XRS4 vdda f vss rppd w=1u l=5u b=0

XMS7 g e s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS8 h f s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS9 s3 ns vss vss sg13_lv_nmos w=30u l=0.5u ng=4 ad=5.1p as=7.65p pd=16.4u ps=24.5u
XRS5 vdda g vss rppd w=1u l=5u b=0
XRS6 vdda h vss rppd w=1u l=5u b=0

* convert to one side through a PMOS mirror
XMS10 k h s4 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS11 q g s4 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMS12 s4 ns vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p as=6.8p pd=17.0u ps=22.7u ; 300 uA
XMS13 k k vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u
XMS14 q k vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u
XC8 q vss cap_cmim w=1.5u l=1.5u ; estimated wire load, 4 fF

* buffer to the rail, with shunt feedback
* The resistor holds q at the buffer's own threshold, so q never leaves it by more than a few hundred mV
* and the mirror's current swings p directly. Left open, q rested 0.5 V away from the threshold and
* added about 100 ps.
XMP12 p q vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u ; drives 16 flops
XMN10 p q vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u ; equal edges at slow_hot
XRF p q vss rppd w=0.5u l=5u b=0 ; 2.7 kohm
XC1 p vss cap_cmim w=2.6u l=2.6u ; estimated wire load, 10 fF

* delay CLK by a current ramp on the gates of a copy of the buffer
* The ramp charges only the gates and drains on r1, which gives about 140 ps at typical.
XMR1 ckb clk vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMR2 ckb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMR3 rs pb vdda vdda sg13_lv_pmos w=48u l=0.5u ng=12 ad=8.16p as=9.52p pd=28.1u ps=32.8u ; 120 uA, twelve tail units
XMR4 r1 ckb rs vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on while CLK is high
XMR5 r1 ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR6 r2 r1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMR7 r2 r1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR8 clkr r2 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMR9 clkr r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends rs_cmp
