* rs_dacsw feedback current switches

.subckt rs_dacsw pq pqb dsrc s1p s1n vdda vss

* steer I_D into s1p while pq is low and into s1n while pq is high
* Both bulks sit on dsrc to keep the on switch saturated down to 0.34 V at its drain.
XMP1 s1p pq dsrc dsrc sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u ; 0.1 V overdrive at 50 uA
XMP2 s1n pqb dsrc dsrc sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.48u ; matched to XMP1

.ends rs_dacsw
