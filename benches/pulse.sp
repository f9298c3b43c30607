Pulse generator widths from ideal taps

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* taps from ideal sources through 50 ohm, 60 ps edges
vtap1 tsrc1 0 pulse(0 {vdd} 2.3906n 60p 60p 3.0650n 6.25n)
rtap1 tsrc1 tapb1 50
vtap2 tsrc2 0 pulse(0 {vdd} 2.7812n 60p 60p 3.0650n 6.25n)
rtap2 tsrc2 tapb2 50
vtap3 tsrc3 0 pulse(0 {vdd} 3.1719n 60p 60p 3.0650n 6.25n)
rtap3 tsrc3 tapb3 50
vtap4 tsrc4 0 pulse(0 {vdd} 3.5625n 60p 60p 3.0650n 6.25n)
rtap4 tsrc4 tapb4 50
vtap5 tsrc5 0 pulse(0 {vdd} 3.9531n 60p 60p 3.0650n 6.25n)
rtap5 tsrc5 tapb5 50
vtap6 tsrc6 0 pulse(0 {vdd} 4.3438n 60p 60p 3.0650n 6.25n)
rtap6 tsrc6 tapb6 50
vtap7 tsrc7 0 pulse(0 {vdd} 4.7344n 60p 60p 3.0650n 6.25n)
rtap7 tsrc7 tapb7 50
vtap8 tsrc8 0 pulse(0 {vdd} 5.1250n 60p 60p 3.0650n 6.25n)
rtap8 tsrc8 tapb8 50
vtap9 tsrc9 0 pulse(0 {vdd} 5.5156n 60p 60p 3.0650n 6.25n)
rtap9 tsrc9 tapb9 50
vtap10 tsrc10 0 pulse(0 {vdd} 5.9062n 60p 60p 3.0650n 6.25n)
rtap10 tsrc10 tapb10 50
vtap11 tsrc11 0 pulse(0 {vdd} 6.2969n 60p 60p 3.0650n 6.25n)
rtap11 tsrc11 tapb11 50
vtap12 tsrc12 0 pulse(0 {vdd} 6.6875n 60p 60p 3.0650n 6.25n)
rtap12 tsrc12 tapb12 50
vtap13 tsrc13 0 pulse(0 {vdd} 7.0781n 60p 60p 3.0650n 6.25n)
rtap13 tsrc13 tapb13 50
vtap14 tsrc14 0 pulse(0 {vdd} 7.4688n 60p 60p 3.0650n 6.25n)
rtap14 tsrc14 tapb14 50
vtap15 tsrc15 0 pulse(0 {vdd} 7.8594n 60p 60p 3.0650n 6.25n)
rtap15 tsrc15 tapb15 50
vtap16 tsrc16 0 pulse(0 {vdd} 8.2500n 60p 60p 3.0650n 6.25n)
rtap16 tsrc16 tapb16 50

* one pulse generator per code, q held by sources at VDDD, outputs loaded with the switch pair gates (estimated)
vq0_1 q0_1 0 0
vq0_2 q0_2 0 0
vq0_3 q0_3 0 0
vq0_4 q0_4 0 0
vq0_5 q0_5 0 0
vq0_6 q0_6 0 0
vq0_7 q0_7 0 0
vq0_8 q0_8 0 0
vq0_9 q0_9 0 0
vq0_10 q0_10 0 0
vq0_11 q0_11 0 0
vq0_12 q0_12 0 0
vq0_13 q0_13 0 0
vq0_14 q0_14 0 0
vq0_15 q0_15 0 0
vq0_16 q0_16 0 0
xp0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13 q0_14 q0_15 q0_16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq0 pqb0 vdda 0 rs_pulse
cl0a pq0 0 30f
cl0b pqb0 0 30f
vq1_1 q1_1 0 0
vq1_2 q1_2 0 0
vq1_3 q1_3 0 0
vq1_4 q1_4 0 0
vq1_5 q1_5 0 0
vq1_6 q1_6 0 0
vq1_7 q1_7 0 0
vq1_8 q1_8 0 {vddd}
vq1_9 q1_9 0 0
vq1_10 q1_10 0 0
vq1_11 q1_11 0 0
vq1_12 q1_12 0 0
vq1_13 q1_13 0 0
vq1_14 q1_14 0 0
vq1_15 q1_15 0 0
vq1_16 q1_16 0 0
xp1 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 q1_16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq1 pqb1 vdda 0 rs_pulse
cl1a pq1 0 30f
cl1b pqb1 0 30f
vq8_1 q8_1 0 0
vq8_2 q8_2 0 0
vq8_3 q8_3 0 0
vq8_4 q8_4 0 0
vq8_5 q8_5 0 {vddd}
vq8_6 q8_6 0 {vddd}
vq8_7 q8_7 0 {vddd}
vq8_8 q8_8 0 {vddd}
vq8_9 q8_9 0 {vddd}
vq8_10 q8_10 0 {vddd}
vq8_11 q8_11 0 {vddd}
vq8_12 q8_12 0 {vddd}
vq8_13 q8_13 0 0
vq8_14 q8_14 0 0
vq8_15 q8_15 0 0
vq8_16 q8_16 0 0
xp8 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 q8_8 q8_9 q8_10 q8_11 q8_12 q8_13 q8_14 q8_15 q8_16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq8 pqb8 vdda 0 rs_pulse
cl8a pq8 0 30f
cl8b pqb8 0 30f
vq15_1 q15_1 0 {vddd}
vq15_2 q15_2 0 {vddd}
vq15_3 q15_3 0 {vddd}
vq15_4 q15_4 0 {vddd}
vq15_5 q15_5 0 {vddd}
vq15_6 q15_6 0 {vddd}
vq15_7 q15_7 0 {vddd}
vq15_8 q15_8 0 {vddd}
vq15_9 q15_9 0 {vddd}
vq15_10 q15_10 0 {vddd}
vq15_11 q15_11 0 {vddd}
vq15_12 q15_12 0 {vddd}
vq15_13 q15_13 0 {vddd}
vq15_14 q15_14 0 {vddd}
vq15_15 q15_15 0 {vddd}
vq15_16 q15_16 0 0
xp15 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 q15_8 q15_9 q15_10 q15_11 q15_12 q15_13 q15_14 q15_15 q15_16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq15 pqb15 vdda 0 rs_pulse
cl15a pq15 0 30f
cl15b pqb15 0 30f
vq16_1 q16_1 0 {vddd}
vq16_2 q16_2 0 {vddd}
vq16_3 q16_3 0 {vddd}
vq16_4 q16_4 0 {vddd}
vq16_5 q16_5 0 {vddd}
vq16_6 q16_6 0 {vddd}
vq16_7 q16_7 0 {vddd}
vq16_8 q16_8 0 {vddd}
vq16_9 q16_9 0 {vddd}
vq16_10 q16_10 0 {vddd}
vq16_11 q16_11 0 {vddd}
vq16_12 q16_12 0 {vddd}
vq16_13 q16_13 0 {vddd}
vq16_14 q16_14 0 {vddd}
vq16_15 q16_15 0 {vddd}
vq16_16 q16_16 0 {vddd}
xp16 q16_1 q16_2 q16_3 q16_4 q16_5 q16_6 q16_7 q16_8 q16_9 q16_10 q16_11 q16_12 q16_13 q16_14 q16_15 q16_16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq16 pqb16 vdda 0 rs_pulse
cl16a pq16 0 30f
cl16b pqb16 0 30f

.ic v(xp0.lq)=0 v(xp0.lqb)={vdd} v(xp0.sn)={vdd} v(xp0.rn)={vdd} v(xp1.lq)=0 v(xp1.lqb)={vdd} v(xp1.sn)={vdd} v(xp1.rn)={vdd} v(xp8.lq)=0 v(xp8.lqb)={vdd} v(xp8.sn)={vdd} v(xp8.rn)={vdd} v(xp15.lq)=0 v(xp15.lqb)={vdd} v(xp15.sn)={vdd} v(xp15.rn)={vdd} v(xp16.lq)=0 v(xp16.lqb)={vdd} v(xp16.sn)={vdd} v(xp16.rn)={vdd}

.control
set num_threads=1
tran 10p 28n uic
let half = 0.5*v(vdda)[0]
let tap = 6.25e-9/16
meas tran r1 when v(pq1)=v(pqb1) rise=1 from=15n
meas tran f1 when v(pq1)=v(pqb1) fall=1 from=15n
meas tran r8 when v(pq8)=v(pqb8) rise=1 from=15n
meas tran f8 when v(pq8)=v(pqb8) fall=1 from=15n
meas tran r15 when v(pq15)=v(pqb15) rise=1 from=15n
meas tran f15 when v(pq15)=v(pqb15) fall=1 from=15n
let w1 = (f1-r1)/tap
let w8 = (f8-r8)/tap
let w15 = 16-(r15-f15)/tap
meas tran hi0 avg v(pq0) from=15n to=21.25n
meas tran hi16 avg v(pq16) from=15n to=21.25n
let w0 = 16*hi0/half/2
let w16 = 16*hi16/half/2
* gap between the last set pulse and the first reset pulse at taps 10 and 11, and the reverse at taps 2 and 3
meas tran e11 when v(xp1.pl10)=$&half fall=1 from=15n
let gfrom = e11 - 0.2*tap
meas tran s11 when v(xp1.pl11)=$&half rise=1 from=$&gfrom
meas tran e3 when v(xp1.pl2)=$&half fall=1 from=15n
let gfrom = e3 - 0.2*tap
meas tran s3 when v(xp1.pl3)=$&half rise=1 from=$&gfrom
let gap11 = (s11-e11)*1e12
let gap3 = (s3-e3)*1e12

* switch gate crossings at both edges of code 8, in volts, and their place against the rising gate
meas tran pcross when v(pq8)=v(pqb8) cross=1 from=15n
meas tran pcross2 when v(pq8)=v(pqb8) cross=2 from=15n
meas tran vcross1 find v(pq8) at=$&pcross
meas tran vcross2 find v(pq8) at=$&pcross2
let cross_v = max(vcross1, vcross2)
meas tran pr8 when v(pq8)=$&half rise=1 from=15n
let cross_ps = (pcross - pr8)*1e12
meas tran ia avg i(vdda) from=15n to=21.25n
let idd_ma = -ia*1e3/5
print w0 w1 w8 w15 w16 gap11 gap3 cross_ps cross_v idd_ma
.endc
.end
