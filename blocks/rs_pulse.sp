* Retimed pulse generator

* one-tap pulse gate with its set or reset term
* The gate passes tap AND NOT tapnext only while its enable is on, so the term is a single pull-down
* whose gate stays low when disabled. Every term node then carries the same drains whatever the code.
.subckt rs_pulse_unit tap tapout tapnext en node foot vdda vss

* buffer the tap
Xtin tapn tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ the tap line sees this gate alone
Xtip tapn tap vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xton tapout tapn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ copy for the previous gate, whose load then never reaches the tap line
Xtop tapout tapn vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* restore the enable on vdda
Xen dis en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ minimum, settled two taps before its pulse
Xep dis en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* gate the pulse
* The pull-up stack is slower than the pull-down through tapnext, which parts neighbouring pulses.
Xgn1 pulse tapn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xgn2 pulse tapnext vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ fast end of the pulse
Xgn3 pulse dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xgp1 gp1 dis vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ enable at the rail, so the stack above tapn is charged before the tap
Xgp2 gp2 tapnext gp1 vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xgp3 pulse tapn gp2 vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* pull the term node
Xterm node pulse foot vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends rs_pulse_unit

.subckt rs_pulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 pq pqb vdda vss

* invert q for the reset terms
Xqi9n qn9 q9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi9p qn9 q9 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi10n qn10 q10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi10p qn10 q10 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi11n qn11 q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi11p qn11 q11 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi12n qn12 q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi12p qn12 q12 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi13n qn13 q13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi13p qn13 q13 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi14n qn14 q14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi14p qn14 q14 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi15n qn15 q15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi15p qn15 q15 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xqi16n qn16 q16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xqi16p qn16 q16 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* pulse units with a disabled dummy at each end
* Unit k passes pulse k from t_k to t_k+1. Units 1 to 8 set on q_k, units 9 to 16 reset on NOT q_k.
Xu0 vss tb0 tb1 vss sn sf vdda vss rs_pulse_unit
Xu1 t1 tb1 tb2 q1 sn sf vdda vss rs_pulse_unit
Xu2 t2 tb2 tb3 q2 sn sf vdda vss rs_pulse_unit
Xu3 t3 tb3 tb4 q3 sn sf vdda vss rs_pulse_unit
Xu4 t4 tb4 tb5 q4 sn sf vdda vss rs_pulse_unit
Xu5 t5 tb5 tb6 q5 sn sf vdda vss rs_pulse_unit
Xu6 t6 tb6 tb7 q6 sn sf vdda vss rs_pulse_unit
Xu7 t7 tb7 tb8 q7 sn sf vdda vss rs_pulse_unit
Xu8 t8 tb8 tb9 q8 sn sf vdda vss rs_pulse_unit
Xu9 t9 tb9 tb10 qn9 rn rf vdda vss rs_pulse_unit
Xu10 t10 tb10 tb11 qn10 rn rf vdda vss rs_pulse_unit
Xu11 t11 tb11 tb12 qn11 rn rf vdda vss rs_pulse_unit
Xu12 t12 tb12 tb13 qn12 rn rf vdda vss rs_pulse_unit
Xu13 t13 tb13 tb14 qn13 rn rf vdda vss rs_pulse_unit
Xu14 t14 tb14 tb15 qn14 rn rf vdda vss rs_pulse_unit
Xu15 t15 tb15 tb16 qn15 rn rf vdda vss rs_pulse_unit
Xu16 t16 tb16 tb17 qn16 rn rf vdda vss rs_pulse_unit
Xu17 t17 tb17 vss vss rn rf vdda vss rs_pulse_unit

* term node feet and restore
* A node's terms pull to its foot. The foot rises once the latch has taken their edge, so the rest of the
* train draws nothing and the node is restored within the pulse. It falls again only inside a window
* of taps (2 to 10 for the set foot, 10 to 18 for the reset foot) where none of its own terms can act,
* so no foot edge ever couples into a pulse that is about to move the latch.
Xfsa fsm lq fsx vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xfsb fsx tb2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xfsc fsm lq vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xfsd fsm tb2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xfsn sf fsm vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ sinks every set term
Xfsp sf fsm vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfra frm lqb frx vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xfrb frx tb10 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xfrc frm lqb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xfrd frm tb10 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xfrn rf frm vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ sinks every reset term
Xfrp rf frm vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrs sn lqb vdda vdda sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xrr rn lq vdda vdda sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xks sn vss vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeper
Xkr rn vss vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeper

* output latch
Xla1 lq sn vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xla2 lq lqb vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xla3 lq lqb la vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xla4 la sn vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xlb1 lqb rn vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlb2 lqb lq vdda vdda sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlb3 lqb lq lb vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xlb4 lb rn vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* switch drivers
* pq follows lq and pqb follows lqb through mirror-image paths, so a set edge and a reset edge pass the
* same gates. A gate may rise only once the other gate is low, so one switch is on at every instant.
Xda1n lqn lq vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xda1p lqn lq vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xdb1n lqbn lqb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdb1p lqbn lqb vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xoa1n pq lqn vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ turns the s1p switch on
Xoa2n pq pqb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoa1p pa lqn vdda vdda sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xoa2p pq pqb pa vdda sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xob1n pqb lqbn vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ turns the s1n switch on
Xob2n pqb pq vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xob1p pb lqbn vdda vdda sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xob2p pqb pq pb vdda sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* wire loads, estimated
cwsn sn vss 4f
cwrn rn vss 4f
cwpq pq vss 8f
cwpqb pqb vss 8f
.ends rs_pulse
