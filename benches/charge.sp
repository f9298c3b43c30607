Feedback charge against the digital supply, retimed pulse path

* trim bits, and the p edges placed from the measured tap 0 and tap spacing
.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0 toff=0.2n tap=390.625p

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

* PWM level p through 200 ohm, half a tap ahead of its capturing tap, codes 8 8 1 8 15 16 0 0 8
vp psrc 0 pwl(0 0 {0.0n+toff+4.5*tap-50p} 0 {0.0n+toff+4.5*tap+50p} {vdd} {0.0n+toff+12.5*tap-50p} {vdd} {0.0n+toff+12.5*tap+50p} 0 {6.25n+toff+4.5*tap-50p} 0 {6.25n+toff+4.5*tap+50p} {vdd} {6.25n+toff+12.5*tap-50p} {vdd} {6.25n+toff+12.5*tap+50p} 0 {12.5n+toff+7.5*tap-50p} 0 {12.5n+toff+7.5*tap+50p} {vdd} {12.5n+toff+8.5*tap-50p} {vdd} {12.5n+toff+8.5*tap+50p} 0 {18.75n+toff+4.5*tap-50p} 0 {18.75n+toff+4.5*tap+50p} {vdd} {18.75n+toff+12.5*tap-50p} {vdd} {18.75n+toff+12.5*tap+50p} 0 {25.0n+toff+0.5*tap-50p} 0 {25.0n+toff+0.5*tap+50p} {vdd} {25.0n+toff+15.5*tap-50p} {vdd} {25.0n+toff+15.5*tap+50p} 0 {31.25n+toff+0.5*tap-50p} 0 {31.25n+toff+0.5*tap+50p} {vdd} {37.5n+toff-0.5*tap-50p} {vdd} {37.5n+toff-0.5*tap+50p} 0 {50.0n+toff+4.5*tap-50p} 0 {50.0n+toff+4.5*tap+50p} {vdd} {50.0n+toff+12.5*tap-50p} {vdd} {50.0n+toff+12.5*tap+50p} 0)
rp psrc p 200

* retimed feedback path
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 nbias vdda 0 rs_dline
xtdc p tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc
xpulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq pqb vdda 0 rs_pulse
xdacsw pq pqb dsrc s1p s1n vdda 0 rs_dacsw
xdac dsrc s1p s1n nbias vdda 0 rs_dac

* summing nodes held at their level, about VCM - 0.2 V
vs1p s1p 0 {vdd/2-0.2}
vs1n s1n 0 {vdd/2-0.2}

.ic v(xpulse.lq)=0 v(xpulse.lqb)={vdd}

.control
set num_threads=1

* search the trim for a span of one period, MSB first, on short runs
* The search runs with a relaxed charge tolerance, which resolves the span to a few ps.
option reltol=1e-3 chgtol=1e-12
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  let b5 = floor(trial/32)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  alterparam t5 = $&b5
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  save v(clkr) v(tapa0) v(tapa16) v(vdda)
  tran 50p 20n
  let half = 0.5*v(vdda)[0]
  meas tran ta when v(tapa0)=$&half rise=2
  let tfrom = ta + 3.125e-9
  meas tran tb when v(tapa16)=$&half rise=1 from=$&tfrom
  let span = tb - ta
  if span > 6.25e-9
    set code = "$&trial"
  end
end
echo "trim_code = $code"

* place p from the measured tap 0 and tap spacing at the chosen code
let final = $code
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
reset
save v(clkr) v(tapa0) v(tapa16) v(vdda) v(vddd)
tran 50p 20n
let half = 0.5*v(vdda)[0]
let vcorner = v(vddd)[0]
set vcorner = "$&vcorner"
meas tran tc when v(clkr)=$&half rise=2
meas tran ta when v(tapa0)=$&half rise=2
let tfrom = ta + 3.125e-9
meas tran tb when v(tapa16)=$&half rise=1 from=$&tfrom
let offset = ta - tc + 50e-12
let spacing = (tb - ta)/16
set offset = "$&offset"
set spacing = "$&spacing"
alterparam toff = $offset
alterparam tap = $spacing
let span_ps = (tb - ta)*1e12
echo "span_ps = $&span_ps"

* run the code sequence at both ends of the digital supply and at the corner's own, with full accuracy
option reltol=1e-4 chgtol=1e-14
alterparam vddd = 1.08
reset
save v(pq) v(pqb) i(vs1p) i(vs1n) v(vdda) v(xpulse.en5) v(xpulse.qn13) v(xpulse.td7) v(xpulse.td15) v(xpulse.tn11) v(xpulse.td11) v(xpulse.tn3) v(xpulse.td3)
tran 20p 59.25n
let half = 0.5*v(vdda)[0]
let idiff = i(vs1n) - i(vs1p)
let wa = 2*6.25e-9 + $offset + 3.3*$spacing
let wb = 2*6.25e-9 + $offset + 19.3*$spacing
meas tran q1_low integ idiff from=$&wa to=$&wb
set q1_low = "$&q1_low"
let wa = 3*6.25e-9 + $offset + 3.3*$spacing
let wb = 3*6.25e-9 + $offset + 19.3*$spacing
meas tran q8_low integ idiff from=$&wa to=$&wb
set q8_low = "$&q8_low"
let wa = 4*6.25e-9 + $offset + 3.3*$spacing
let wb = 4*6.25e-9 + $offset + 19.3*$spacing
meas tran q15_low integ idiff from=$&wa to=$&wb
set q15_low = "$&q15_low"
let wa = 5*6.25e-9 + $offset + 3.3*$spacing
let wb = 5*6.25e-9 + $offset + 19.3*$spacing
meas tran q16_low integ idiff from=$&wa to=$&wb
set q16_low = "$&q16_low"
let wa = 7*6.25e-9 + $offset + 3.3*$spacing
let wb = 7*6.25e-9 + $offset + 19.3*$spacing
meas tran q0_low integ idiff from=$&wa to=$&wb
set q0_low = "$&q0_low"
alterparam vddd = 1.32
reset
save v(pq) v(pqb) i(vs1p) i(vs1n) v(vdda) v(xpulse.en5) v(xpulse.qn13) v(xpulse.td7) v(xpulse.td15) v(xpulse.tn11) v(xpulse.td11) v(xpulse.tn3) v(xpulse.td3)
tran 20p 59.25n
let half = 0.5*v(vdda)[0]
let idiff = i(vs1n) - i(vs1p)
let wa = 2*6.25e-9 + $offset + 3.3*$spacing
let wb = 2*6.25e-9 + $offset + 19.3*$spacing
meas tran q1_high integ idiff from=$&wa to=$&wb
set q1_high = "$&q1_high"
let wa = 3*6.25e-9 + $offset + 3.3*$spacing
let wb = 3*6.25e-9 + $offset + 19.3*$spacing
meas tran q8_high integ idiff from=$&wa to=$&wb
set q8_high = "$&q8_high"
let wa = 4*6.25e-9 + $offset + 3.3*$spacing
let wb = 4*6.25e-9 + $offset + 19.3*$spacing
meas tran q15_high integ idiff from=$&wa to=$&wb
set q15_high = "$&q15_high"
let wa = 5*6.25e-9 + $offset + 3.3*$spacing
let wb = 5*6.25e-9 + $offset + 19.3*$spacing
meas tran q16_high integ idiff from=$&wa to=$&wb
set q16_high = "$&q16_high"
let wa = 7*6.25e-9 + $offset + 3.3*$spacing
let wb = 7*6.25e-9 + $offset + 19.3*$spacing
meas tran q0_high integ idiff from=$&wa to=$&wb
set q0_high = "$&q0_high"
alterparam vddd = $vcorner
reset
save v(pq) v(pqb) i(vs1p) i(vs1n) v(vdda) v(xpulse.en5) v(xpulse.qn13) v(xpulse.td7) v(xpulse.td15) v(xpulse.tn11) v(xpulse.td11) v(xpulse.tn3) v(xpulse.td3)
tran 20p 59.25n
let half = 0.5*v(vdda)[0]
let idiff = i(vs1n) - i(vs1p)
let wa = 2*6.25e-9 + $offset + 3.3*$spacing
let wb = 2*6.25e-9 + $offset + 19.3*$spacing
meas tran q1_own integ idiff from=$&wa to=$&wb
set q1_own = "$&q1_own"
let wa = 3*6.25e-9 + $offset + 3.3*$spacing
let wb = 3*6.25e-9 + $offset + 19.3*$spacing
meas tran q8_own integ idiff from=$&wa to=$&wb
set q8_own = "$&q8_own"
let wa = 4*6.25e-9 + $offset + 3.3*$spacing
let wb = 4*6.25e-9 + $offset + 19.3*$spacing
meas tran q15_own integ idiff from=$&wa to=$&wb
set q15_own = "$&q15_own"
let wa = 5*6.25e-9 + $offset + 3.3*$spacing
let wb = 5*6.25e-9 + $offset + 19.3*$spacing
meas tran q16_own integ idiff from=$&wa to=$&wb
set q16_own = "$&q16_own"
let wa = 7*6.25e-9 + $offset + 3.3*$spacing
let wb = 7*6.25e-9 + $offset + 19.3*$spacing
meas tran q0_own integ idiff from=$&wa to=$&wb
set q0_own = "$&q0_own"

* share of the full-scale charge I_D T, and its change over the digital supply
let period = 6.25e-9
let idac = ($q16_own - $q0_own)/(2*period)
let d1 = abs($q1_high - $q1_low)/(idac*period)*100
let d8 = abs($q8_high - $q8_low)/(idac*period)*100
let d15 = abs($q15_high - $q15_low)/(idac*period)*100
let dq_pct = max(d1, max(d8, d15))

* widths in taps, from the charge at the corner's own supply
let width0 = ($q0_own/(idac*period) + 1)*period/(2*$spacing)
let width1 = ($q1_own/(idac*period) + 1)*period/(2*$spacing)
let width8 = ($q8_own/(idac*period) + 1)*period/(2*$spacing)
let width15 = ($q15_own/(idac*period) + 1)*period/(2*$spacing)
let width16 = ($q16_own/(idac*period) + 1)*period/(2*$spacing)
let e1 = abs(width1 - 1)/1*100
let e8 = abs(width8 - 8)/8*100
let e15 = abs(width15 - 15)/15*100
let e16 = abs(width16 - 16)/16*100
let width_err_pct = max(max(e1, e8), max(e15, e16))

* gaps between the last set term and the first reset term, at taps 11 and 3
meas tran g11a when v(xpulse.tn11)=$&half fall=1 from=12.5n
meas tran g11b when v(xpulse.td11)=$&half rise=1 from=12.5n
meas tran g3a when v(xpulse.tn3)=$&half fall=1 from=12.5n
meas tran g3b when v(xpulse.td3)=$&half rise=1 from=12.5n
let sr_gap_ps = min(g11b - g11a, g3b - g3a)*1e12
let sr_overlap_ps = max(0, -sr_gap_ps)

* enable slack to the gating tap: set enable 5 before tap 7 (code 8 to 1), reset enable 13 before tap 15 (8 to 15)
meas tran e5 when v(xpulse.en5)=$&half fall=1 from=12.5n
meas tran p7 when v(xpulse.td7)=$&half rise=1 from=$&e5
meas tran e13 when v(xpulse.qn13)=$&half fall=1 from=25n
meas tran p15 when v(xpulse.td15)=$&half rise=1 from=$&e13
let enable_slack_ps = min(p7 - e5, p15 - e13)*1e12
let idac_ua = idac*1e6
print dq_pct width0 width1 width8 width15 width16 width_err_pct sr_gap_ps sr_overlap_ps enable_slack_ps idac_ua
.endc
.end
