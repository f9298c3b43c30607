Analog core start-up from ramping supplies
.include ../blocks/rs_int1.sp
.include ../blocks/rs_int2.sp

* supplies ramp in 100 ns, the references with them
vdda vdda 0 pwl(0 0 100n {vdd})
vcm vcmsrc 0 pwl(0 0 100n {vdd/2})
rcm vcmsrc vcm 100
ibias 0 nbias pwl(0 0 100n 10u)

* input at VCM through the source resistance
rinp vcm vinp 100
rinn vcm vinn 100

* clock through 50 ohm with 100 ps edges, following the supply
eclk clkamp 0 vdda 0 1
vclk clkunit 0 pulse(0 1 0 100p 100p 3.025n 6.25n)
bclk clksrc 0 v=v(clkunit)*v(clkamp)
rclk clksrc clk 50

* feedback pulse at half duty, as at a zero input
bpq pqsrc 0 v=v(clkunit)*v(clkamp)
bpqb pqbsrc 0 v=(1-v(clkunit))*v(clkamp)
rpq pqsrc pq 50
rpqb pqbsrc pqb 50

xbias nbias vcm vocm vdda 0 rs_bias
xint1 vinp vinn s1p s1n x1p x1n 0 vocm nbias vdda 0 rs_int1
xint2 x1p x1n x2p x2n 0 vocm nbias vdda 0 rs_int2
xtri clk 0 trip trin vocm nbias vdda 0 rs_tri
xcmp x2p x2n x1p x1n trip trin clk p clkr nbias vdda 0 rs_cmp
xdacsw pq pqb dsrc s1p s1n vdda 0 rs_dacsw
xdac dsrc s1p s1n nbias vdda 0 rs_dac

* comparator output load, estimated for rs_tdc and wire
cp p 0 40f
cclkr clkr 0 20f

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(trip) v(trin) v(vdda)
tran 20p 700n 0 100p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(x1p) v(x1n) v(x2p) v(x2n) v(trip) v(trin)
.endc
.end
