Early-late flop: skew at which EARLY flips

.param tap={6.25n/16} ramp=400p
.param t1=0.2n t2=3.2n wide=1.5n skew1=100p skew=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* tap edges
* Each tap is driven through a copy of the line's tap buffer from a slow ramp, which stands in for the starved
* node behind it, and the sources are inverted because the buffer inverts. A short first period with tapd late
* sets EARLY low, and the taps rise again at t2 for the test.
vxa0 xa0 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t1+wide} 0 {t1+wide+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
vxd xd 0 pwl(0 {vdd} {t1+skew1} {vdd} {t1+skew1+ramp} 0 {t1+skew1+wide} 0 {t1+skew1+wide+ramp} {vdd}
+ {t2+skew} {vdd} {t2+skew+ramp} 0)
vxa4 xa4 0 pwl(0 {vdd} {t1+3*tap} {vdd} {t1+3*tap+ramp} 0 {t1+3*tap+wide} 0 {t1+3*tap+wide+ramp} {vdd}
+ {t2+3*tap} {vdd} {t2+3*tap+ramp} 0)
xba0 tapa0 xa0 vdda 0 tapbuf
xbd tapd xd vdda 0 tapbuf
xba4 tapa4 xa4 vdda 0 tapbuf

.subckt tapbuf out in vdda vss
Xp out in vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends tapbuf

* idle capture clocks and p, held low through 50 ohm
vlow lows 0 0
rlow lows low 50
vp ps 0 0
rp ps p 50

* tapd is also capture flop 1's clock, as in the modulator
xtdc p tapa0 tapd low low tapa4 low low low low low low low low low low low low tapd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

* q1 and q4 into the pulse generator's buffers, EARLY into a logic input
Xq1n q1l q1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xq1p q1l q1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xq4n q4l q4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xq4p q4l q4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xlp el early vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xln el early 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.control
set num_threads=1
let offset_ps = 1000
let edge_ps = 0
let delay_ps = 0
let lo = -64e-12
let hi = 64e-12
let alo = 0
let ahi = 0
let s = 0
let dec = 0
let ends_ok = 1
let tread = 5.2e-9

* bracket ends first, then halve the bracket to 0.5 ps
echo early: bracket -64 to 64 ps
let k = 0
while k < 20
  if k = 0
    let s = lo
  end
  if k = 1
    let s = hi
  end
  if k > 1
    if hi - lo < 0.501e-12
      break
    end
    let s = (lo + hi)/2
  end
  alterparam skew = $&s
  reset
  save tapa0 tapd early vdda vddd
  tran 1p 5.3n
  meas tran va find v(vdda) at=0.5n
  meas tran vd find v(vddd) at=0.5n
  let vh = va/2
  let vhd = vd/2
  meas tran ta0 when v(tapa0)=$&vh rise=2
  meas tran tad when v(tapd)=$&vh rise=2
  meas tran eread find v(early) at=$&tread
  let dec = eread gt vhd
  let arr = 1e12*(tad - ta0)
  echo early: skew $&s arrival $&arr ps early $&dec

  * tap edge and EARLY's delay after tapa0
  if k = 0
    let v10 = 0.1*va
    let v90 = 0.9*va
    meas tran t10 when v(tapa0)=$&v10 rise=2
    meas tran t90 when v(tapa0)=$&v90 rise=2
    meas tran tearly when v(early)=$&vhd rise=1 td=3n
    let edge_ps = 1e12*(t90 - t10)
    let delay_ps = 1e12*(tearly - ta0)
  end

  if k = 0
    if dec < 0.5
      let ends_ok = 0
      break
    end
  end
  if k = 1
    if dec > 0.5
      let ends_ok = 0
      break
    end
  end
  if dec > 0.5
    let lo = s
    let alo = tad - ta0
  else
    let hi = s
    let ahi = tad - ta0
  end
  let k = k + 1
end

if ends_ok > 0.5
  let offset_ps = 1e12*(alo + ahi)/2
else
  echo early: no flip inside the bracket
end

print offset_ps edge_ps delay_ps
.endc
.end
