Feedback charge of every code into the first integrator

* trim bits, and the p edges placed from the measured tap 0 and tap spacing
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0 toff=0.2n tap=390.625p

* span that the trim search aims at, in periods; 1.03 and 0.97 force the span 3% long and short
.param span_aim=1

* codes=1 records every code at the corner's own VDDD instead of codes 1, 8 and 15 at each end of VDDD
.param codes=0

.include ../blocks/rs_int1.sp

* supplies and bias, and the span aim as a node the control block can read
vaim spanaim 0 {span_aim}
vcodes codesel 0 {codes}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
ibias 0 nbias 10u
xbias nbias vcm vocm vdda 0 rs_bias

* clock through 50 ohm with 100 ps edges
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clksrc clkr 50

* trim from VDDD-level sources
vtrim5 trim5 0 {t5*vddd}
vtrim4 trim4 0 {t4*vddd}
vtrim3 trim3 0 {t3*vddd}
vtrim2 trim2 0 {t2*vddd}
vtrim1 trim1 0 {t1*vddd}
vtrim0 trim0 0 {t0*vddd}

* PWL level p through 200 ohm, each edge midway between two capture instants
* The source below is written by `python -m retime_sigma.charge pwl` from the code sequence that the post
* script reads back: every code once, then codes 1, 8 and 15 after short and long codes, then codes 0 and 16.
vp psrc 0 pwl(
+ 0 0 {0n+toff+3.5*tap-50p} {0*vdd} {0n+toff+3.5*tap+50p} {1*vdd} {0n+toff+11.5*tap-50p} {1*vdd}
+ {0n+toff+11.5*tap+50p} {0*vdd} {6.25n+toff+3.5*tap-50p} {0*vdd} {6.25n+toff+3.5*tap+50p} {1*vdd} {6.25n+toff+11.5*tap-50p} {1*vdd}
+ {6.25n+toff+11.5*tap+50p} {0*vdd} {12.5n+toff+6.5*tap-50p} {0*vdd} {12.5n+toff+6.5*tap+50p} {1*vdd} {12.5n+toff+7.5*tap-50p} {1*vdd}
+ {12.5n+toff+7.5*tap+50p} {0*vdd} {12.5n+toff+15.5*tap-50p} {0*vdd} {12.5n+toff+15.5*tap+50p} {1*vdd} {18.75n+toff+14.5*tap-50p} {1*vdd}
+ {18.75n+toff+14.5*tap+50p} {0*vdd} {25n+toff+6.5*tap-50p} {0*vdd} {25n+toff+6.5*tap+50p} {1*vdd} {25n+toff+8.5*tap-50p} {1*vdd}
+ {25n+toff+8.5*tap+50p} {0*vdd} {28.125n+toff+8.5*tap-50p} {0*vdd} {28.125n+toff+8.5*tap+50p} {1*vdd} {31.25n+toff+14.5*tap-50p} {1*vdd}
+ {31.25n+toff+14.5*tap+50p} {0*vdd} {37.5n+toff+5.5*tap-50p} {0*vdd} {37.5n+toff+5.5*tap+50p} {1*vdd} {37.5n+toff+8.5*tap-50p} {1*vdd}
+ {37.5n+toff+8.5*tap+50p} {0*vdd} {40.625n+toff+8.5*tap-50p} {0*vdd} {40.625n+toff+8.5*tap+50p} {1*vdd} {43.75n+toff+13.5*tap-50p} {1*vdd}
+ {43.75n+toff+13.5*tap+50p} {0*vdd} {50n+toff+5.5*tap-50p} {0*vdd} {50n+toff+5.5*tap+50p} {1*vdd} {50n+toff+9.5*tap-50p} {1*vdd}
+ {50n+toff+9.5*tap+50p} {0*vdd} {56.25n+toff+1.5*tap-50p} {0*vdd} {56.25n+toff+1.5*tap+50p} {1*vdd} {56.25n+toff+13.5*tap-50p} {1*vdd}
+ {56.25n+toff+13.5*tap+50p} {0*vdd} {62.5n+toff+4.5*tap-50p} {0*vdd} {62.5n+toff+4.5*tap+50p} {1*vdd} {62.5n+toff+9.5*tap-50p} {1*vdd}
+ {62.5n+toff+9.5*tap+50p} {0*vdd} {68.75n+toff+1.5*tap-50p} {0*vdd} {68.75n+toff+1.5*tap+50p} {1*vdd} {68.75n+toff+12.5*tap-50p} {1*vdd}
+ {68.75n+toff+12.5*tap+50p} {0*vdd} {75n+toff+4.5*tap-50p} {0*vdd} {75n+toff+4.5*tap+50p} {1*vdd} {75n+toff+10.5*tap-50p} {1*vdd}
+ {75n+toff+10.5*tap+50p} {0*vdd} {81.25n+toff+2.5*tap-50p} {0*vdd} {81.25n+toff+2.5*tap+50p} {1*vdd} {81.25n+toff+12.5*tap-50p} {1*vdd}
+ {81.25n+toff+12.5*tap+50p} {0*vdd} {87.5n+toff+3.5*tap-50p} {0*vdd} {87.5n+toff+3.5*tap+50p} {1*vdd} {87.5n+toff+10.5*tap-50p} {1*vdd}
+ {87.5n+toff+10.5*tap+50p} {0*vdd} {93.75n+toff+2.5*tap-50p} {0*vdd} {93.75n+toff+2.5*tap+50p} {1*vdd} {93.75n+toff+11.5*tap-50p} {1*vdd}
+ {93.75n+toff+11.5*tap+50p} {0*vdd} {93.75n+toff+15.5*tap-50p} {0*vdd} {93.75n+toff+15.5*tap+50p} {1*vdd} {100n+toff+14.5*tap-50p} {1*vdd}
+ {100n+toff+14.5*tap+50p} {0*vdd} {106.25n+toff+6.5*tap-50p} {0*vdd} {106.25n+toff+6.5*tap+50p} {1*vdd} {106.25n+toff+7.5*tap-50p} {1*vdd}
+ {106.25n+toff+7.5*tap+50p} {0*vdd} {112.5n+toff+6.5*tap-50p} {0*vdd} {112.5n+toff+6.5*tap+50p} {1*vdd} {112.5n+toff+7.5*tap-50p} {1*vdd}
+ {112.5n+toff+7.5*tap+50p} {0*vdd} {112.5n+toff+15.5*tap-50p} {0*vdd} {112.5n+toff+15.5*tap+50p} {1*vdd} {118.75n+toff+14.5*tap-50p} {1*vdd}
+ {118.75n+toff+14.5*tap+50p} {0*vdd} {118.75n+toff+15.5*tap-50p} {0*vdd} {118.75n+toff+15.5*tap+50p} {1*vdd} {125n+toff+14.5*tap-50p} {1*vdd}
+ {125n+toff+14.5*tap+50p} {0*vdd} {131.25n+toff+3.5*tap-50p} {0*vdd} {131.25n+toff+3.5*tap+50p} {1*vdd} {131.25n+toff+11.5*tap-50p} {1*vdd}
+ {131.25n+toff+11.5*tap+50p} {0*vdd} {137.5n+toff+6.5*tap-50p} {0*vdd} {137.5n+toff+6.5*tap+50p} {1*vdd} {137.5n+toff+7.5*tap-50p} {1*vdd}
+ {137.5n+toff+7.5*tap+50p} {0*vdd} {143.75n+toff+3.5*tap-50p} {0*vdd} {143.75n+toff+3.5*tap+50p} {1*vdd} {143.75n+toff+11.5*tap-50p} {1*vdd}
+ {143.75n+toff+11.5*tap+50p} {0*vdd} {150n+toff+15.5*tap-50p} {0*vdd} {150n+toff+15.5*tap+50p} {1*vdd})
rp psrc p 200

* retimed feedback path
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda 0 rs_dline
xtdc p tapa0 tapa16 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc
xpulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 pq pqb vdda 0 rs_pulse
xdacsw pq pqb dsrc d1p d1n vdda 0 rs_dacsw
xdac dsrc s1p s1n nbias vdda 0 rs_dac

* read the charge in the switch drains
vm1p d1p s1p 0
vm1n d1n s1n 0

* first integrator, inputs at VCM through the source resistance
rinp vcmsrc vinp 100
rinn vcmsrc vinn 100
xint1 vinp vinn s1p s1n x1p x1n rst vocm nbias vdda 0 rs_int1

* Hold the integrator in reset for its first nanosecond only. With rst low throughout, nothing defines
* its operating point, and an initial condition on x1 and s1 leaves its common mode settling for
* several periods at slow_hot.
vrst rstsrc 0 pwl(0 {vddd} 1n {vddd} 1.1n 0)
rrst rstsrc rst 100

.ic v(xpulse.lq)=0 v(xpulse.lqb)={vdd}

.control
set num_threads=1

* search the largest trim code whose span still exceeds one period, as the calibration does
* The line's span goes about as 1/(k + code), with k near 193 for the base of 143 units plus the cells' fixed
* delay. From the second run on, k comes from the last two spans, and each run aims at the boundary from its
* own span within the codes still open. The search runs with a relaxed tolerance, which resolves the span to a
* few ps, and the run at the chosen code places p. Its runs stop just after the second clock edge's span,
* and a span too long to end by then reads as 10 ns.
* Every run starts its operating point from source stepping, with 1 pS from each node to ground. At
* slow_cold, Newton and gmin stepping end in NaN and the run gives no figures, and source stepping converges
* only with the shunt in place. The shunt equals the gmin that every junction carries already and draws
* about 1 pA, far below what the charge windows resolve. A reset drops these options, so each run sets them.
set low = -1
set high = 64
set trial = 40
set kfit = 193
set prev_code = -1
set prev_span = 0
repeat 7
  let open = $high - $low
  if open > 1
    let b5 = floor($trial/32)
    let b4 = floor($trial/16) - 2*floor($trial/32)
    let b3 = floor($trial/8) - 2*floor($trial/16)
    let b2 = floor($trial/4) - 2*floor($trial/8)
    let b1 = floor($trial/2) - 2*floor($trial/4)
    let b0 = $trial - 2*floor($trial/2)
    alterparam t5 = $&b5
    alterparam t4 = $&b4
    alterparam t3 = $&b3
    alterparam t2 = $&b2
    alterparam t1 = $&b1
    alterparam t0 = $&b0
    echo "charge: run at trim code $trial"
    reset
    option reltol=1e-3 chgtol=1e-12 rshunt=1e12 gminsteps=0 noopiter
    save v(clkr) v(tapa0) v(tapa16) v(vdda) v(vddd) v(spanaim) v(codesel)
    tran 50p 16n
    let target = 6.25e-9*v(spanaim)[0]
    let half = 0.5*v(vdda)[0]
    meas tran tc when v(clkr)=$&half rise=2
    meas tran ta when v(tapa0)=$&half rise=2
    let tfrom = ta + 3.125e-9
    let tb = ta + 10e-9
    meas tran tb when v(tapa16)=$&half rise=1 from=$&tfrom
    let span = tb - ta

    * fit k to the last two runs
    let kfit = $kfit
    if $prev_code > -0.5
      let dspan = abs(span - $prev_span)
      if dspan > 1e-13
        let kfit = (span*$trial - $prev_span*$prev_code)/($prev_span - span)
        let kfit = max(50, min(1000, kfit))
      end
    end
    set kfit = "$&kfit"
    set prev_code = $trial
    let last_span = span
    set prev_span = "$&last_span"
    let aim = floor(span*(kfit + $trial)/target - kfit)
    set keep = 0
    if span > target
      set keep = 1
    end
    if $trial < 0.5
      set keep = 1
    end
    if $keep > 0
      let offset = ta - tc + 50e-12
      let spacing = (tb - ta)/16
      let span_ps = (tb - ta)*1e12
      set offset = "$&offset"
      set spacing = "$&spacing"
      set span_ps = "$&span_ps"
      let vcorner = v(vddd)[0]
      set vcorner = "$&vcorner"
    end
    if span > target
      set low = $trial
    else
      set high = $trial
    end
    let next = max($low + 1, min($high - 1, aim))
    set trial = "$&next"
  end
end
let final = max($low, 0)
set code = "$&final"

* confirm the code at full accuracy
* The relaxed search reads the span about 1% long (6.26 against 6.18 ns at fast_cold, code 18), and p edges placed
* from it fall about 125 ps instead of half a tap ahead of tap 16, inside the capture flop's setup time at VDDD
* 1.08 V. So the edges are placed from a full-accuracy run at the chosen code, on its third wave. The code moves to
* the largest one whose span the 1/(k + code) law puts above a period, with k = 193 after the first run and from
* the last two runs after that, for at most three runs.
set runs = 0
set confirmed = 0
set kloc = 193
set prev_code = -1
repeat 3
  if $confirmed < 1
    let b5 = floor($code/32)
    let b4 = floor($code/16) - 2*floor($code/32)
    let b3 = floor($code/8) - 2*floor($code/16)
    let b2 = floor($code/4) - 2*floor($code/8)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b0 = $code - 2*floor($code/2)
    alterparam t5 = $&b5
    alterparam t4 = $&b4
    alterparam t3 = $&b3
    alterparam t2 = $&b2
    alterparam t1 = $&b1
    alterparam t0 = $&b0
    echo "charge: run at trim code $code"
    reset
    option reltol=1e-4 chgtol=1e-14 rshunt=1e12 gminsteps=0 noopiter
    save v(clkr) v(tapa0) v(tapa16) v(vdda) v(vddd) v(spanaim) v(codesel)
    tran 50p 21.5n
    let target = 6.25e-9*v(spanaim)[0]
    let half = 0.5*v(vdda)[0]
    meas tran tc when v(clkr)=$&half rise=3
    meas tran ta when v(tapa0)=$&half rise=3
    let tfrom = ta + 3.125e-9
    meas tran tb when v(tapa16)=$&half rise=1 from=$&tfrom
    let span = tb - ta
    let offset = ta - tc + 50e-12
    let spacing = span/16
    let span_ps = span*1e12
    set offset = "$&offset"
    set spacing = "$&spacing"
    set span_ps = "$&span_ps"
    let vcorner = v(vddd)[0]
    set vcorner = "$&vcorner"
    let every = v(codesel)[0]
    set every = "$&every"
    let runs = $runs + 1
    set runs = "$&runs"

    * fit k to the last two runs
    let kloc = $kloc
    if $prev_code > -0.5
      let dspan = abs(span - $prev_span)
      if dspan > 1e-13
        let kloc = (span*$code - $prev_span*$prev_code)/($prev_span - span)
        let kloc = max(50, min(1000, kloc))
      end
    end
    set kloc = "$&kloc"
    set prev_code = $code
    let last_span = span
    set prev_span = "$&last_span"
    let aim = max(0, min(63, floor(span*(kloc + $code)/target - kloc)))
    if span < target
      let aim = max(0, min($code - 1, aim))
    end
    set confirmed = 1
    if aim <> $code
      if $runs < 3
        set confirmed = 0
        set code = "$&aim"
      end
    end
  end
end
let final = $code
echo "trim_code = $code"
echo "span_ps = $span_ps"
let b5 = floor(final/32)
let b4 = floor(final/16) - 2*floor(final/32)
let b3 = floor(final/8) - 2*floor(final/16)
let b2 = floor(final/4) - 2*floor(final/8)
let b1 = floor(final/2) - 2*floor(final/4)
let b0 = final - 2*floor(final/2)
alterparam t5 = $&b5
alterparam t4 = $&b4
alterparam t3 = $&b3
alterparam t2 = $&b2
alterparam t1 = $&b1
alterparam t0 = $&b0
echo "charge: run at trim code $&final"
alterparam toff = $offset
alterparam tap = $spacing
* end each run once its last window has closed
let offset = $offset
let spacing = $spacing
let stop = 4*6.25e-9 + offset + 6*spacing
set stop_short = "$&stop"
let stop = 27*6.25e-9 + offset + 6*spacing
set stop_full = "$&stop"

* record codes 8, 1 and 15 at both ends of the digital supply
* A 50 ps TMAX bounds the step only between edges.
set wr_singlescale
set wr_vecnames
if $every < 0.5
  foreach supply 1.08 1.32
    set record = charge_vddd_high.txt
    if $supply < 1.2
      set record = charge_vddd_low.txt
    end
    alterparam vddd = $supply
    reset
    * At slow_cold with VDDD at 1.32 V source stepping alone fails from the start, but succeeds once Newton and
    * gmin stepping have failed first, so these runs keep the default order.
    option reltol=1e-4 chgtol=1e-14 rshunt=1e12
    save v(p) v(tapa0) v(tapa16) v(pq) i(vm1p) i(vm1n) v(vdda) v(vddd)
    tran 10p $stop_short 0 50p
    wrdata $record v(p) v(tapa0) v(tapa16) v(pq) i(vm1p) i(vm1n) v(vdda) v(vddd)
  end
end

* or record every code at the corner's own digital supply, at full accuracy
if $every > 0.5
  alterparam vddd = $vcorner
  reset
  option reltol=1e-4 chgtol=1e-14 rshunt=1e12 gminsteps=0 noopiter
  save v(p) v(tapa0) v(tapa16) v(pq) i(vm1p) i(vm1n) v(vdda) v(vddd)
  tran 10p $stop_full 0 50p
  wrdata charge.txt v(p) v(tapa0) v(tapa16) v(pq) i(vm1p) i(vm1n) v(vdda) v(vddd)
end
.endc
.end
