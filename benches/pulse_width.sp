Pulse widths of the pulse generator alone

* supply
vdda vdda 0 {vdd}

* a 16-phase source with 60 ps edges
vtap1 tsrc1 0 pulse({vdd} 0 2.3906n 60p 60p 3.0650n 6.25n)
vtap2 tsrc2 0 pulse({vdd} 0 2.7812n 60p 60p 3.0650n 6.25n)
vtap3 tsrc3 0 pulse({vdd} 0 3.1719n 60p 60p 3.0650n 6.25n)
vtap4 tsrc4 0 pulse({vdd} 0 3.5625n 60p 60p 3.0650n 6.25n)
vtap5 tsrc5 0 pulse({vdd} 0 3.9531n 60p 60p 3.0650n 6.25n)
vtap6 tsrc6 0 pulse({vdd} 0 4.3438n 60p 60p 3.0650n 6.25n)
vtap7 tsrc7 0 pulse({vdd} 0 4.7344n 60p 60p 3.0650n 6.25n)
vtap8 tsrc8 0 pulse({vdd} 0 5.1250n 60p 60p 3.0650n 6.25n)
vtap9 tsrc9 0 pulse({vdd} 0 5.5156n 60p 60p 3.0650n 6.25n)
vtap10 tsrc10 0 pulse({vdd} 0 5.9062n 60p 60p 3.0650n 6.25n)
vtap11 tsrc11 0 pulse({vdd} 0 6.2969n 60p 60p 3.0650n 6.25n)
vtap12 tsrc12 0 pulse({vdd} 0 6.6875n 60p 60p 3.0650n 6.25n)
vtap13 tsrc13 0 pulse({vdd} 0 7.0781n 60p 60p 3.0650n 6.25n)
vtap14 tsrc14 0 pulse({vdd} 0 7.4688n 60p 60p 3.0650n 6.25n)
vtap15 tsrc15 0 pulse({vdd} 0 7.8594n 60p 60p 3.0650n 6.25n)
vtap16 tsrc16 0 pulse({vdd} 0 8.2500n 60p 60p 3.0650n 6.25n)

* one generator for each code with its own tap buffers, q held at the supply, outputs driving the devices
* of a switch pair that steers 50 uA
vq1_1 q1_1 0 0
vq1_2 q1_2 0 0
vq1_3 q1_3 0 0
vq1_4 q1_4 0 0
vq1_5 q1_5 0 0
vq1_6 q1_6 0 0
vq1_7 q1_7 0 0
vq1_8 q1_8 0 {vdd}
vq1_9 q1_9 0 0
vq1_10 q1_10 0 0
vq1_11 q1_11 0 0
vq1_12 q1_12 0 0
vq1_13 q1_13 0 0
vq1_14 q1_14 0 0
vq1_15 q1_15 0 0
vq1_16 q1_16 0 0
* taps of code 1, each from the source through a buffer sized as the delay line's tap buffer
xtap1_1p tapb1_1 tsrc1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_1n tapb1_1 tsrc1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_2p tapb1_2 tsrc2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_2n tapb1_2 tsrc2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_3p tapb1_3 tsrc3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_3n tapb1_3 tsrc3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_4p tapb1_4 tsrc4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_4n tapb1_4 tsrc4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_5p tapb1_5 tsrc5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_5n tapb1_5 tsrc5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_6p tapb1_6 tsrc6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_6n tapb1_6 tsrc6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_7p tapb1_7 tsrc7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_7n tapb1_7 tsrc7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_8p tapb1_8 tsrc8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_8n tapb1_8 tsrc8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_9p tapb1_9 tsrc9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_9n tapb1_9 tsrc9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_10p tapb1_10 tsrc10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_10n tapb1_10 tsrc10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_11p tapb1_11 tsrc11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_11n tapb1_11 tsrc11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_12p tapb1_12 tsrc12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_12n tapb1_12 tsrc12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_13p tapb1_13 tsrc13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_13n tapb1_13 tsrc13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_14p tapb1_14 tsrc14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_14n tapb1_14 tsrc14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_15p tapb1_15 tsrc15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_15n tapb1_15 tsrc15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap1_16p tapb1_16 tsrc16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap1_16n tapb1_16 tsrc16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp1 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 q1_16 tapb1_1 tapb1_2 tapb1_3 tapb1_4 tapb1_5 tapb1_6 tapb1_7 tapb1_8 tapb1_9 tapb1_10 tapb1_11 tapb1_12 tapb1_13 tapb1_14 tapb1_15 tapb1_16 pq1 pqb1 vdda 0 rs_pulse
xsw1p drain1 pq1 dsrc1 dsrc1 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xsw1n drain1 pqb1 dsrc1 dsrc1 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc1 vdda dsrc1 50u
rsrc1 vdda dsrc1 20meg

vq8_1 q8_1 0 0
vq8_2 q8_2 0 0
vq8_3 q8_3 0 0
vq8_4 q8_4 0 0
vq8_5 q8_5 0 {vdd}
vq8_6 q8_6 0 {vdd}
vq8_7 q8_7 0 {vdd}
vq8_8 q8_8 0 {vdd}
vq8_9 q8_9 0 {vdd}
vq8_10 q8_10 0 {vdd}
vq8_11 q8_11 0 {vdd}
vq8_12 q8_12 0 {vdd}
vq8_13 q8_13 0 0
vq8_14 q8_14 0 0
vq8_15 q8_15 0 0
vq8_16 q8_16 0 0
* taps of code 8, each from the source through a buffer sized as the delay line's tap buffer
xtap8_1p tapb8_1 tsrc1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_1n tapb8_1 tsrc1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_2p tapb8_2 tsrc2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_2n tapb8_2 tsrc2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_3p tapb8_3 tsrc3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_3n tapb8_3 tsrc3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_4p tapb8_4 tsrc4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_4n tapb8_4 tsrc4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_5p tapb8_5 tsrc5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_5n tapb8_5 tsrc5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_6p tapb8_6 tsrc6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_6n tapb8_6 tsrc6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_7p tapb8_7 tsrc7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_7n tapb8_7 tsrc7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_8p tapb8_8 tsrc8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_8n tapb8_8 tsrc8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_9p tapb8_9 tsrc9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_9n tapb8_9 tsrc9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_10p tapb8_10 tsrc10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_10n tapb8_10 tsrc10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_11p tapb8_11 tsrc11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_11n tapb8_11 tsrc11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_12p tapb8_12 tsrc12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_12n tapb8_12 tsrc12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_13p tapb8_13 tsrc13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_13n tapb8_13 tsrc13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_14p tapb8_14 tsrc14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_14n tapb8_14 tsrc14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_15p tapb8_15 tsrc15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_15n tapb8_15 tsrc15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap8_16p tapb8_16 tsrc16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap8_16n tapb8_16 tsrc16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp8 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 q8_8 q8_9 q8_10 q8_11 q8_12 q8_13 q8_14 q8_15 q8_16 tapb8_1 tapb8_2 tapb8_3 tapb8_4 tapb8_5 tapb8_6 tapb8_7 tapb8_8 tapb8_9 tapb8_10 tapb8_11 tapb8_12 tapb8_13 tapb8_14 tapb8_15 tapb8_16 pq8 pqb8 vdda 0 rs_pulse
xsw8p drain8 pq8 dsrc8 dsrc8 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xsw8n drain8 pqb8 dsrc8 dsrc8 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc8 vdda dsrc8 50u
rsrc8 vdda dsrc8 20meg

vq15_1 q15_1 0 {vdd}
vq15_2 q15_2 0 {vdd}
vq15_3 q15_3 0 {vdd}
vq15_4 q15_4 0 {vdd}
vq15_5 q15_5 0 {vdd}
vq15_6 q15_6 0 {vdd}
vq15_7 q15_7 0 {vdd}
vq15_8 q15_8 0 {vdd}
vq15_9 q15_9 0 {vdd}
vq15_10 q15_10 0 {vdd}
vq15_11 q15_11 0 {vdd}
vq15_12 q15_12 0 {vdd}
vq15_13 q15_13 0 {vdd}
vq15_14 q15_14 0 {vdd}
vq15_15 q15_15 0 {vdd}
vq15_16 q15_16 0 0
* taps of code 15, each from the source through a buffer sized as the delay line's tap buffer
xtap15_1p tapb15_1 tsrc1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_1n tapb15_1 tsrc1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_2p tapb15_2 tsrc2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_2n tapb15_2 tsrc2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_3p tapb15_3 tsrc3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_3n tapb15_3 tsrc3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_4p tapb15_4 tsrc4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_4n tapb15_4 tsrc4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_5p tapb15_5 tsrc5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_5n tapb15_5 tsrc5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_6p tapb15_6 tsrc6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_6n tapb15_6 tsrc6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_7p tapb15_7 tsrc7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_7n tapb15_7 tsrc7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_8p tapb15_8 tsrc8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_8n tapb15_8 tsrc8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_9p tapb15_9 tsrc9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_9n tapb15_9 tsrc9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_10p tapb15_10 tsrc10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_10n tapb15_10 tsrc10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_11p tapb15_11 tsrc11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_11n tapb15_11 tsrc11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_12p tapb15_12 tsrc12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_12n tapb15_12 tsrc12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_13p tapb15_13 tsrc13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_13n tapb15_13 tsrc13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_14p tapb15_14 tsrc14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_14n tapb15_14 tsrc14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_15p tapb15_15 tsrc15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_15n tapb15_15 tsrc15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtap15_16p tapb15_16 tsrc16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xtap15_16n tapb15_16 tsrc16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xp15 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 q15_8 q15_9 q15_10 q15_11 q15_12 q15_13 q15_14 q15_15 q15_16 tapb15_1 tapb15_2 tapb15_3 tapb15_4 tapb15_5 tapb15_6 tapb15_7 tapb15_8 tapb15_9 tapb15_10 tapb15_11 tapb15_12 tapb15_13 tapb15_14 tapb15_15 tapb15_16 pq15 pqb15 vdda 0 rs_pulse
xsw15p drain15 pq15 dsrc15 dsrc15 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xsw15n drain15 pqb15 dsrc15 dsrc15 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc15 vdda dsrc15 50u
rsrc15 vdda dsrc15 20meg

* switch drains at the summing nodes, about VCM - 0.2 V
vdrain1 drain1 0 {vdd/2-0.2}
vdrain8 drain8 0 {vdd/2-0.2}
vdrain15 drain15 0 {vdd/2-0.2}

.ic v(xp1.lq)=0 v(xp1.lqb)={vdd} v(xp1.sn)={vdd} v(xp1.rn)={vdd} v(xp8.lq)=0 v(xp8.lqb)={vdd} v(xp8.sn)={vdd} v(xp8.rn)={vdd} v(xp15.lq)=0 v(xp15.lqb)={vdd} v(xp15.sn)={vdd} v(xp15.rn)={vdd}

.control
set num_threads=1
save v(pq1) v(pq8) v(pq15) v(vdda)
tran 10p 28n uic

* pq high time from the third period on, at half the supply
let half = 0.5*v(vdda)[0]
let tap = 6.25e-9/16
meas tran r1 when v(pq1)=$&half rise=1 from=15n
meas tran f1 when v(pq1)=$&half fall=1 from=$&r1
meas tran r8 when v(pq8)=$&half rise=1 from=15n
meas tran f8 when v(pq8)=$&half fall=1 from=$&r8
meas tran f15 when v(pq15)=$&half fall=1 from=15n
meas tran r15 when v(pq15)=$&half rise=1 from=$&f15
let width_1 = (f1 - r1)/tap
let width_8 = (f8 - r8)/tap
let width_15 = 16 - (r15 - f15)/tap

* worst distance of the three widths from their codes
let err_taps = max(abs(width_1 - 1), max(abs(width_8 - 8), abs(width_15 - 15)))
print width_1 width_8 width_15 err_taps
.endc
.end
