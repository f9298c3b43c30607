* Second integrator

* Set the loop coefficients here. The ota2 bench builds its open-loop copy from the same values.
* The loop's proportional path is x1's own input pair in rs_cmp, so this stage is a plain integrator and its
* amplifier works at a high feedback factor.
.param int2_r2 = 10k
.param int2_c2 = 1.042p

.subckt rs_int2 x1p x1n x2p x2n rst vocm nbias vdda vss

xota s2p s2n x2p x2n vocm nbias vdda vss rs_ota2

* input resistors
xr2p x1p s2p vss rppd w=1u l={(int2_r2-70)/257*1u} b=0 ; 257 ohm/sq plus 70 ohm of heads
xr2n x1n s2n vss rppd w=1u l={(int2_r2-70)/257*1u} b=0

* Cross the feedback so that x1p - x1n drives x2p - x2n up
xc2p s2p x2n cap_cmim w={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u} ; square plate, 1.5 fF/um2 plus 0.04 fF/um of edge
xc2n s2n x2p cap_cmim w={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u}

* reset switches
xrstp s2p rst x2n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1 kohm at rst = VDDD
xrstn s2n rst x2p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
