Pulse generator widths over a code sequence

* tap spacing (spread sets it 3% long or short), first tap, and the flops' clock to Q
.param spread=0 tap=390.625p sp={tap*(1+spread)} toff=1n ctq=150p

* supplies, with the pulse generator on its own for its current
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vddd}

* taps through copies of the line's tap buffer, 10 fF of wiring each
* Tap k rises at toff + (k-1) sp in every period, as one wave of the line gives it.
vts1 ts1 0 pulse({vdd} 0 {toff+0*sp} 150p 150p 2.975n 6.25n)
Xtbp1 t1 ts1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn1 t1 ts1 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct1 t1 0 10f
vts2 ts2 0 pulse({vdd} 0 {toff+1*sp} 150p 150p 2.975n 6.25n)
Xtbp2 t2 ts2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn2 t2 ts2 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct2 t2 0 10f
vts3 ts3 0 pulse({vdd} 0 {toff+2*sp} 150p 150p 2.975n 6.25n)
Xtbp3 t3 ts3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn3 t3 ts3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct3 t3 0 10f
vts4 ts4 0 pulse({vdd} 0 {toff+3*sp} 150p 150p 2.975n 6.25n)
Xtbp4 t4 ts4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn4 t4 ts4 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct4 t4 0 10f
vts5 ts5 0 pulse({vdd} 0 {toff+4*sp} 150p 150p 2.975n 6.25n)
Xtbp5 t5 ts5 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn5 t5 ts5 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct5 t5 0 10f
vts6 ts6 0 pulse({vdd} 0 {toff+5*sp} 150p 150p 2.975n 6.25n)
Xtbp6 t6 ts6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn6 t6 ts6 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct6 t6 0 10f
vts7 ts7 0 pulse({vdd} 0 {toff+6*sp} 150p 150p 2.975n 6.25n)
Xtbp7 t7 ts7 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn7 t7 ts7 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct7 t7 0 10f
vts8 ts8 0 pulse({vdd} 0 {toff+7*sp} 150p 150p 2.975n 6.25n)
Xtbp8 t8 ts8 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn8 t8 ts8 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct8 t8 0 10f
vts9 ts9 0 pulse({vdd} 0 {toff+8*sp} 150p 150p 2.975n 6.25n)
Xtbp9 t9 ts9 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn9 t9 ts9 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct9 t9 0 10f
vts10 ts10 0 pulse({vdd} 0 {toff+9*sp} 150p 150p 2.975n 6.25n)
Xtbp10 t10 ts10 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn10 t10 ts10 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct10 t10 0 10f
vts11 ts11 0 pulse({vdd} 0 {toff+10*sp} 150p 150p 2.975n 6.25n)
Xtbp11 t11 ts11 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn11 t11 ts11 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct11 t11 0 10f
vts12 ts12 0 pulse({vdd} 0 {toff+11*sp} 150p 150p 2.975n 6.25n)
Xtbp12 t12 ts12 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn12 t12 ts12 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct12 t12 0 10f
vts13 ts13 0 pulse({vdd} 0 {toff+12*sp} 150p 150p 2.975n 6.25n)
Xtbp13 t13 ts13 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn13 t13 ts13 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct13 t13 0 10f
vts14 ts14 0 pulse({vdd} 0 {toff+13*sp} 150p 150p 2.975n 6.25n)
Xtbp14 t14 ts14 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn14 t14 ts14 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct14 t14 0 10f
vts15 ts15 0 pulse({vdd} 0 {toff+14*sp} 150p 150p 2.975n 6.25n)
Xtbp15 t15 ts15 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn15 t15 ts15 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct15 t15 0 10f
vts16 ts16 0 pulse({vdd} 0 {toff+15*sp} 150p 150p 2.975n 6.25n)
Xtbp16 t16 ts16 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn16 t16 ts16 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct16 t16 0 10f
vts17 ts17 0 pulse({vdd} 0 {toff+16*sp} 150p 150p 2.975n 6.25n)
Xtbp17 t17 ts17 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtbn17 t17 ts17 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
ct17 t17 0 10f

* q through copies of the capture flop's VDDD output inverter
* Flop k captures two taps before tap k. Codes by period: 8 8 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 1 1 8 15 8 1 15 15.
* Periods 2 to 16 give every code from 1 to 15, and the rest give codes 1, 8 and 15 after a short and a
* long code.
vqs1 qs1 0 pwl(0 {1*vddd} {16*6.25n+toff+-2*sp+ctq} {1*vddd} {16*6.25n+toff+-2*sp+ctq+50p} {0*vddd} {17*6.25n+toff+-2*sp+ctq} {0*vddd} {17*6.25n+toff+-2*sp+ctq+50p} {1*vddd} {20*6.25n+toff+-2*sp+ctq} {1*vddd} {20*6.25n+toff+-2*sp+ctq+50p} {0*vddd} {21*6.25n+toff+-2*sp+ctq} {0*vddd} {21*6.25n+toff+-2*sp+ctq+50p} {1*vddd} {23*6.25n+toff+-2*sp+ctq} {1*vddd} {23*6.25n+toff+-2*sp+ctq+50p} {0*vddd})
Xqp1 q1 qs1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn1 q1 qs1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs2 qs2 0 pwl(0 {1*vddd} {14*6.25n+toff+-1*sp+ctq} {1*vddd} {14*6.25n+toff+-1*sp+ctq+50p} {0*vddd} {17*6.25n+toff+-1*sp+ctq} {0*vddd} {17*6.25n+toff+-1*sp+ctq+50p} {1*vddd} {20*6.25n+toff+-1*sp+ctq} {1*vddd} {20*6.25n+toff+-1*sp+ctq+50p} {0*vddd} {21*6.25n+toff+-1*sp+ctq} {0*vddd} {21*6.25n+toff+-1*sp+ctq+50p} {1*vddd} {23*6.25n+toff+-1*sp+ctq} {1*vddd} {23*6.25n+toff+-1*sp+ctq+50p} {0*vddd})
Xqp2 q2 qs2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn2 q2 qs2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs3 qs3 0 pwl(0 {1*vddd} {12*6.25n+toff+0*sp+ctq} {1*vddd} {12*6.25n+toff+0*sp+ctq+50p} {0*vddd} {17*6.25n+toff+0*sp+ctq} {0*vddd} {17*6.25n+toff+0*sp+ctq+50p} {1*vddd} {20*6.25n+toff+0*sp+ctq} {1*vddd} {20*6.25n+toff+0*sp+ctq+50p} {0*vddd} {21*6.25n+toff+0*sp+ctq} {0*vddd} {21*6.25n+toff+0*sp+ctq+50p} {1*vddd} {23*6.25n+toff+0*sp+ctq} {1*vddd} {23*6.25n+toff+0*sp+ctq+50p} {0*vddd})
Xqp3 q3 qs3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn3 q3 qs3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs4 qs4 0 pwl(0 {1*vddd} {10*6.25n+toff+1*sp+ctq} {1*vddd} {10*6.25n+toff+1*sp+ctq+50p} {0*vddd} {17*6.25n+toff+1*sp+ctq} {0*vddd} {17*6.25n+toff+1*sp+ctq+50p} {1*vddd} {20*6.25n+toff+1*sp+ctq} {1*vddd} {20*6.25n+toff+1*sp+ctq+50p} {0*vddd} {21*6.25n+toff+1*sp+ctq} {0*vddd} {21*6.25n+toff+1*sp+ctq+50p} {1*vddd} {23*6.25n+toff+1*sp+ctq} {1*vddd} {23*6.25n+toff+1*sp+ctq+50p} {0*vddd})
Xqp4 q4 qs4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn4 q4 qs4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs5 qs5 0 pwl(0 {0*vddd} {2*6.25n+toff+2*sp+ctq} {0*vddd} {2*6.25n+toff+2*sp+ctq+50p} {1*vddd} {8*6.25n+toff+2*sp+ctq} {1*vddd} {8*6.25n+toff+2*sp+ctq+50p} {0*vddd} {17*6.25n+toff+2*sp+ctq} {0*vddd} {17*6.25n+toff+2*sp+ctq+50p} {1*vddd} {19*6.25n+toff+2*sp+ctq} {1*vddd} {19*6.25n+toff+2*sp+ctq+50p} {0*vddd} {22*6.25n+toff+2*sp+ctq} {0*vddd} {22*6.25n+toff+2*sp+ctq+50p} {1*vddd} {23*6.25n+toff+2*sp+ctq} {1*vddd} {23*6.25n+toff+2*sp+ctq+50p} {0*vddd})
Xqp5 q5 qs5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn5 q5 qs5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs6 qs6 0 pwl(0 {0*vddd} {2*6.25n+toff+3*sp+ctq} {0*vddd} {2*6.25n+toff+3*sp+ctq+50p} {1*vddd} {6*6.25n+toff+3*sp+ctq} {1*vddd} {6*6.25n+toff+3*sp+ctq+50p} {0*vddd} {17*6.25n+toff+3*sp+ctq} {0*vddd} {17*6.25n+toff+3*sp+ctq+50p} {1*vddd} {19*6.25n+toff+3*sp+ctq} {1*vddd} {19*6.25n+toff+3*sp+ctq+50p} {0*vddd} {22*6.25n+toff+3*sp+ctq} {0*vddd} {22*6.25n+toff+3*sp+ctq+50p} {1*vddd} {23*6.25n+toff+3*sp+ctq} {1*vddd} {23*6.25n+toff+3*sp+ctq+50p} {0*vddd})
Xqp6 q6 qs6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn6 q6 qs6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs7 qs7 0 pwl(0 {0*vddd} {2*6.25n+toff+4*sp+ctq} {0*vddd} {2*6.25n+toff+4*sp+ctq+50p} {1*vddd} {4*6.25n+toff+4*sp+ctq} {1*vddd} {4*6.25n+toff+4*sp+ctq+50p} {0*vddd} {17*6.25n+toff+4*sp+ctq} {0*vddd} {17*6.25n+toff+4*sp+ctq+50p} {1*vddd} {19*6.25n+toff+4*sp+ctq} {1*vddd} {19*6.25n+toff+4*sp+ctq+50p} {0*vddd} {22*6.25n+toff+4*sp+ctq} {0*vddd} {22*6.25n+toff+4*sp+ctq+50p} {1*vddd} {23*6.25n+toff+4*sp+ctq} {1*vddd} {23*6.25n+toff+4*sp+ctq+50p} {0*vddd})
Xqp7 q7 qs7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn7 q7 qs7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs8 qs8 0 pwl(0 {0*vddd})
Xqp8 q8 qs8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn8 q8 qs8 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs9 qs9 0 pwl(0 {0*vddd} {2*6.25n+toff+6*sp+ctq} {0*vddd} {2*6.25n+toff+6*sp+ctq+50p} {1*vddd} {3*6.25n+toff+6*sp+ctq} {1*vddd} {3*6.25n+toff+6*sp+ctq+50p} {0*vddd} {17*6.25n+toff+6*sp+ctq} {0*vddd} {17*6.25n+toff+6*sp+ctq+50p} {1*vddd} {19*6.25n+toff+6*sp+ctq} {1*vddd} {19*6.25n+toff+6*sp+ctq+50p} {0*vddd} {22*6.25n+toff+6*sp+ctq} {0*vddd} {22*6.25n+toff+6*sp+ctq+50p} {1*vddd} {23*6.25n+toff+6*sp+ctq} {1*vddd} {23*6.25n+toff+6*sp+ctq+50p} {0*vddd})
Xqp9 q9 qs9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn9 q9 qs9 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs10 qs10 0 pwl(0 {0*vddd} {2*6.25n+toff+7*sp+ctq} {0*vddd} {2*6.25n+toff+7*sp+ctq+50p} {1*vddd} {5*6.25n+toff+7*sp+ctq} {1*vddd} {5*6.25n+toff+7*sp+ctq+50p} {0*vddd} {17*6.25n+toff+7*sp+ctq} {0*vddd} {17*6.25n+toff+7*sp+ctq+50p} {1*vddd} {19*6.25n+toff+7*sp+ctq} {1*vddd} {19*6.25n+toff+7*sp+ctq+50p} {0*vddd} {22*6.25n+toff+7*sp+ctq} {0*vddd} {22*6.25n+toff+7*sp+ctq+50p} {1*vddd} {23*6.25n+toff+7*sp+ctq} {1*vddd} {23*6.25n+toff+7*sp+ctq+50p} {0*vddd})
Xqp10 q10 qs10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn10 q10 qs10 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs11 qs11 0 pwl(0 {0*vddd} {2*6.25n+toff+8*sp+ctq} {0*vddd} {2*6.25n+toff+8*sp+ctq+50p} {1*vddd} {7*6.25n+toff+8*sp+ctq} {1*vddd} {7*6.25n+toff+8*sp+ctq+50p} {0*vddd} {17*6.25n+toff+8*sp+ctq} {0*vddd} {17*6.25n+toff+8*sp+ctq+50p} {1*vddd} {19*6.25n+toff+8*sp+ctq} {1*vddd} {19*6.25n+toff+8*sp+ctq+50p} {0*vddd} {22*6.25n+toff+8*sp+ctq} {0*vddd} {22*6.25n+toff+8*sp+ctq+50p} {1*vddd} {23*6.25n+toff+8*sp+ctq} {1*vddd} {23*6.25n+toff+8*sp+ctq+50p} {0*vddd})
Xqp11 q11 qs11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn11 q11 qs11 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs12 qs12 0 pwl(0 {0*vddd} {2*6.25n+toff+9*sp+ctq} {0*vddd} {2*6.25n+toff+9*sp+ctq+50p} {1*vddd} {9*6.25n+toff+9*sp+ctq} {1*vddd} {9*6.25n+toff+9*sp+ctq+50p} {0*vddd} {17*6.25n+toff+9*sp+ctq} {0*vddd} {17*6.25n+toff+9*sp+ctq+50p} {1*vddd} {19*6.25n+toff+9*sp+ctq} {1*vddd} {19*6.25n+toff+9*sp+ctq+50p} {0*vddd} {22*6.25n+toff+9*sp+ctq} {0*vddd} {22*6.25n+toff+9*sp+ctq+50p} {1*vddd} {23*6.25n+toff+9*sp+ctq} {1*vddd} {23*6.25n+toff+9*sp+ctq+50p} {0*vddd})
Xqp12 q12 qs12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn12 q12 qs12 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs13 qs13 0 pwl(0 {1*vddd} {11*6.25n+toff+10*sp+ctq} {1*vddd} {11*6.25n+toff+10*sp+ctq+50p} {0*vddd} {17*6.25n+toff+10*sp+ctq} {0*vddd} {17*6.25n+toff+10*sp+ctq+50p} {1*vddd} {20*6.25n+toff+10*sp+ctq} {1*vddd} {20*6.25n+toff+10*sp+ctq+50p} {0*vddd} {21*6.25n+toff+10*sp+ctq} {0*vddd} {21*6.25n+toff+10*sp+ctq+50p} {1*vddd} {23*6.25n+toff+10*sp+ctq} {1*vddd} {23*6.25n+toff+10*sp+ctq+50p} {0*vddd})
Xqp13 q13 qs13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn13 q13 qs13 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs14 qs14 0 pwl(0 {1*vddd} {13*6.25n+toff+11*sp+ctq} {1*vddd} {13*6.25n+toff+11*sp+ctq+50p} {0*vddd} {17*6.25n+toff+11*sp+ctq} {0*vddd} {17*6.25n+toff+11*sp+ctq+50p} {1*vddd} {20*6.25n+toff+11*sp+ctq} {1*vddd} {20*6.25n+toff+11*sp+ctq+50p} {0*vddd} {21*6.25n+toff+11*sp+ctq} {0*vddd} {21*6.25n+toff+11*sp+ctq+50p} {1*vddd} {23*6.25n+toff+11*sp+ctq} {1*vddd} {23*6.25n+toff+11*sp+ctq+50p} {0*vddd})
Xqp14 q14 qs14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn14 q14 qs14 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs15 qs15 0 pwl(0 {1*vddd} {15*6.25n+toff+12*sp+ctq} {1*vddd} {15*6.25n+toff+12*sp+ctq+50p} {0*vddd} {17*6.25n+toff+12*sp+ctq} {0*vddd} {17*6.25n+toff+12*sp+ctq+50p} {1*vddd} {20*6.25n+toff+12*sp+ctq} {1*vddd} {20*6.25n+toff+12*sp+ctq+50p} {0*vddd} {21*6.25n+toff+12*sp+ctq} {0*vddd} {21*6.25n+toff+12*sp+ctq+50p} {1*vddd} {23*6.25n+toff+12*sp+ctq} {1*vddd} {23*6.25n+toff+12*sp+ctq+50p} {0*vddd})
Xqp15 q15 qs15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn15 q15 qs15 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
vqs16 qs16 0 pwl(0 {1*vddd})
Xqp16 q16 qs16 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqn16 q16 qs16 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pulse generator into the switch pair and the DAC source
xp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 pq pqb vddp 0 rs_pulse
xdacsw pq pqb dsrc d1p d1n vdda 0 rs_dacsw
xdac dsrc s1p s1n nbias vdda 0 rs_dac

* bias, and summing nodes held at their level through the meters
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
ibias 0 nbias 10u
xbias nbias vcm vocm vdda 0 rs_bias
vm1p d1p s1p 0
vm1n d1n s1n 0
vs1 s1 0 {vdd/2-0.2}
rs1p s1 s1p 100
rs1n s1 s1n 100

.csparam spread={spread}
.ic v(xp.lq)=0 v(xp.lqb)={vdd} v(xp.sn)={vdd} v(xp.rn)={vdd}

.control
set num_threads=1
set numdgt=8
save v(pq) v(pqb) v(t1) v(t5) v(vddp) i(vddp) v(xp.sn) v(xp.xu1.pulse) v(xp.xu8.pulse) v(xp.xu9.pulse) v(xp.xu16.pulse)
* Halving TMAX and reltol moved no width by more than 0.0005 tap at typical.
tran 1p 162.5n 0 10p
let period = 6.25e-9
let tap = period/16
let half = 0.5*v(vddp)[0]
compose codes values 8 8 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 1 1 8 15 8 1 15 15
let w = vector(25)*0

* pq's high time in each period, from the crossing of the two switch gates
let n = 1
while n < 25
  let wa = n*period + 0.5n
  meas tran tr when v(pq)=v(pqb) rise=1 from=$&wa
  meas tran tf when v(pq)=v(pqb) fall=1 from=$&tr
  let w[n] = (tf - tr)/tap
  let n = n + 1
end

let w1_taps = w[2]
let w2_taps = w[3]
let w3_taps = w[4]
let w4_taps = w[5]
let w5_taps = w[6]
let w6_taps = w[7]
let w7_taps = w[8]
let w8_taps = w[9]
let w9_taps = w[10]
let w10_taps = w[11]
let w11_taps = w[12]
let w12_taps = w[13]
let w13_taps = w[14]
let w14_taps = w[15]
let w15_taps = w[16]

* straight line through codes 1 to 15
let x = vector(15) + 1
let y = vector(15)
let i = 0
while i < 15
  let y[i] = w[i + 2]
  let i = i + 1
end
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let res = y - ym - gain*(x - xm)
let inl_rms_taps = sqrt(mean(res*res))
let inl_max_taps = vecmax(abs(res))
let gain_pct = 100*(gain - 1)
let offset_taps = ym - gain*xm

* spread of codes 1, 8 and 15 over their preceding codes, and the one-tap error
compose w1_all values w[2] w[17] w[18] w[22]
compose w8_all values w[9] w[19] w[21]
compose w15_all values w[16] w[20] w[23] w[24]
let history_taps = max(vecmax(w1_all) - vecmin(w1_all), max(vecmax(w8_all) - vecmin(w8_all), vecmax(w15_all) - vecmin(w15_all)))
let one_tap_err_taps = max(abs(vecmax(w1_all) - 1), abs(vecmin(w1_all) - 1))

* periods whose width misses its code by half a tap or more
let missed = 0
let n = 2
while n < 25
  if abs(w[n] - codes[n]*(1 + spread)) > 0.5
    let missed = missed + 1
  end
  let n = n + 1
end
let missed_periods = missed

* set and reset pulses at the two boundaries: 8 to 9 in period 2 (code 1), 16 to 1 from period 22 to 23
let wa = 2*period
meas tran e8 when v(xp.xu8.pulse)=$&half fall=1 from=$&wa
meas tran s9 when v(xp.xu9.pulse)=$&half rise=1 from=$&wa
meas tran b8 when v(xp.xu8.pulse)=$&half rise=1 from=$&wa
meas tran b9f when v(xp.xu9.pulse)=$&half fall=1 from=$&s9
let wa = 22.5*period
meas tran e16 when v(xp.xu16.pulse)=$&half fall=1 from=$&wa
meas tran b16 when v(xp.xu16.pulse)=$&half rise=1 from=$&wa
let wa = 23*period
meas tran s1 when v(xp.xu1.pulse)=$&half rise=1 from=$&wa
meas tran e1 when v(xp.xu1.pulse)=$&half fall=1 from=$&s1
let sr_gap_ps = min(s9 - e8, s1 - e16)*1e12
let pulse_min_ps = min(min(e8 - b8, b9f - s9), min(e16 - b16, e1 - s1))*1e12

* set node low time for code 1, the latch's own switching time
let wa = 2*period
meas tran sl when v(xp.sn)=$&half fall=1 from=$&wa
meas tran sh when v(xp.sn)=$&half rise=1 from=$&sl
let node_low_ps = (sh - sl)*1e12

* tap edge, 10 to 90%
let wa = 2*period
let lo = 0.1*v(vddp)[0]
let hi = 0.9*v(vddp)[0]
meas tran ta when v(t1)=$&lo rise=1 from=$&wa
meas tran tb when v(t1)=$&hi rise=1 from=$&wa
let tap_edge_ps = (tb - ta)*1e12

* latency from tap 5 to the set crossing of code 8
let wa = 9*period
meas tran t5rise when v(t5)=$&half rise=1 from=$&wa
meas tran t5set when v(pq)=v(pqb) rise=1 from=$&wa
let latency_ps = (t5set - t5rise)*1e12

* current of the pulse generator over periods 2 to 16
let wa = 2*period
let wb = 17*period
meas tran iavg avg i(vddp) from=$&wa to=$&wb
let idd_ma = -iavg*1e3

print w1_taps w2_taps w3_taps w4_taps w5_taps w6_taps w7_taps w8_taps w9_taps w10_taps w11_taps w12_taps w13_taps w14_taps w15_taps
print inl_rms_taps inl_max_taps gain_pct offset_taps history_taps one_tap_err_taps missed_periods sr_gap_ps pulse_min_ps node_low_ps latency_ps tap_edge_ps idd_ma
.endc
.end
