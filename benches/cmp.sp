rs_cmp comparator, clock replica and DAC bench

.param tper=6.25n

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
Vocm vocm_src 0 {vdd/2-0.2}
Rocm vocm_src vocm 10k

* clock starts high a quarter period before its falling edge, where the triangle crosses zero
Vclk clk_src 0 pulse({vdd} 0 {tper/4} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 50

* slow differential ramp around vocm, -60 mV to +60 mV in 300 ns, through the OTA output resistance
Vinp inp_src 0 pwl(0 {vdd/2-0.2-0.03} 300n {vdd/2-0.2+0.03})
Vinn inn_src 0 pwl(0 {vdd/2-0.2+0.03} 300n {vdd/2-0.2-0.03})
Rinp inp_src inp 1k
Rinn inn_src inn 1k

Xtri clk trip trin vocm nbias vdd_tri 0 rs_tri
Xcmp inp inn trip trin clk p clkr nbias vdd_cmp 0 rs_cmp
Cp p 0 40f ; estimated rs_tdc load, 16 flop inputs
Cclkr clkr 0 15f ; estimated rs_dline input load

* DAC with the summing nodes held by sources, split to read switch and sink currents
Xdac dsrc s1p_sink s1n_sink nbias vdd_dac 0 rs_dac
Xsw pq pqb dsrc s1p_sw s1n_sw vdd_dac 0 rs_dacsw
Vs1p_sw s1p_hold 0 {vdd/2-0.2}
Vs1n_sw s1n_hold 0 {vdd/2-0.2}
Rs1p s1p_hold s1p_sw 100
Rs1n s1n_hold s1n_sw 100
Vs1p_sink s1p_sink 0 {vdd/2-0.2}
Vs1n_sink s1n_sink 0 {vdd/2-0.2}
Vpq pq_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
Vpqb pqb_src 0 pulse({vdd} 0 1n 50p 50p {tper/2-50p} {tper})
Rpq pq_src pq 100
Rpqb pqb_src pqb 100

* start the caps at their midpoints
.ic v(trip)={vdd/2-0.2} v(trin)={vdd/2-0.2} v(xtri.ap)={vdd/2} v(xtri.an)={vdd/2} v(xtri.cm)={vdd/2}

.control
set num_threads=1
save v(trip) v(trin) v(inp) v(inn) v(clk) v(p) v(clkr) v(vdd_sense) i(Vcmp) i(Vdac) i(Vs1p_sw) i(Vs1n_sw) i(Vs1p_sink) i(Vs1n_sink)
echo "cmp: transient 0 to 300 ns"
tran 5p 300n 200n
let tp = 6.25e-9
* take one period starting just before a rising CLK edge, where the input is near zero
let t0 = 38*tp + tp*0.75
let t1 = t0 + tp
let th = t0 - tp/2
let vd = v(trip) - v(trin)
let ov = v(inp) - v(inn) - vd
meas tran vdd_now avg v(vdd_sense) from=$&t0 to=$&t1
let vhalf = vdd_now/2
meas tran tckr when v(clk)=$&vhalf rise=1 from=$&t0
meas tran tckf when v(clk)=$&vhalf fall=1 from=$&t0
meas tran tclkr when v(clkr)=$&vhalf rise=1 from=$&tckr
meas tran tclkrf when v(clkr)=$&vhalf fall=1 from=$&tckf
meas tran tovr when ov=0 rise=1 from=$&t0
meas tran tovf when ov=0 fall=1 from=$&t0
meas tran tpr when v(p)=$&vhalf rise=1 from=$&tovr
meas tran tpf when v(p)=$&vhalf fall=1 from=$&tovf
let tslope0 = tovr - 0.2e-9
let tslope1 = tovr + 0.2e-9
meas tran ov0 find ov at=$&tslope0
meas tran ov1 find ov at=$&tslope1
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
let tcmp_rise_ps = 1e12*(tpr - tovr)
let tcmp_fall_ps = 1e12*(tpf - tovf)
let centre_ps = 1e12*((tpr + tpf)/2 - tckf)
let treplica_ps = 1e12*(tclkr - tckr)
let treplica_fall_ps = 1e12*(tclkrf - tckf)
let wanted_ps = centre_ps - 98 - 60
let residual_ps = treplica_ps - wanted_ps
let ov_slope = 1000*(ov1 - ov0)/0.4
let idd_ma = -1000*icmp
let idac_ua = 1e6*(iswp + iswn)
let isinkp_ua = -1e6*isinkp
let isinkn_ua = -1e6*isinkn
let isink_ua = (isinkp_ua + isinkn_ua)/2
let idd_dac_ma = -1000*idac
echo "tcmp_rise_ps = $&tcmp_rise_ps"
echo "tcmp_fall_ps = $&tcmp_fall_ps"
echo "ov_slope_mv_per_ns = $&ov_slope"
echo "vertex_ps = $&vertex_ps"
echo "centre_ps = $&centre_ps"
echo "treplica_ps = $&treplica_ps"
echo "treplica_fall_ps = $&treplica_fall_ps"
echo "wanted_ps = $&wanted_ps"
echo "residual_ps = $&residual_ps"
echo "idd_ma = $&idd_ma"
echo "idac_ua = $&idac_ua"
echo "isinkp_ua = $&isinkp_ua"
echo "isinkn_ua = $&isinkn_ua"
echo "isink_ua = $&isink_ua"
echo "idd_dac_ma = $&idd_dac_ma"
.endc

.end
