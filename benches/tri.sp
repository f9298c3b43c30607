rs_tri triangle bench

.param tper=6.25n

* supplies, one per block for current readout
Vtri vdd_tri 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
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

Xtri clk 0 trip trin vocm nbias vdd_tri 0 rs_tri
Xcmp vocm vocm vocm vocm trip trin clk p clkr nbias vdd_cmp 0 rs_cmp
Cp p 0 40f ; estimated rs_tdc load, 16 flop inputs
Cclkr clkr 0 15f ; estimated rs_dline input load

* start the caps at the midpoint
.ic v(trip)={vdd/2-0.2} v(trin)={vdd/2-0.2} v(xtri.ap)={vdd/2} v(xtri.an)={vdd/2} v(xtri.cm)={vdd/2}

.control
set num_threads=1
save v(trip) v(trin) v(clk) v(vocm) v(vdd_sense) i(Vtri)
echo "tri: transient 0 to 300 ns"
tran 5p 300n 200n
let tp = 6.25e-9
* take one period starting just before a rising CLK edge
let t0 = 46*tp + tp*0.75
let t1 = t0 + tp
let th = t0 - tp/2
let vd = v(trip) - v(trin)
meas tran vmax max vd from=$&t0 to=$&t1
meas tran vmin min vd from=$&t0 to=$&t1
meas tran ppmax max v(trip) from=$&t0 to=$&t1
meas tran ppmin min v(trip) from=$&t0 to=$&t1
meas tran pnmax max v(trin) from=$&t0 to=$&t1
meas tran pnmin min v(trin) from=$&t0 to=$&t1
meas tran vcm avg v(vocm) from=$&t0 to=$&t1
meas tran vdd_now avg v(vdd_sense) from=$&t0 to=$&t1
meas tran itri avg i(Vtri) from=$&t0 to=$&t1
* ramps between +-150 mV: falling after the rising CLK edge, rising after the falling one
meas tran tf1 when vd=0.15 fall=1 from=$&t0
meas tran tf2 when vd=-0.15 fall=1 from=$&t0
meas tran tr1 when vd=-0.15 rise=1 from=$&t0
meas tran tr2 when vd=0.15 rise=1 from=$&t0
meas tran tr0 when vd=0.15 rise=1 from=$&th
meas tran tckr when v(clk)=$&vdd_now/2 rise=1 from=$&t0
meas tran tckf when v(clk)=$&vdd_now/2 fall=1 from=$&t0
* midpoints: each side at the zero crossings of trip - trin
meas tran tz1 when vd=0 fall=1 from=$&t0
meas tran tz2 when vd=0 rise=1 from=$&t0
meas tran zp1 find v(trip) at=$&tz1
meas tran zp2 find v(trip) at=$&tz2
meas tran zn1 find v(trin) at=$&tz1
meas tran zn2 find v(trin) at=$&tz2
let sf = 0.3/(tf2-tf1)
let sr = 0.3/(tr2-tr1)
let ttop = (sr*tr0 + sf*tf1)/(sr+sf)
let tbot = (sf*tf2 + sr*tr1)/(sf+sr)
let amp_mv = 1000*(vmax-vmin)/2
let pkp = 1000*((ppmax+ppmin)/2 - vcm)
let pkn = 1000*((pnmax+pnmin)/2 - vcm)
let midpk_mv = max(abs(pkp), abs(pkn))
let midp = 1000*((zp1+zp2)/2 - vcm)
let midn = 1000*((zn1+zn2)/2 - vcm)
let mid_mv = max(abs(midp), abs(midn))
let slope_err_pct = 100*(sf/sr - 1)
let vtop_ps = 1e12*(ttop - tckr)
let vbot_ps = 1e12*(tbot - tckf)
let vertex_ps = (vtop_ps + vbot_ps)/2
let idd_ma = -1000*itri
echo "amp_mv = $&amp_mv"
echo "mid_mv = $&mid_mv"
echo "midpk_mv = $&midpk_mv"
echo "midp_mv = $&midp"
echo "midn_mv = $&midn"
echo "slope_err_pct = $&slope_err_pct"
echo "vertex_ps = $&vertex_ps"
echo "vertex_top_ps = $&vtop_ps"
echo "vertex_bottom_ps = $&vbot_ps"
echo "idd_ma = $&idd_ma"
.endc

.end
