* First integrator amplifier

.subckt rs_ota1 inp inn outp outn vocm nbias vdda vss

* mirror the bias unit
xunit_tail1 tailbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA unit, 11 uA at this drain voltage
xunit_tail2 tailbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xunit_load1 loadbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xunit_load2 loadbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtailref tailbias tailbias vdda vdda sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 1.1 uA/um sets the tails' low VDSAT
xloadref loadbias loadbias loadsrc vdda sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xrloadref vdda loadsrc vss rppd w=1u l=19.18u b=0 ; 5 kohm, 0.1 V

* Hold the tail gate with 4 pF. Without it the tail's Cgd turns input common mode into tail current, and the
* integrator's own common-mode path through C1 grows a loop gain above one near 8 MHz.
xbypass vss tailbias vss vss sg13_lv_nmos w=40u l=10u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* input stage
xtail tail tailbias vdda vdda sg13_lv_pmos w=460u l=0.3u ng=92 ad=87.4p as=88.9p pd=495u ps=505.6u ; 0.5 mA
xinp midp inp tail tail sg13_lv_pmos w=240u l=0.4u ng=48 ad=45.6p as=47.1p pd=258.2u ps=268.8u ; near weak inversion for VSG, area for 1/f noise
xinn midn inn tail tail sg13_lv_pmos w=240u l=0.4u ng=48 ad=45.6p as=47.1p pd=258.2u ps=268.8u
xloadp midp cmfb degenp vss sg13_lv_nmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u ; 5 x cmfb diode
xloadn midn cmfb degenn vss sg13_lv_nmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xrdegenp degenp vss vss rppd w=5u l=9.066u b=0 ; 480 ohm, 0.12 V, keeps the load noise low
xrdegenn degenn vss vss rppd w=5u l=9.066u b=0

* output stage
xdrivep outp midp vss vss sg13_lv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; long for gain, VGS sets midp
xdriven outn midn vss vss sg13_lv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xsourcep outp loadbias sourcesp vdda sg13_lv_pmos w=90u l=0.5u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u ; 18 x loadref, 0.37 mA
xsourcen outn loadbias sourcesn vdda sg13_lv_pmos w=90u l=0.5u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u
xrsourcep vdda sourcesp vss rppd w=18u l=19.18u b=0 ; 280 ohm
xrsourcen vdda sourcesn vss rppd w=18u l=19.18u b=0

* Miller compensation
xrzerop midp zerop vss rppd w=2u l=2.84u b=0 ; 400 ohm, zero into the left half plane
xrzeron midn zeron vss rppd w=2u l=2.84u b=0
xccp zerop outp cap_cmim w=32u l=32u ; 1.54 pF, common-mode margin at fast, hot and 1.08 V
xccn zeron outn cap_cmim w=32u l=32u

* common-mode feedback
xrsensep outp sense vss rppd w=0.5u l=155.4u b=0 ; 80 kohm
xrsensen outn sense vss rppd w=0.5u l=155.4u b=0
xcsensep sense outp cap_cmim w=8.112u l=8.112u ; 100 fF
xcsensen sense outn cap_cmim w=8.112u l=8.112u
xcmtail cmtail tailbias vdda vdda sg13_lv_pmos w=95u l=0.3u ng=19 ad=18.8p as=18.8p pd=107.5u ps=107.5u ; 0.1 mA
xcmsense cmfb sense cmtail cmtail sg13_lv_pmos w=50u l=0.3u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; same density as the input pair
xcmref dump vocm cmtail cmtail sg13_lv_pmos w=50u l=0.3u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xcmfb cmfb cmfb cmfbsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdump dump dump dumpsrc vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; balances the CMFB pair
xrcmfb cmfbsrc vss vss rppd w=1u l=9.066u b=0 ; 2.4 kohm, 5 x the load resistors
xrdump dumpsrc vss vss rppd w=1u l=9.066u b=0
.ends
