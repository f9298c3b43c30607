* Retimed pulse generator

* one-tap pulse
* Pulse j is tap j AND NOT tap j+1, so exactly one pulse is high at a time. It starts an inverter and a
* NOR rise after tap j and ends a NOR fall after tap j+1. The NOR pulls down harder than it pulls up,
* which parts neighbouring pulses by about 40 ps at typical.
* Each unit buffers its own tap onto the tap line that crosses the block. The line's 23 fF of wiring and
* two gates on the line's own tap buffer gave 300 to 600 ps edges at slow_hot, which shrank the pulses
* until a single reset pulse could no longer turn the latch over.
.subckt rs_pulse_gate tapin tap tapn pl vdda vss
Xmbin tm tapin vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ light load on the line's tap buffer
Xmbip tm tapin vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xmbon tap tm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ drives the tap line and its two gates, about 36 fF
Xmbop tap tm vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u
Xmtnn tn tap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ tn falls early on a slow tap despite its 6 fF of wiring
Xmtnp tn tap vdda vdda sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=0.77p pd=3.68u ps=5.36u
Xmpan pl tn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ stronger than the series pull-up, so pulses stay parted at fast_cold
Xmpbn pl tapn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmpap pm tapn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u   $ raises pl and its 7 fF of wiring within the tap at slow_hot
Xmpbp pl tn pm vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u
.ends rs_pulse_gate

* set term, q through two VDDA inverters
* Set terms take q through two inverters and reset terms take its inverse through one. An enable
* settles two taps before its pulse, so the unequal depth moves no feedback edge.
.subckt rs_pulse_set q qn en pl node vdda vss
Xmenn qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ minimum, off the timing path
Xmenp qn q vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xmesn en qn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xmesp en qn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xmsa node pl sa vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.77p pd=3.68u ps=5.36u   $ pulse device on top, so the node sees one stack whatever the code
Xmsb sa en vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.77p as=0.51p pd=5.36u ps=3.68u   $ one pulse takes sn and its 24 fF of wiring down at slow_hot
.ends rs_pulse_set

* reset term, the inverse of q through one inverter
* The second inverter stays, held with its input on vss, so that set and reset terms are drawn alike.
.subckt rs_pulse_reset q qn pl node vdda vss
Xmenn qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ minimum, off the timing path
Xmenp qn q vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xmesn held vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xmesp held vss vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xmsa node pl sa vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.77p pd=3.68u ps=5.36u
Xmsb sa qn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.77p as=0.51p pd=5.36u ps=3.68u
.ends rs_pulse_reset

.subckt rs_pulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq pqb vdda vss

* one pulse per tap, on buffered tap lines
Xgate1 tapb1 tl1 tl2 pl1 vdda vss rs_pulse_gate
Xgate2 tapb2 tl2 tl3 pl2 vdda vss rs_pulse_gate
Xgate3 tapb3 tl3 tl4 pl3 vdda vss rs_pulse_gate
Xgate4 tapb4 tl4 tl5 pl4 vdda vss rs_pulse_gate
Xgate5 tapb5 tl5 tl6 pl5 vdda vss rs_pulse_gate
Xgate6 tapb6 tl6 tl7 pl6 vdda vss rs_pulse_gate
Xgate7 tapb7 tl7 tl8 pl7 vdda vss rs_pulse_gate
Xgate8 tapb8 tl8 tl9 pl8 vdda vss rs_pulse_gate
Xgate9 tapb9 tl9 tl10 pl9 vdda vss rs_pulse_gate
Xgate10 tapb10 tl10 tl11 pl10 vdda vss rs_pulse_gate
Xgate11 tapb11 tl11 tl12 pl11 vdda vss rs_pulse_gate
Xgate12 tapb12 tl12 tl13 pl12 vdda vss rs_pulse_gate
Xgate13 tapb13 tl13 tl14 pl13 vdda vss rs_pulse_gate
Xgate14 tapb14 tl14 tl15 pl14 vdda vss rs_pulse_gate
Xgate15 tapb15 tl15 tl16 pl15 vdda vss rs_pulse_gate
Xgate16 tapb16 tl16 tl1 pl16 vdda vss rs_pulse_gate

* set stacks on sn, reset stacks on rn
* Term k pulls its node down during pulse k+2 when enabled. Pulses past 16 are the next period's 1 and 2.
Xset1 q1 qn1 en1 pl3 sn vdda vss rs_pulse_set
Xset2 q2 qn2 en2 pl4 sn vdda vss rs_pulse_set
Xset3 q3 qn3 en3 pl5 sn vdda vss rs_pulse_set
Xset4 q4 qn4 en4 pl6 sn vdda vss rs_pulse_set
Xset5 q5 qn5 en5 pl7 sn vdda vss rs_pulse_set
Xset6 q6 qn6 en6 pl8 sn vdda vss rs_pulse_set
Xset7 q7 qn7 en7 pl9 sn vdda vss rs_pulse_set
Xset8 q8 qn8 en8 pl10 sn vdda vss rs_pulse_set
Xreset9 q9 qn9 pl11 rn vdda vss rs_pulse_reset
Xreset10 q10 qn10 pl12 rn vdda vss rs_pulse_reset
Xreset11 q11 qn11 pl13 rn vdda vss rs_pulse_reset
Xreset12 q12 qn12 pl14 rn vdda vss rs_pulse_reset
Xreset13 q13 qn13 pl15 rn vdda vss rs_pulse_reset
Xreset14 q14 qn14 pl16 rn vdda vss rs_pulse_reset
Xreset15 q15 qn15 pl1 rn vdda vss rs_pulse_reset
Xreset16 q16 qn16 pl2 rn vdda vss rs_pulse_reset

* end dummies of both arrays, inputs on vss
* Their stacks load sn and rn as every live term does. Their other outputs are their own nets.
Xgated1 vss tld1 vss pld1 vdda vss rs_pulse_gate
Xsetd1 vss qnd1 end1 pld1 sn vdda vss rs_pulse_set
Xgated2 vss tld2 vss pld2 vdda vss rs_pulse_gate
Xsetd2 vss qnd2 end2 pld2 sn vdda vss rs_pulse_set
Xgated3 vss tld3 vss pld3 vdda vss rs_pulse_gate
Xresetd3 vss qnd3 pld3 rn vdda vss rs_pulse_reset
Xgated4 vss tld4 vss pld4 vdda vss rs_pulse_gate
Xresetd4 vss qnd4 pld4 rn vdda vss rs_pulse_reset

* node restore
* Each node is pulled up once the latch has taken its edge, so the rest of a train only fights this
* device and the node is high again before the other node moves.
Xmrsn sn lqb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u   $ sn back up before the first reset pulse at slow_hot
Xmrrn rn lq vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u
Xmksn sn vss vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ keeper, refills within a tap the charge that a disabled term's stack takes
Xmkrn rn vss vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output latch
XMla1 lq sn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u   $ raises lq and its 18 fF of wiring before the other node moves
XMla2 lq lqb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ latch devices sized for the wired sn, rn and lq
XMla3 lq sn la vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u   $ lq falls two stages after rn but rises one after sn, so its pull-down is wider
XMla4 la lqb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.02p as=0.68p pd=6.36u ps=4.68u
XMlb1 lqb rn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=6.36u
XMlb2 lqb lq vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlb3 lqb rn lb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlb4 lb lq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* switch drivers
* Both gates follow lq alone. A gate may rise only once the other gate is low, so one switch is on at
* every instant and dsrc never floats. The edge that turns a switch on starts each change over.
XMoa1n lqn lq vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u   $ the rising edge has two stages more, so lqn falls fast
XMoa1p lqn lq vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMob1n lqd lqn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMob1p lqd lqn vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMoa2n pq lqn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.77p pd=3.68u ps=5.36u   $ turns the s1p switch on
XMoa3n pq pqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoa2p pa lqn vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.53p pd=6.68u ps=9.36u
XMoa3p pq pqb pa vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.53p pd=6.68u ps=9.36u
XMob2n pqb lqd vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=0.77p pd=3.68u ps=5.36u   $ turns the s1n switch on
XMob3n pqb pq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMob2p pb lqd vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.53p pd=6.68u ps=9.36u
XMob3p pqb pq pb vdda sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=1.53p pd=6.68u ps=9.36u
.ends rs_pulse
