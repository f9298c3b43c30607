Pulse widths of the pulse generator alone

* tap spacing, first tap and the supplies
.param tap=390.625p toff=1n
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vddd}

* one wave of the line a period, tap k rising at toff + (k-1) tap
vts1 ts1 0 pulse({vdd} 0 {toff+0*tap} 150p 150p 2.975n 6.25n)
vts2 ts2 0 pulse({vdd} 0 {toff+1*tap} 150p 150p 2.975n 6.25n)
vts3 ts3 0 pulse({vdd} 0 {toff+2*tap} 150p 150p 2.975n 6.25n)
vts4 ts4 0 pulse({vdd} 0 {toff+3*tap} 150p 150p 2.975n 6.25n)
vts5 ts5 0 pulse({vdd} 0 {toff+4*tap} 150p 150p 2.975n 6.25n)
vts6 ts6 0 pulse({vdd} 0 {toff+5*tap} 150p 150p 2.975n 6.25n)
vts7 ts7 0 pulse({vdd} 0 {toff+6*tap} 150p 150p 2.975n 6.25n)
vts8 ts8 0 pulse({vdd} 0 {toff+7*tap} 150p 150p 2.975n 6.25n)
vts9 ts9 0 pulse({vdd} 0 {toff+8*tap} 150p 150p 2.975n 6.25n)
vts10 ts10 0 pulse({vdd} 0 {toff+9*tap} 150p 150p 2.975n 6.25n)
vts11 ts11 0 pulse({vdd} 0 {toff+10*tap} 150p 150p 2.975n 6.25n)
vts12 ts12 0 pulse({vdd} 0 {toff+11*tap} 150p 150p 2.975n 6.25n)
vts13 ts13 0 pulse({vdd} 0 {toff+12*tap} 150p 150p 2.975n 6.25n)
vts14 ts14 0 pulse({vdd} 0 {toff+13*tap} 150p 150p 2.975n 6.25n)
vts15 ts15 0 pulse({vdd} 0 {toff+14*tap} 150p 150p 2.975n 6.25n)
vts16 ts16 0 pulse({vdd} 0 {toff+15*tap} 150p 150p 2.975n 6.25n)
vts17 ts17 0 pulse({vdd} 0 {toff+16*tap} 150p 150p 2.975n 6.25n)

* code 1: set on pulse 8, reset on pulse 9
* taps through copies of the line's tap buffer with 10 fF of wiring
Xtp1_1 t1_1 ts1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_1 t1_1 ts1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_1 t1_1 0 10f
Xtp1_2 t1_2 ts2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_2 t1_2 ts2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_2 t1_2 0 10f
Xtp1_3 t1_3 ts3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_3 t1_3 ts3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_3 t1_3 0 10f
Xtp1_4 t1_4 ts4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_4 t1_4 ts4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_4 t1_4 0 10f
Xtp1_5 t1_5 ts5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_5 t1_5 ts5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_5 t1_5 0 10f
Xtp1_6 t1_6 ts6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_6 t1_6 ts6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_6 t1_6 0 10f
Xtp1_7 t1_7 ts7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_7 t1_7 ts7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_7 t1_7 0 10f
Xtp1_8 t1_8 ts8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_8 t1_8 ts8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_8 t1_8 0 10f
Xtp1_9 t1_9 ts9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_9 t1_9 ts9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_9 t1_9 0 10f
Xtp1_10 t1_10 ts10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_10 t1_10 ts10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_10 t1_10 0 10f
Xtp1_11 t1_11 ts11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_11 t1_11 ts11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_11 t1_11 0 10f
Xtp1_12 t1_12 ts12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_12 t1_12 ts12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_12 t1_12 0 10f
Xtp1_13 t1_13 ts13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_13 t1_13 ts13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_13 t1_13 0 10f
Xtp1_14 t1_14 ts14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_14 t1_14 ts14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_14 t1_14 0 10f
Xtp1_15 t1_15 ts15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_15 t1_15 ts15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_15 t1_15 0 10f
Xtp1_16 t1_16 ts16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_16 t1_16 ts16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_16 t1_16 0 10f
Xtp1_17 t1_17 ts17 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn1_17 t1_17 ts17 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1_17 t1_17 0 10f
* q held through copies of the capture flop's VDDD output inverter
vqs1_1 qs1_1 0 {1*vddd}
Xqp1_1 q1_1 qs1_1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_1 q1_1 qs1_1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_2 qs1_2 0 {1*vddd}
Xqp1_2 q1_2 qs1_2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_2 q1_2 qs1_2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_3 qs1_3 0 {1*vddd}
Xqp1_3 q1_3 qs1_3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_3 q1_3 qs1_3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_4 qs1_4 0 {1*vddd}
Xqp1_4 q1_4 qs1_4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_4 q1_4 qs1_4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_5 qs1_5 0 {1*vddd}
Xqp1_5 q1_5 qs1_5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_5 q1_5 qs1_5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_6 qs1_6 0 {1*vddd}
Xqp1_6 q1_6 qs1_6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_6 q1_6 qs1_6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_7 qs1_7 0 {1*vddd}
Xqp1_7 q1_7 qs1_7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_7 q1_7 qs1_7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_8 qs1_8 0 {0*vddd}
Xqp1_8 q1_8 qs1_8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_8 q1_8 qs1_8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_9 qs1_9 0 {1*vddd}
Xqp1_9 q1_9 qs1_9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_9 q1_9 qs1_9 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_10 qs1_10 0 {1*vddd}
Xqp1_10 q1_10 qs1_10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_10 q1_10 qs1_10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_11 qs1_11 0 {1*vddd}
Xqp1_11 q1_11 qs1_11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_11 q1_11 qs1_11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_12 qs1_12 0 {1*vddd}
Xqp1_12 q1_12 qs1_12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_12 q1_12 qs1_12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_13 qs1_13 0 {1*vddd}
Xqp1_13 q1_13 qs1_13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_13 q1_13 qs1_13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_14 qs1_14 0 {1*vddd}
Xqp1_14 q1_14 qs1_14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_14 q1_14 qs1_14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_15 qs1_15 0 {1*vddd}
Xqp1_15 q1_15 qs1_15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_15 q1_15 qs1_15 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs1_16 qs1_16 0 {1*vddd}
Xqp1_16 q1_16 qs1_16 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1_16 q1_16 qs1_16 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the generator into a switch pair steering 50 uA
xp1 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 q1_16 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 pq1 pqb1 vdda 0 rs_pulse
Xsp1 d1 pq1 src1 src1 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
Xsn1 d1 pqb1 src1 src1 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc1 vdda src1 50u
rsrc1 vdda src1 20meg
vd1 d1 0 {vdd/2-0.2}

* code 8: set on pulse 5, reset on pulse 13
* taps through copies of the line's tap buffer with 10 fF of wiring
Xtp8_1 t8_1 ts1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_1 t8_1 ts1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_1 t8_1 0 10f
Xtp8_2 t8_2 ts2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_2 t8_2 ts2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_2 t8_2 0 10f
Xtp8_3 t8_3 ts3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_3 t8_3 ts3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_3 t8_3 0 10f
Xtp8_4 t8_4 ts4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_4 t8_4 ts4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_4 t8_4 0 10f
Xtp8_5 t8_5 ts5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_5 t8_5 ts5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_5 t8_5 0 10f
Xtp8_6 t8_6 ts6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_6 t8_6 ts6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_6 t8_6 0 10f
Xtp8_7 t8_7 ts7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_7 t8_7 ts7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_7 t8_7 0 10f
Xtp8_8 t8_8 ts8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_8 t8_8 ts8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_8 t8_8 0 10f
Xtp8_9 t8_9 ts9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_9 t8_9 ts9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_9 t8_9 0 10f
Xtp8_10 t8_10 ts10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_10 t8_10 ts10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_10 t8_10 0 10f
Xtp8_11 t8_11 ts11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_11 t8_11 ts11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_11 t8_11 0 10f
Xtp8_12 t8_12 ts12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_12 t8_12 ts12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_12 t8_12 0 10f
Xtp8_13 t8_13 ts13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_13 t8_13 ts13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_13 t8_13 0 10f
Xtp8_14 t8_14 ts14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_14 t8_14 ts14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_14 t8_14 0 10f
Xtp8_15 t8_15 ts15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_15 t8_15 ts15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_15 t8_15 0 10f
Xtp8_16 t8_16 ts16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_16 t8_16 ts16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_16 t8_16 0 10f
Xtp8_17 t8_17 ts17 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn8_17 t8_17 ts17 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8_17 t8_17 0 10f
* q held through copies of the capture flop's VDDD output inverter
vqs8_1 qs8_1 0 {1*vddd}
Xqp8_1 q8_1 qs8_1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_1 q8_1 qs8_1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_2 qs8_2 0 {1*vddd}
Xqp8_2 q8_2 qs8_2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_2 q8_2 qs8_2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_3 qs8_3 0 {1*vddd}
Xqp8_3 q8_3 qs8_3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_3 q8_3 qs8_3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_4 qs8_4 0 {1*vddd}
Xqp8_4 q8_4 qs8_4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_4 q8_4 qs8_4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_5 qs8_5 0 {0*vddd}
Xqp8_5 q8_5 qs8_5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_5 q8_5 qs8_5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_6 qs8_6 0 {0*vddd}
Xqp8_6 q8_6 qs8_6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_6 q8_6 qs8_6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_7 qs8_7 0 {0*vddd}
Xqp8_7 q8_7 qs8_7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_7 q8_7 qs8_7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_8 qs8_8 0 {0*vddd}
Xqp8_8 q8_8 qs8_8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_8 q8_8 qs8_8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_9 qs8_9 0 {0*vddd}
Xqp8_9 q8_9 qs8_9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_9 q8_9 qs8_9 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_10 qs8_10 0 {0*vddd}
Xqp8_10 q8_10 qs8_10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_10 q8_10 qs8_10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_11 qs8_11 0 {0*vddd}
Xqp8_11 q8_11 qs8_11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_11 q8_11 qs8_11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_12 qs8_12 0 {0*vddd}
Xqp8_12 q8_12 qs8_12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_12 q8_12 qs8_12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_13 qs8_13 0 {1*vddd}
Xqp8_13 q8_13 qs8_13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_13 q8_13 qs8_13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_14 qs8_14 0 {1*vddd}
Xqp8_14 q8_14 qs8_14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_14 q8_14 qs8_14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_15 qs8_15 0 {1*vddd}
Xqp8_15 q8_15 qs8_15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_15 q8_15 qs8_15 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8_16 qs8_16 0 {1*vddd}
Xqp8_16 q8_16 qs8_16 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8_16 q8_16 qs8_16 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the generator into a switch pair steering 50 uA
xp8 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7 q8_8 q8_9 q8_10 q8_11 q8_12 q8_13 q8_14 q8_15 q8_16 t8_1 t8_2 t8_3 t8_4 t8_5 t8_6 t8_7 t8_8 t8_9 t8_10 t8_11 t8_12 t8_13 t8_14 t8_15 t8_16 t8_17 pq8 pqb8 vddp 0 rs_pulse
Xsp8 d8 pq8 src8 src8 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
Xsn8 d8 pqb8 src8 src8 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc8 vdda src8 50u
rsrc8 vdda src8 20meg
vd8 d8 0 {vdd/2-0.2}

* code 15: set on pulse 1, reset on pulse 16
* taps through copies of the line's tap buffer with 10 fF of wiring
Xtp15_1 t15_1 ts1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_1 t15_1 ts1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_1 t15_1 0 10f
Xtp15_2 t15_2 ts2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_2 t15_2 ts2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_2 t15_2 0 10f
Xtp15_3 t15_3 ts3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_3 t15_3 ts3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_3 t15_3 0 10f
Xtp15_4 t15_4 ts4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_4 t15_4 ts4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_4 t15_4 0 10f
Xtp15_5 t15_5 ts5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_5 t15_5 ts5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_5 t15_5 0 10f
Xtp15_6 t15_6 ts6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_6 t15_6 ts6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_6 t15_6 0 10f
Xtp15_7 t15_7 ts7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_7 t15_7 ts7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_7 t15_7 0 10f
Xtp15_8 t15_8 ts8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_8 t15_8 ts8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_8 t15_8 0 10f
Xtp15_9 t15_9 ts9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_9 t15_9 ts9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_9 t15_9 0 10f
Xtp15_10 t15_10 ts10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_10 t15_10 ts10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_10 t15_10 0 10f
Xtp15_11 t15_11 ts11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_11 t15_11 ts11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_11 t15_11 0 10f
Xtp15_12 t15_12 ts12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_12 t15_12 ts12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_12 t15_12 0 10f
Xtp15_13 t15_13 ts13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_13 t15_13 ts13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_13 t15_13 0 10f
Xtp15_14 t15_14 ts14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_14 t15_14 ts14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_14 t15_14 0 10f
Xtp15_15 t15_15 ts15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_15 t15_15 ts15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_15 t15_15 0 10f
Xtp15_16 t15_16 ts16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_16 t15_16 ts16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_16 t15_16 0 10f
Xtp15_17 t15_17 ts17 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtn15_17 t15_17 ts17 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15_17 t15_17 0 10f
* q held through copies of the capture flop's VDDD output inverter
vqs15_1 qs15_1 0 {0*vddd}
Xqp15_1 q15_1 qs15_1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_1 q15_1 qs15_1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_2 qs15_2 0 {0*vddd}
Xqp15_2 q15_2 qs15_2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_2 q15_2 qs15_2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_3 qs15_3 0 {0*vddd}
Xqp15_3 q15_3 qs15_3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_3 q15_3 qs15_3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_4 qs15_4 0 {0*vddd}
Xqp15_4 q15_4 qs15_4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_4 q15_4 qs15_4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_5 qs15_5 0 {0*vddd}
Xqp15_5 q15_5 qs15_5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_5 q15_5 qs15_5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_6 qs15_6 0 {0*vddd}
Xqp15_6 q15_6 qs15_6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_6 q15_6 qs15_6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_7 qs15_7 0 {0*vddd}
Xqp15_7 q15_7 qs15_7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_7 q15_7 qs15_7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_8 qs15_8 0 {0*vddd}
Xqp15_8 q15_8 qs15_8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_8 q15_8 qs15_8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_9 qs15_9 0 {0*vddd}
Xqp15_9 q15_9 qs15_9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_9 q15_9 qs15_9 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_10 qs15_10 0 {0*vddd}
Xqp15_10 q15_10 qs15_10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_10 q15_10 qs15_10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_11 qs15_11 0 {0*vddd}
Xqp15_11 q15_11 qs15_11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_11 q15_11 qs15_11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_12 qs15_12 0 {0*vddd}
Xqp15_12 q15_12 qs15_12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_12 q15_12 qs15_12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_13 qs15_13 0 {0*vddd}
Xqp15_13 q15_13 qs15_13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_13 q15_13 qs15_13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_14 qs15_14 0 {0*vddd}
Xqp15_14 q15_14 qs15_14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_14 q15_14 qs15_14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_15 qs15_15 0 {0*vddd}
Xqp15_15 q15_15 qs15_15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_15 q15_15 qs15_15 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15_16 qs15_16 0 {1*vddd}
Xqp15_16 q15_16 qs15_16 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15_16 q15_16 qs15_16 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the generator into a switch pair steering 50 uA
xp15 q15_1 q15_2 q15_3 q15_4 q15_5 q15_6 q15_7 q15_8 q15_9 q15_10 q15_11 q15_12 q15_13 q15_14 q15_15 q15_16 t15_1 t15_2 t15_3 t15_4 t15_5 t15_6 t15_7 t15_8 t15_9 t15_10 t15_11 t15_12 t15_13 t15_14 t15_15 t15_16 t15_17 pq15 pqb15 vdda 0 rs_pulse
Xsp15 d15 pq15 src15 src15 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
Xsn15 d15 pqb15 src15 src15 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
isrc15 vdda src15 50u
rsrc15 vdda src15 20meg
vd15 d15 0 {vdd/2-0.2}

.ic v(xp1.lq)=0 v(xp1.lqb)={vdd} v(xp1.sn)={vdd} v(xp1.rn)={vdd} v(xp8.lq)=0 v(xp8.lqb)={vdd} v(xp8.sn)={vdd} v(xp8.rn)={vdd} v(xp15.lq)=0 v(xp15.lqb)={vdd} v(xp15.sn)={vdd} v(xp15.rn)={vdd}

.control
set num_threads=1
save v(pq1) v(pqb1) v(pq8) v(pqb8) v(pq15) v(pqb15) i(vddp)
tran 1p 34n 0 10p
let period = 6.25e-9
let tap = period/16

* pq's high time in periods 3 and 4, from the crossing of the two switch gates
let wa = 3*period + 0.5n
meas tran r1_3 when v(pq1)=v(pqb1) rise=1 from=$&wa
meas tran f1_3 when v(pq1)=v(pqb1) fall=1 from=$&r1_3
let wa = 4*period + 0.5n
meas tran r1_4 when v(pq1)=v(pqb1) rise=1 from=$&wa
meas tran f1_4 when v(pq1)=v(pqb1) fall=1 from=$&r1_4
let width_1_taps = (f1_3 - r1_3)/tap
let width_1_next = (f1_4 - r1_4)/tap
let wa = 3*period + 0.5n
meas tran r8_3 when v(pq8)=v(pqb8) rise=1 from=$&wa
meas tran f8_3 when v(pq8)=v(pqb8) fall=1 from=$&r8_3
let wa = 4*period + 0.5n
meas tran r8_4 when v(pq8)=v(pqb8) rise=1 from=$&wa
meas tran f8_4 when v(pq8)=v(pqb8) fall=1 from=$&r8_4
let width_8_taps = (f8_3 - r8_3)/tap
let width_8_next = (f8_4 - r8_4)/tap
let wa = 3*period + 0.5n
meas tran r15_3 when v(pq15)=v(pqb15) rise=1 from=$&wa
meas tran f15_3 when v(pq15)=v(pqb15) fall=1 from=$&r15_3
let wa = 4*period + 0.5n
meas tran r15_4 when v(pq15)=v(pqb15) rise=1 from=$&wa
meas tran f15_4 when v(pq15)=v(pqb15) fall=1 from=$&r15_4
let width_15_taps = (f15_3 - r15_3)/tap
let width_15_next = (f15_4 - r15_4)/tap

* worst distance of the widths from their codes over both periods
let err_1 = max(abs(width_1_taps - 1), abs(width_1_next - 1))
let err_8 = max(abs(width_8_taps - 8), abs(width_8_next - 8))
let err_15 = max(abs(width_15_taps - 15), abs(width_15_next - 15))
let width_err_taps = max(err_1, max(err_8, err_15))

* current of the generator at code 8
meas tran iavg avg i(vddp) from=18.75n to=31.25n
let idd_ma = -iavg*1e3
print width_1_taps width_8_taps width_15_taps width_err_taps idd_ma
.endc
.end
