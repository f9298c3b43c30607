* rs_dacsw feedback current switches

.subckt rs_dacsw pq pqb dsrc s1p s1n vdda vss

* steer I_D into s1p while pq is low and into s1n while pq is high
* Both bulks sit on dsrc to keep the on switch saturated down to 0.34 V at its drain.
XMP1 s1p pq dsrc dsrc sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u ; moderate inversion at 50 uA, half the gate charge of 16 um
XMP2 s1n pqb dsrc dsrc sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u ; matched to XMP1

.ends rs_dacsw
