* Bias reference and summing-node level

.subckt rs_bias nbias vcm vocm vdda vss

* take IBIAS
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unit device, 10 uA

* copy the summing-node drop from vcm
xsink vocm nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA, the DAC's I_cm
xdrop vcm vocm vss rppd w=1u l=77.55u b=0 ; 20 kohm, same unit as R1

* Filter the reference with 1 pF, so that the CMFB pairs cannot kick it.
xfilter vocm vss cap_cmim w=25.77u l=25.77u
.ends
