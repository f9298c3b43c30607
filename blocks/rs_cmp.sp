* rs_cmp PWM comparator and clock replica

.subckt rs_cmp inp inn refp refn clk p clkr nbias vdda vss

* mirror the bias unit into the PMOS tail bias
XMN1 pb nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bias unit, 10 uA
XMP1 pb pb vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; tail reference
XC2 vdda pb cap_cmim w=16u l=16u ; 384 fF, keeps replica kicks off the tails

* compare inp against refp and inn against refn, so both pairs balance at every crossing
XMP2 ca pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=4.76p pd=27.36u ps=32.04u ; 6x, 60 uA
XMP3 cb pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=4.76p pd=27.36u ps=32.04u
XMP4 x inp ca ca sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u ; bulk on source for headroom
XMP5 y refp ca ca sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u
XMP6 y inn cb cb sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u
XMP7 x refn cb cb sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u

* load the pairs with diodes and mirror the difference into o2
XMN2 x x vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; 60 uA
XMN3 y y vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMN4 o2 x vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u ; 2x
XMN5 m y vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u ; 2x
XMP8 m m vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=14.04u ps=18.36u
XMP9 o2 m vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=14.04u ps=18.36u

* buffer o2 to the rail
XMP10 pa o2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN6 pa o2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; low threshold for the slow o2 edge
XMP11 p pa vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.43p pd=7.36u ps=9.56u ; drives 16 flops
XMN7 p pa vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC1 p vss cap_cmim w=2.6u l=2.6u ; estimated wire load, 10 fF

* delay CLK through a copy of the mirror stage and a buffer
* A tail-sized current steps into a copy of the x diode at each rising CLK edge, so the replica slows with the comparator over corners.
XMP12 cb2 clk vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMN8 cb2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMP13 rt pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=4.76p pd=27.36u ps=32.04u ; copy of XMP2, 60 uA
XMP14 xr cb2 rt vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; on while CLK is high
XMN9 xr xr vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; copy of XMN2
XMN10 r2 xr vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u ; copy of XMN4
XMP15 r2 pb vdda vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.08p as=4.76p pd=27.36u ps=32.04u ; half the pull-down
XC3 r2 vss cap_cmim w=2.5u l=2.5u ; 9 fF, centres the replica error over corners
XMP16 clkr r2 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN11 clkr r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends rs_cmp
