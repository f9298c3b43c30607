Feedback charge of every code into the first integrator

* trim bits, and the p edges placed from the measured tap 0 and tap spacing
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0 toff=0.2n tap=390.625p

.include ../blocks/rs_int1.sp

* supplies and bias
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

* PWM level p through 200 ohm, each edge half a tap ahead of its capturing tap
* Codes by period: 8 8 1 15 2 14 3 13 4 12 5 11 6 10 7 9 0 16 16.
* Each short code is followed by its complement so that x1 stays within half a volt, and codes 0 and
* 16 are read where no edge falls.
vp psrc 0 pwl(0 0 {0n+toff+4.5*tap-50p} 0 {0n+toff+4.5*tap+50p} {vdd} {0n+toff+12.5*tap-50p} {vdd} {0n+toff+12.5*tap+50p} 0 {6.25n+toff+4.5*tap-50p} 0 {6.25n+toff+4.5*tap+50p} {vdd} {6.25n+toff+12.5*tap-50p} {vdd} {6.25n+toff+12.5*tap+50p} 0 {12.5n+toff+7.5*tap-50p} 0 {12.5n+toff+7.5*tap+50p} {vdd} {12.5n+toff+8.5*tap-50p} {vdd} {12.5n+toff+8.5*tap+50p} 0 {18.75n+toff+0.5*tap-50p} 0 {18.75n+toff+0.5*tap+50p} {vdd} {18.75n+toff+15.5*tap-50p} {vdd} {18.75n+toff+15.5*tap+50p} 0 {25n+toff+7.5*tap-50p} 0 {25n+toff+7.5*tap+50p} {vdd} {25n+toff+9.5*tap-50p} {vdd} {25n+toff+9.5*tap+50p} 0 {31.25n+toff+1.5*tap-50p} 0 {31.25n+toff+1.5*tap+50p} {vdd} {31.25n+toff+15.5*tap-50p} {vdd} {31.25n+toff+15.5*tap+50p} 0 {37.5n+toff+6.5*tap-50p} 0 {37.5n+toff+6.5*tap+50p} {vdd} {37.5n+toff+9.5*tap-50p} {vdd} {37.5n+toff+9.5*tap+50p} 0 {43.75n+toff+1.5*tap-50p} 0 {43.75n+toff+1.5*tap+50p} {vdd} {43.75n+toff+14.5*tap-50p} {vdd} {43.75n+toff+14.5*tap+50p} 0 {50n+toff+6.5*tap-50p} 0 {50n+toff+6.5*tap+50p} {vdd} {50n+toff+10.5*tap-50p} {vdd} {50n+toff+10.5*tap+50p} 0 {56.25n+toff+2.5*tap-50p} 0 {56.25n+toff+2.5*tap+50p} {vdd} {56.25n+toff+14.5*tap-50p} {vdd} {56.25n+toff+14.5*tap+50p} 0 {62.5n+toff+5.5*tap-50p} 0 {62.5n+toff+5.5*tap+50p} {vdd} {62.5n+toff+10.5*tap-50p} {vdd} {62.5n+toff+10.5*tap+50p} 0 {68.75n+toff+2.5*tap-50p} 0 {68.75n+toff+2.5*tap+50p} {vdd} {68.75n+toff+13.5*tap-50p} {vdd} {68.75n+toff+13.5*tap+50p} 0 {75n+toff+5.5*tap-50p} 0 {75n+toff+5.5*tap+50p} {vdd} {75n+toff+11.5*tap-50p} {vdd} {75n+toff+11.5*tap+50p} 0 {81.25n+toff+3.5*tap-50p} 0 {81.25n+toff+3.5*tap+50p} {vdd} {81.25n+toff+13.5*tap-50p} {vdd} {81.25n+toff+13.5*tap+50p} 0 {87.5n+toff+4.5*tap-50p} 0 {87.5n+toff+4.5*tap+50p} {vdd} {87.5n+toff+11.5*tap-50p} {vdd} {87.5n+toff+11.5*tap+50p} 0 {93.75n+toff+3.5*tap-50p} 0 {93.75n+toff+3.5*tap+50p} {vdd} {93.75n+toff+12.5*tap-50p} {vdd} {93.75n+toff+12.5*tap+50p} 0 {106.25n+toff+0.5*tap-50p} 0 {106.25n+toff+0.5*tap+50p} {vdd})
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
    reset
    option reltol=1e-3 chgtol=1e-12 rshunt=1e12 gminsteps=0 noopiter
    save v(clkr) v(tapa0) v(tapa16) v(vdda) v(vddd)
    tran 50p 16n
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
    let aim = floor(span*(kfit + $trial)/6.25e-9 - kfit)
    set keep = 0
    if span > 6.25e-9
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
    if span > 6.25e-9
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
    reset
    option reltol=1e-4 chgtol=1e-14 rshunt=1e12 gminsteps=0 noopiter
    save v(clkr) v(tapa0) v(tapa16) v(vdda) v(vddd)
    tran 50p 21.5n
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
    let aim = max(0, min(63, floor(span*(kloc + $code)/6.25e-9 - kloc)))
    if span < 6.25e-9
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
alterparam toff = $offset
alterparam tap = $spacing
* end each run half a tap after its last window
let offset = $offset
let spacing = $spacing
let stop = 3*6.25e-9 + offset + 23.3*spacing
set stop_short = "$&stop"
let stop = 17*6.25e-9 + offset + 22.3*spacing
set stop_full = "$&stop"

* codes 1, 8 and 15 at both ends of the digital supply; a corner at one end takes that end from its own run
foreach supply 1.08 1.32
  set end = high
  if $supply < 1.2
    set end = low
  end
  let step = abs($supply - $vcorner)
  if step > 1e-3
    alterparam vddd = $supply
    reset
    option reltol=1e-4 chgtol=1e-14 rshunt=1e12 gminsteps=0 noopiter
    save i(vm1p) i(vm1n)
    tran 10p $stop_short 0 50p
    let period = 6.25e-9
    let offset = $offset
    let spacing = $spacing
    let idiff = i(vm1n) - i(vm1p)
    let wa = 2*period + offset + 5.3*spacing
    let wb = 2*period + offset + 15.8*spacing
    meas tran q1_x integ idiff from=$&wa to=$&wb
    let wa = 1*period + offset + 3.8*spacing
    let wb = 1*period + offset + 21.3*spacing
    meas tran q8_x integ idiff from=$&wa to=$&wb
    let wa = 3*period + offset + -0.2*spacing
    let wb = 3*period + offset + 22.8*spacing
    meas tran q15_x integ idiff from=$&wa to=$&wb
    set q1_$end = "$&q1_x"
    set q8_$end = "$&q8_x"
    set q15_$end = "$&q15_x"
  end
end

* run every code at the corner's own digital supply, at full accuracy
* A 50 ps TMAX bounds the step only between edges; it moved no code by more than 0.01 tap against 20 ps.
alterparam vddd = $vcorner
reset
option reltol=1e-4 chgtol=1e-14 rshunt=1e12 gminsteps=0 noopiter
save i(vm1p) i(vm1n) v(dsrc) v(vdda) v(xpulse.en5) v(xpulse.qn13) v(xpulse.pl2) v(xpulse.pl3) v(xpulse.pl7) v(xpulse.pl10) v(xpulse.pl11) v(xpulse.pl15)
tran 10p $stop_full 0 50p
let period = 6.25e-9
let offset = $offset
let spacing = $spacing
let half = 0.5*v(vdda)[0]
let idiff = i(vm1n) - i(vm1p)
let isum = i(vm1n) + i(vm1p)
let wa = 16*period + offset + 1.8*spacing
let wb = 16*period + offset + 17.8*spacing
meas tran q0_own integ idiff from=$&wa to=$&wb
let wa = 2*period + offset + 5.3*spacing
let wb = 2*period + offset + 15.8*spacing
meas tran q1_own integ idiff from=$&wa to=$&wb
let wa = 4*period + offset + 6.8*spacing
let wb = 4*period + offset + 16.8*spacing
meas tran q2_own integ idiff from=$&wa to=$&wb
let wa = 6*period + offset + 6.3*spacing
let wb = 6*period + offset + 16.8*spacing
meas tran q3_own integ idiff from=$&wa to=$&wb
let wa = 8*period + offset + 5.8*spacing
let wb = 8*period + offset + 17.8*spacing
meas tran q4_own integ idiff from=$&wa to=$&wb
let wa = 10*period + offset + 5.3*spacing
let wb = 10*period + offset + 17.8*spacing
meas tran q5_own integ idiff from=$&wa to=$&wb
let wa = 12*period + offset + 4.8*spacing
let wb = 12*period + offset + 18.8*spacing
meas tran q6_own integ idiff from=$&wa to=$&wb
let wa = 14*period + offset + 4.3*spacing
let wb = 14*period + offset + 18.8*spacing
meas tran q7_own integ idiff from=$&wa to=$&wb
let wa = 1*period + offset + 3.8*spacing
let wb = 1*period + offset + 21.3*spacing
meas tran q8_own integ idiff from=$&wa to=$&wb
let wa = 15*period + offset + 2.8*spacing
let wb = 15*period + offset + 25.8*spacing
meas tran q9_own integ idiff from=$&wa to=$&wb
let wa = 13*period + offset + 2.8*spacing
let wb = 13*period + offset + 20.3*spacing
meas tran q10_own integ idiff from=$&wa to=$&wb
let wa = 11*period + offset + 1.8*spacing
let wb = 11*period + offset + 20.8*spacing
meas tran q11_own integ idiff from=$&wa to=$&wb
let wa = 9*period + offset + 1.8*spacing
let wb = 9*period + offset + 21.3*spacing
meas tran q12_own integ idiff from=$&wa to=$&wb
let wa = 7*period + offset + 0.8*spacing
let wb = 7*period + offset + 21.8*spacing
meas tran q13_own integ idiff from=$&wa to=$&wb
let wa = 5*period + offset + 0.8*spacing
let wb = 5*period + offset + 22.3*spacing
meas tran q14_own integ idiff from=$&wa to=$&wb
let wa = 3*period + offset + -0.2*spacing
let wb = 3*period + offset + 22.8*spacing
meas tran q15_own integ idiff from=$&wa to=$&wb
let wa = 17*period + offset + 5.8*spacing
let wb = 17*period + offset + 21.8*spacing
meas tran q16_own integ idiff from=$&wa to=$&wb

* take the own run for the end the corner sits at
let low = abs(1.08 - $vcorner)
if low < 1e-3
  set q1_low = "$&q1_own"
  set q8_low = "$&q8_own"
  set q15_low = "$&q15_own"
end
let high = abs(1.32 - $vcorner)
if high < 1e-3
  set q1_high = "$&q1_own"
  set q8_high = "$&q8_own"
  set q15_high = "$&q15_own"
end

* I_D from the total drain current where no edge falls
let wa = 16*period + offset + 1.8*spacing
let wb = wa + period
meas tran i0 avg isum from=$&wa to=$&wb
let wa = 17*period + offset + 5.8*spacing
let wb = wa + period
meas tran i16 avg isum from=$&wa to=$&wb
let idac = (i0 + i16)/2

* widths in taps, from the charge, the window length and I_D
let q0_taps = (q0_own/idac + 16*spacing)/(2*spacing)
let q1_taps = (q1_own/idac + 10.5*spacing)/(2*spacing)
let q2_taps = (q2_own/idac + 10*spacing)/(2*spacing)
let q3_taps = (q3_own/idac + 10.5*spacing)/(2*spacing)
let q4_taps = (q4_own/idac + 12*spacing)/(2*spacing)
let q5_taps = (q5_own/idac + 12.5*spacing)/(2*spacing)
let q6_taps = (q6_own/idac + 14*spacing)/(2*spacing)
let q7_taps = (q7_own/idac + 14.5*spacing)/(2*spacing)
let q8_taps = (q8_own/idac + 17.5*spacing)/(2*spacing)
let q9_taps = (q9_own/idac + 23*spacing)/(2*spacing)
let q10_taps = (q10_own/idac + 17.5*spacing)/(2*spacing)
let q11_taps = (q11_own/idac + 19*spacing)/(2*spacing)
let q12_taps = (q12_own/idac + 19.5*spacing)/(2*spacing)
let q13_taps = (q13_own/idac + 21*spacing)/(2*spacing)
let q14_taps = (q14_own/idac + 21.5*spacing)/(2*spacing)
let q15_taps = (q15_own/idac + 23*spacing)/(2*spacing)
let q16_taps = (q16_own/idac + 16*spacing)/(2*spacing)

* largest distance of codes 1 to 15 from the line through codes 3 and 13
let slope = (q13_taps - q3_taps)/10
let width_gain_pct = (slope - 1)*100
let edge_err_taps = (q3_taps - 3*slope)/2
let lin_err_taps = 0
let lin_err_taps = max(lin_err_taps, abs(q1_taps - q3_taps - slope*(1 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q2_taps - q3_taps - slope*(2 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q3_taps - q3_taps - slope*(3 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q4_taps - q3_taps - slope*(4 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q5_taps - q3_taps - slope*(5 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q6_taps - q3_taps - slope*(6 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q7_taps - q3_taps - slope*(7 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q8_taps - q3_taps - slope*(8 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q9_taps - q3_taps - slope*(9 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q10_taps - q3_taps - slope*(10 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q11_taps - q3_taps - slope*(11 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q12_taps - q3_taps - slope*(12 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q13_taps - q3_taps - slope*(13 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q14_taps - q3_taps - slope*(14 - 3)))
let lin_err_taps = max(lin_err_taps, abs(q15_taps - q3_taps - slope*(15 - 3)))

* The same line with the codes whose reset falls on the next period's taps moved by the span error, which
* separates the line's calibration from the pulse path
let wrap_taps = (16*spacing - period)/spacing
let slope_nowrap = ((q13_taps + wrap_taps) - q3_taps)/10
let lin_err_nowrap_taps = 0
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q1_taps - q3_taps - slope_nowrap*(1 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q2_taps - q3_taps - slope_nowrap*(2 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q3_taps - q3_taps - slope_nowrap*(3 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q4_taps - q3_taps - slope_nowrap*(4 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q5_taps - q3_taps - slope_nowrap*(5 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q6_taps - q3_taps - slope_nowrap*(6 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q7_taps - q3_taps - slope_nowrap*(7 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q8_taps - q3_taps - slope_nowrap*(8 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q9_taps - q3_taps - slope_nowrap*(9 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q10_taps - q3_taps - slope_nowrap*(10 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs(q11_taps - q3_taps - slope_nowrap*(11 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs((q12_taps + wrap_taps) - q3_taps - slope_nowrap*(12 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs((q13_taps + wrap_taps) - q3_taps - slope_nowrap*(13 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs((q14_taps + wrap_taps) - q3_taps - slope_nowrap*(14 - 3)))
let lin_err_nowrap_taps = max(lin_err_nowrap_taps, abs((q15_taps + wrap_taps) - q3_taps - slope_nowrap*(15 - 3)))

* change over the digital supply, as a share of the full-scale charge I_D T
let full = idac*period
let d1 = abs($q1_high - $q1_low)/full*100
let d8 = abs($q8_high - $q8_low)/full*100
let d15 = abs($q15_high - $q15_low)/full*100
let dq_pct = max(d1, max(d8, d15))

* gaps between the last set pulse and the first reset pulse (taps 10 and 11), and the reverse (taps 2 and 3)
meas tran g11a when v(xpulse.pl10)=$&half fall=1 from=12.5n
let gfrom = g11a - 0.2*spacing
meas tran g11b when v(xpulse.pl11)=$&half rise=1 from=$&gfrom
meas tran g3a when v(xpulse.pl2)=$&half fall=1 from=12.5n
let gfrom = g3a - 0.2*spacing
meas tran g3b when v(xpulse.pl3)=$&half rise=1 from=$&gfrom
let sr_gap_ps = min(g11b - g11a, g3b - g3a)*1e12
let sr_overlap_ps = max(0, -sr_gap_ps)

* enable slack to the gating pulse: set enable 5 before pulse 7 (code 8 to 1), reset enable 13 before pulse 15 (1 to 15)
meas tran e5 when v(xpulse.en5)=$&half fall=1 from=12.5n
meas tran p7 when v(xpulse.pl7)=$&half rise=1 from=$&e5
meas tran e13 when v(xpulse.qn13)=$&half fall=1 from=18.75n
meas tran p15 when v(xpulse.pl15)=$&half rise=1 from=$&e13
let enable_slack_ps = min(p7 - e5, p15 - e13)*1e12
* source node while the switches change over, codes 1 to 15
let wa = 1*period + offset
let wb = 16*period + offset
meas tran dsrc_min min v(dsrc) from=$&wa to=$&wb
meas tran dsrc_max max v(dsrc) from=$&wa to=$&wb
let idac_ua = idac*1e6
print dq_pct lin_err_taps q0_taps q1_taps q2_taps q3_taps q4_taps q5_taps q6_taps q7_taps q8_taps q9_taps q10_taps q11_taps q12_taps q13_taps q14_taps q15_taps q16_taps wrap_taps lin_err_nowrap_taps width_gain_pct edge_err_taps idac_ua dsrc_min dsrc_max enable_slack_ps sr_gap_ps sr_overlap_ps
.endc
.end
