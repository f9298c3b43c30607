* First integrator

* Set the loop coefficients here. The ota1 bench builds its open-loop copy from the same values.
.param int1_r1 = 20k
.param int1_c1 = 0.75p

.subckt rs_int1 vinp vinn s1p s1n x1p x1n rst vocm nbias vdda vss

xota s1p s1n x1p x1n vocm nbias vdda vss rs_ota1

* input resistors
xr1p vinp s1p vss rppd w=1u l={(int1_r1-70)/257*1u} b=0 ; 257 ohm/sq plus 70 ohm of heads
xr1n vinn s1n vss rppd w=1u l={(int1_r1-70)/257*1u} b=0

* Cross the feedback so that vinp - vinn drives x1p - x1n up
xc1p s1p x1n cap_cmim w={(sqrt(0.0256+6e15*int1_c1)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int1_c1)-0.16)/3*1u} ; square plate, 1.5 fF/um2 plus 0.04 fF/um of edge
xc1n s1n x1p cap_cmim w={(sqrt(0.0256+6e15*int1_c1)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int1_c1)-0.16)/3*1u}

* reset switches
xrstp s1p rst x1n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1 kohm at rst = VDDD
xrstn s1n rst x1p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
