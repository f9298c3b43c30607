dline delay line span, trim search and settling

.param code=32 codeb=32 tsw=1u clkon=1 clkhigh=20n

* supplies
vdda vdda 0 {vdd}
vdl vdl 0 {vdd}
vddd vddd 0 {vddd}

* bias reference
ibias vdda nbias 10u
vcm vcm 0 {vdd/2}
Xbias nbias vcm vocm vdda 0 rs_bias

* clock through 50 ohm, 100 ps edges
* The search runs hold the clock high after one rising edge, since only that edge is measured.
vclk clks 0 pulse(0 {clkon*vdd} 0.95n 100p 100p {clkhigh} 6.25n)
rclk clks clkr 50

* trim bits at vddd, stepping from code to codeb at tsw
vtrim5 trim5 0 pwl(0 {vddd*(floor(code/32)-2*floor(code/64))} {tsw} {vddd*(floor(code/32)-2*floor(code/64))} {tsw+100p} {vddd*(floor(codeb/32)-2*floor(codeb/64))})
vtrim4 trim4 0 pwl(0 {vddd*(floor(code/16)-2*floor(code/32))} {tsw} {vddd*(floor(code/16)-2*floor(code/32))} {tsw+100p} {vddd*(floor(codeb/16)-2*floor(codeb/32))})
vtrim3 trim3 0 pwl(0 {vddd*(floor(code/8)-2*floor(code/16))} {tsw} {vddd*(floor(code/8)-2*floor(code/16))} {tsw+100p} {vddd*(floor(codeb/8)-2*floor(codeb/16))})
vtrim2 trim2 0 pwl(0 {vddd*(floor(code/4)-2*floor(code/8))} {tsw} {vddd*(floor(code/4)-2*floor(code/8))} {tsw+100p} {vddd*(floor(codeb/4)-2*floor(codeb/8))})
vtrim1 trim1 0 pwl(0 {vddd*(floor(code/2)-2*floor(code/4))} {tsw} {vddd*(floor(code/2)-2*floor(code/4))} {tsw+100p} {vddd*(floor(codeb/2)-2*floor(codeb/4))})
vtrim0 trim0 0 pwl(0 {vddd*(floor(code/1)-2*floor(code/2))} {tsw} {vddd*(floor(code/1)-2*floor(code/2))} {tsw+100p} {vddd*(floor(codeb/1)-2*floor(codeb/2))})

* pwm input of the capture flops, rising near tap 4 and falling near tap 12
vp ps 0 pulse(0 {vdd} 3.6n 100p 100p 3.025n 6.25n)
rp ps p 50

* line on its own supply, so that its current is measured alone
Xline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdl 0 rs_dline
Xtdc p tapa0 tapa16 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc
Xpulse 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 pq pqb vdda 0 rs_pulse

.control
set num_threads=1
let target = 6250
let span0_ps = 0
let span63_ps = 0
let span32_ps = 0
let code_cal = 0
let span_cal_ps = 0
let step_pct = 0
let idd_ma = 0
let settle_ns = 0
let lo = 0
let hi = 63
let slo = 0
let shi = 0
let v0 = 0
let v63 = 0
let band = 0
let tstop = 12.5e-9
let n = 0
let c = 0
let s = 0

* measure both ends of the trim range and the middle code
foreach c 0 63 32
  alterparam code = $c
  alterparam codeb = $c
  reset
  save tapa0 tapa16 vdl xline.nstarve
  tran 20p $&tstop 0 25p
  if $c = 0
    meas tran va find v(vdl) at=0.5n
    let vh = va/2
    set vh = "$&vh"
  end
  meas tran t0 when v(tapa0)=$vh rise=1
  meas tran t16 when v(tapa16)=$vh rise=1
  meas tran vavg avg v(xline.nstarve) from=0.5n to=0.9n
  let s = 1e12*(t16 - t0)
  if $c = 0
    let span0_ps = s
    let slo = s
    let v0 = vavg
    let tstop = 3.3e-9 + 1e-12*s
  end
  if $c = 63
    let span63_ps = s
    let shi = s
    let v63 = vavg
  end
  if $c = 32
    let span32_ps = s
    if s > target
      let lo = 32
      let slo = s
    else
      let hi = 32
      let shi = s
    end
  end
  echo dline: code $c span $&s ps
end

* close in on one period by secants on 1/span, at most 6 runs
while n < 6
  if hi - lo > 1
    if slo > target
      if shi < target
        let c = floor(lo + (hi - lo)*(1/target - 1/slo)/(1/shi - 1/slo) + 0.5)
        if c < lo + 1
          let c = lo + 1
        end
        if c > hi - 1
          let c = hi - 1
        end
        alterparam code = $&c
        alterparam codeb = $&c
        reset
        save tapa0 tapa16
        tran 20p $&tstop 0 25p
        meas tran t0 when v(tapa0)=$vh rise=1
        meas tran t16 when v(tapa16)=$vh rise=1
        let s = 1e12*(t16 - t0)
        echo dline: code $&c span $&s ps
        if s > target
          let lo = c
          let slo = s
        else
          let hi = c
          let shi = s
        end
      end
    end
  end
  let n = n + 1
end
let code_cal = lo
let span_cal_ps = slo
if abs(shi - target) < abs(slo - target)
  let code_cal = hi
  let span_cal_ps = shi
end
let step_pct = 100*(slo - shi)/(hi - lo)/target

* take the supply current over one clock period at code_cal
alterparam code = $&code_cal
alterparam codeb = $&code_cal
alterparam clkhigh = 3.025n
reset
save i(vdl)
tran 20p 7.3n 0 25p
meas tran iavg avg i(vdl) from=1n to=7.25n
let idd_ma = -1e3*iavg

* settle after the largest steps of the search, 32 to 16 and 32 to 48, with the clock stopped
* Every cell takes its current from its own filtered starve gates, which follow the starve line through about
* 1 ns of RC, so the gates of cell 8 show the span settling. The band is a quarter of the mean trim step in the
* starve line's voltage.
let band = 0.25*abs(v63 - v0)/63
alterparam clkon = 0
alterparam clkhigh = 20n
alterparam code = 32
alterparam tsw = 2n
foreach c 16 48
  alterparam codeb = $c
  reset
  save xline.xcell8_nst
  tran 20p 22n 0 20p
  meas tran vfin find v(xline.xcell8_nst) at=21.9n
  let dev = abs(v(xline.xcell8_nst) - vfin)
  meas tran tset when dev=$&band fall=last
  let s = 1e9*(tset - 2n)
  echo dline: code 32 to $c settles in $&s ns
  if s > settle_ns
    let settle_ns = s
  end
end
echo dline: settle band $&band V

print span0_ps span63_ps span32_ps code_cal span_cal_ps step_pct idd_ma settle_ns
.endc
.end
