* Second integrator amplifier

.subckt rs_ota2 inp inn outp outn vocm nbias vdda vss

* mirror the bias unit
xunit_tail1 tailbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA unit, 11 uA at this drain voltage
xunit_tail2 tailbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xunit_load1 loadbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xunit_load2 loadbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtailref tailbias tailbias vdda vdda sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 1.1 uA/um sets the tails' low VDSAT
xloadref loadbias loadbias loadsrc vdda sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xrloadref vdda loadsrc vss rppd w=1u l=19.18u b=0 ; 5 kohm, 0.1 V

* Hold the tail gate, as in rs_ota1, against the integrator's common-mode path.
xbypass vss tailbias vss vss sg13_lv_nmos w=40u l=10u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; 4 pF

* input stage
xtail tail tailbias vdda vdda sg13_lv_pmos w=200u l=0.3u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u ; 0.22 mA
xinp midp inp tail tail sg13_lv_pmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u ; small, its gate cap lags the Rz feedback
xinn midn inn tail tail sg13_lv_pmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xloadp midp cmfb degenp vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u ; 3 x cmfb diode
xloadn midn cmfb degenn vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xrdegenp degenp vss vss rppd w=3u l=9.066u b=0 ; 800 ohm
xrdegenn degenn vss vss rppd w=3u l=9.066u b=0

* output stage
xdrivep outp midp vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u ; long for gain, VGS sets midp
xdriven outn midn vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xsourcep outp loadbias sourcesp vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; 12 x loadref, 0.25 mA
xsourcen outn loadbias sourcesn vdda sg13_lv_pmos w=60u l=0.5u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xrsourcep vdda sourcesp vss rppd w=12u l=19.18u b=0 ; 420 ohm
xrsourcen vdda sourcesn vss rppd w=12u l=19.18u b=0

* Miller compensation
xrzerop midp zerop vss rppd w=2u l=5.953u b=0 ; 800 ohm, zero into the left half plane
xrzeron midn zeron vss rppd w=2u l=5.953u b=0
xccp zerop outp cap_cmim w=21u l=21u ; 0.66 pF, for a crossover near 250 MHz at the integrator's high feedback factor, 63 deg fast and hot at 1.08 V
xccn zeron outn cap_cmim w=21u l=21u

* common-mode feedback
xrsensep outp sense vss rppd w=0.5u l=155.4u b=0 ; 80 kohm
xrsensen outn sense vss rppd w=0.5u l=155.4u b=0
xcsensep sense outp cap_cmim w=8.112u l=8.112u ; 100 fF
xcsensen sense outn cap_cmim w=8.112u l=8.112u
xcmtail cmtail tailbias vdda vdda sg13_lv_pmos w=65u l=0.3u ng=13 ad=13.1p as=13.1p pd=75.24u ps=75.24u ; 70 uA
xcmsense cmfb sense cmtail cmtail sg13_lv_pmos w=30u l=0.3u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xcmref dump vocm cmtail cmtail sg13_lv_pmos w=30u l=0.3u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xcmfb cmfb cmfb cmfbsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdump dump dump dumpsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; balances the CMFB pair
xrcmfb cmfbsrc vss vss rppd w=1u l=9.066u b=0 ; 2.4 kohm, 3 x the load resistors
xrdump dumpsrc vss vss rppd w=1u l=9.066u b=0
.ends
