rs_cmp comparator, clock replica and DAC bench

.param tper=6.25n vc={vdd/2-0.2}

* supplies, one per block for current readout
Vtri vdd_tri 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vref vdd_ref 0 {vdd}
Vsense vdd_sense 0 {vdd}

* bias current into a copy of the rs_bias diode
Ibias vdd_ref nbias 10u
XMNB nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; rs_bias diode

* vocm from a source through its output resistance
Vocm vocm_src 0 {vc}
Rocm vocm_src vocm 10k

* clock starts high a quarter period before its falling edge, where the triangle crosses zero
Vclk clk_src 0 pulse({vdd} 0 {tper/4} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 50

* x2 and x1 through the integrator output resistance
* From 150 ns the inputs step through nine windows, two periods each (three for the x2 ramps), and the
* second period of every window is measured: zero, x2 +0.05 V, x1 +0.05 V, x2 -0.07 V, x2 +0.07 V with
* x1 -0.2 V, x2 +0.1 V, x2 -0.1 V, then x2 ramping at +0.07 V/ns and -0.02 V/ns against the triangle.
* x2 counts twice against the triangle, so these are the old levels and ramps at the comparator's sum.
Vx2p x2p_src 0 pwl(0n {vc} 153.8875n {vc} 153.9875n {vc} 166.3875n {vc} 166.4875n {vc+0.025} 178.8875n {vc+0.025}
+ 178.9875n {vc} 191.3875n {vc} 191.4875n {vc-0.035} 203.8875n {vc-0.035} 203.9875n {vc+0.035} 216.3875n {vc+0.035}
+ 216.4875n {vc+0.05} 228.8875n {vc+0.05} 228.9875n {vc-0.05} 241.3875n {vc-0.05} 241.4875n {vc-0.0546875} 242.1875n {vc-0.0546875}
+ 245.3125n {vc+0.0546875} 248.4375n {vc-0.0546875} 251.5625n {vc+0.0546875} 254.6875n {vc-0.0546875} 260.1375n {vc-0.0546875} 260.2375n {vc+0.015625}
+ 260.9375n {vc+0.015625} 264.0625n {vc-0.015625} 267.1875n {vc+0.015625} 270.3125n {vc-0.015625} 273.4375n {vc+0.015625} 278.8875n {vc+0.015625}
+ 278.9875n {vc})
Vx2n x2n_src 0 pwl(0n {vc} 153.8875n {vc} 153.9875n {vc} 166.3875n {vc} 166.4875n {vc-0.025} 178.8875n {vc-0.025}
+ 178.9875n {vc} 191.3875n {vc} 191.4875n {vc+0.035} 203.8875n {vc+0.035} 203.9875n {vc-0.035} 216.3875n {vc-0.035}
+ 216.4875n {vc-0.05} 228.8875n {vc-0.05} 228.9875n {vc+0.05} 241.3875n {vc+0.05} 241.4875n {vc+0.0546875} 242.1875n {vc+0.0546875}
+ 245.3125n {vc-0.0546875} 248.4375n {vc+0.0546875} 251.5625n {vc-0.0546875} 254.6875n {vc+0.0546875} 260.1375n {vc+0.0546875} 260.2375n {vc-0.015625}
+ 260.9375n {vc-0.015625} 264.0625n {vc+0.015625} 267.1875n {vc-0.015625} 270.3125n {vc+0.015625} 273.4375n {vc-0.015625} 278.8875n {vc-0.015625}
+ 278.9875n {vc})
Vx1p x1p_src 0 pwl(0n {vc} 153.8875n {vc} 153.9875n {vc} 166.3875n {vc} 166.4875n {vc} 178.8875n {vc}
+ 178.9875n {vc+0.025} 191.3875n {vc+0.025} 191.4875n {vc} 203.8875n {vc} 203.9875n {vc-0.1} 216.3875n {vc-0.1}
+ 216.4875n {vc} 228.8875n {vc} 228.9875n {vc} 241.3875n {vc} 241.4875n {vc} 260.1375n {vc}
+ 260.2375n {vc} 278.8875n {vc} 278.9875n {vc})
Vx1n x1n_src 0 pwl(0n {vc} 153.8875n {vc} 153.9875n {vc} 166.3875n {vc} 166.4875n {vc} 178.8875n {vc}
+ 178.9875n {vc-0.025} 191.3875n {vc-0.025} 191.4875n {vc} 203.8875n {vc} 203.9875n {vc+0.1} 216.3875n {vc+0.1}
+ 216.4875n {vc} 228.8875n {vc} 228.9875n {vc} 241.3875n {vc} 241.4875n {vc} 260.1375n {vc}
+ 260.2375n {vc} 278.8875n {vc} 278.9875n {vc})
Rx2p x2p_src x2p 1k
Rx2n x2n_src x2n 1k
Rx1p x1p_src x1p 1k
Rx1n x1n_src x1n 1k

Xtri clk 0 trip trin vocm nbias vdd_tri 0 rs_tri
Xcmp x2p x2n x1p x1n trip trin clk p clkr nbias vdd_cmp 0 rs_cmp
Cp p 0 40f ; estimated rs_tdc load, 16 flop inputs
Cclkr clkr 0 15f ; estimated rs_dline input load

* DAC with the summing nodes held by sources, split to read switch and sink currents
Xdac dsrc s1p_sink s1n_sink nbias vdd_dac 0 rs_dac
Xsw pq pqb dsrc s1p_sw s1n_sw vdd_dac 0 rs_dacsw
Vs1p_sw s1p_hold 0 {vc}
Vs1n_sw s1n_hold 0 {vc}
Rs1p s1p_hold s1p_sw 100
Rs1n s1n_hold s1n_sw 100
Vs1p_sink s1p_sink 0 {vc}
Vs1n_sink s1n_sink 0 {vc}
Vpq pq_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
Vpqb pqb_src 0 pulse({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
Rpq pq_src pq 100
Rpqb pqb_src pqb 100

* start the caps at their midpoints
.ic v(trip)={vc} v(trin)={vc} v(xtri.ap)={vdd/2} v(xtri.an)={vdd/2} v(xtri.cm)={vdd/2}

.control
set num_threads=1
save v(trip) v(trin) v(x2p) v(x2n) v(x1p) v(x1n) v(clk) v(p) v(clkr) v(vdd_sense) v(xcmp.sa1) v(xcmp.sa2) i(Vcmp) i(Vdac) i(Vs1p_sw) i(Vs1n_sw) i(Vs1p_sink) i(Vs1n_sink)
echo "cmp: transient 0 to 280 ns"
tran 5p 280n 150n
let tp = 6.25e-9
let vd = v(trip) - v(trin)
let ov = 2*(v(x2p) - v(x2n)) - vd
let k = 0
let t0 = 0

* find each window's crossings and output edges, one period from a rising CLK edge
meas tran vdd_now avg v(vdd_sense) from=160n to=170n
let vhalf = vdd_now/2
let starts = vector(9)
let starts[0] = 24
let starts[1] = 26
let starts[2] = 28
let starts[3] = 30
let starts[4] = 32
let starts[5] = 34
let starts[6] = 36
let starts[7] = 38
let starts[8] = 41
let rise = vector(9)
let fall = vector(9)
let width = vector(9)
foreach j 0 1 2 3 4 5 6 7 8
  let t0 = (starts[$j] + 1.75)*tp
  meas tran tovr when ov=0 rise=1 from=$&t0
  meas tran tovf when ov=0 fall=1 from=$&t0
  meas tran tpr when v(p)=$&vhalf rise=1 from=$&t0
  meas tran tpf when v(p)=$&vhalf fall=1 from=$&tpr
  let rise[$j] = 1e12*(tpr - tovr)
  let fall[$j] = 1e12*(tpf - tovf)
  let width[$j] = 1e12*(tpf - tpr)
  let r = rise[$j]
  let f = fall[$j]
  let w = width[$j]
  echo "window $j: rise $&r ps, fall $&f ps, width $&w ps"
end

* delays and replica in the zero window
let t0 = (starts[0] + 1.75)*tp
let t1 = t0 + tp
meas tran tckr when v(clk)=$&vhalf rise=1 from=$&t0
meas tran tckf when v(clk)=$&vhalf fall=1 from=$&t0
meas tran tclkr when v(clkr)=$&vhalf rise=1 from=$&tckr
meas tran tclkrf when v(clkr)=$&vhalf fall=1 from=$&tckf
meas tran tovr when ov=0 rise=1 from=$&t0
meas tran tovf when ov=0 fall=1 from=$&t0
meas tran tpr when v(p)=$&vhalf rise=1 from=$&t0
meas tran tpf when v(p)=$&vhalf fall=1 from=$&tpr
let tslope0 = tovr - 0.2e-9
let tslope1 = tovr + 0.2e-9
meas tran ov0 find ov at=$&tslope0
meas tran ov1 find ov at=$&tslope1
meas tran vsa1 max v(xcmp.sa1) from=$&t0 to=$&t1
meas tran vsa2 max v(xcmp.sa2) from=$&t0 to=$&t1

* bottom vertex from straight lines through the ramps at +-150 mV
meas tran tf1 when vd=0.15 fall=1 from=$&t0
meas tran tf2 when vd=-0.15 fall=1 from=$&t0
meas tran tr1 when vd=-0.15 rise=1 from=$&t0
meas tran tr2 when vd=0.15 rise=1 from=$&t0
meas tran icmp avg i(Vcmp) from=$&t0 to=$&t1
meas tran idac avg i(Vdac) from=$&t0 to=$&t1
meas tran iswp avg i(Vs1p_sw) from=$&t0 to=$&t1
meas tran iswn avg i(Vs1n_sw) from=$&t0 to=$&t1
meas tran isinkp avg i(Vs1p_sink) from=$&t0 to=$&t1
meas tran isinkn avg i(Vs1n_sink) from=$&t0 to=$&t1
let sf = 0.3/(tf2-tf1)
let sr = 0.3/(tr2-tr1)
let tbot = (sf*tf2 + sr*tr1)/(sf+sr)
let vertex_ps = 1e12*(tbot - tckf)
let tcmp_rise_ps = rise[0]
let tcmp_fall_ps = fall[0]
let tcmp_edge_diff_ps = abs(rise[0] - fall[0])
let tcmp_mean_ps = (rise[0] + fall[0])/2
let centre_ps = 1e12*((tpr + tpf)/2 - tckf)
let treplica_ps = 1e12*(tclkr - tckr)
let treplica_fall_ps = 1e12*(tclkrf - tckf)
let wanted_ps = centre_ps - 98 - 60
let residual_ps = treplica_ps - wanted_ps
let ov_slope = 1000*(ov1 - ov0)/0.4
let offset_mv = ov_slope*(rise[0] - fall[0])/2000
let tail_headroom_mv = 1000*(vdd_now - max(vsa1, vsa2))
let idd_ma = -1000*icmp

* x1 weight from the width shifts, small and large
let k_x1 = (width[2] - width[0])/(width[1] - width[0])
let width_per_volt = (width[1] - width[0])/0.05
let k_x1_large = (0.14 - (width[4] - width[3])/width_per_volt)/0.2

* delay change with the crossing level and with x2 slope, worst edge
let level_rise = max(abs(rise[5] - rise[0]), abs(rise[6] - rise[0]))
let level_fall = max(abs(fall[5] - fall[0]), abs(fall[6] - fall[0]))
let tcmp_level_ps = max(level_rise, level_fall)
let slope_rise = max(rise[7], max(rise[8], rise[0])) - min(rise[7], min(rise[8], rise[0]))
let slope_fall = max(fall[7], max(fall[8], fall[0])) - min(fall[7], min(fall[8], fall[0]))
let tcmp_slope_ps = max(slope_rise, slope_fall)

let idac_ua = 1e6*(iswp + iswn)
let isinkp_ua = -1e6*isinkp
let isinkn_ua = -1e6*isinkn
let isink_ua = (isinkp_ua + isinkn_ua)/2
let idd_dac_ma = -1000*idac
echo "tcmp_rise_ps = $&tcmp_rise_ps"
echo "tcmp_fall_ps = $&tcmp_fall_ps"
echo "tcmp_edge_diff_ps = $&tcmp_edge_diff_ps"
echo "tcmp_mean_ps = $&tcmp_mean_ps"
echo "tcmp_slope_ps = $&tcmp_slope_ps"
echo "tcmp_level_ps = $&tcmp_level_ps"
let tcmp_rise_fast_ps = rise[7]
let tcmp_fall_fast_ps = fall[7]
let tcmp_rise_slow_ps = rise[8]
let tcmp_fall_slow_ps = fall[8]
echo "tcmp_rise_fast_ps = $&tcmp_rise_fast_ps"
echo "tcmp_fall_fast_ps = $&tcmp_fall_fast_ps"
echo "tcmp_rise_slow_ps = $&tcmp_rise_slow_ps"
echo "tcmp_fall_slow_ps = $&tcmp_fall_slow_ps"
echo "k_x1 = $&k_x1"
echo "k_x1_large = $&k_x1_large"
echo "offset_mv = $&offset_mv"
echo "ov_slope_mv_per_ns = $&ov_slope"
echo "vertex_ps = $&vertex_ps"
echo "centre_ps = $&centre_ps"
echo "treplica_ps = $&treplica_ps"
echo "treplica_fall_ps = $&treplica_fall_ps"
echo "wanted_ps = $&wanted_ps"
echo "residual_ps = $&residual_ps"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "idd_ma = $&idd_ma"
echo "idac_ua = $&idac_ua"
echo "isinkp_ua = $&isinkp_ua"
echo "isinkn_ua = $&isinkn_ua"
echo "isink_ua = $&isink_ua"
echo "idd_dac_ma = $&idd_dac_ma"
.endc

.end
