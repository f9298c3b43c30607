dline delay line span, trim search and settling

.param code=32 codeb=32 tsw=1u clkon=1

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias reference
ibias vdda nbias 10u
vcm vcm 0 {vdd/2}
Xbias nbias vcm vocm vdda 0 rs_bias

* clock through 50 ohm, 100 ps edges
vclk clks 0 pulse(0 {clkon*vdd} 0.95n 100p 100p 3.025n 6.25n)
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

Xline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 nbias vdda 0 rs_dline
Xtdc p tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

* gate load of the pulse generator, estimated at 6 fF until rs_pulse exists
Xload1 tapb1 0 cap_cmim w=2u l=2u
Xload2 tapb2 0 cap_cmim w=2u l=2u
Xload3 tapb3 0 cap_cmim w=2u l=2u
Xload4 tapb4 0 cap_cmim w=2u l=2u
Xload5 tapb5 0 cap_cmim w=2u l=2u
Xload6 tapb6 0 cap_cmim w=2u l=2u
Xload7 tapb7 0 cap_cmim w=2u l=2u
Xload8 tapb8 0 cap_cmim w=2u l=2u
Xload9 tapb9 0 cap_cmim w=2u l=2u
Xload10 tapb10 0 cap_cmim w=2u l=2u
Xload11 tapb11 0 cap_cmim w=2u l=2u
Xload12 tapb12 0 cap_cmim w=2u l=2u
Xload13 tapb13 0 cap_cmim w=2u l=2u
Xload14 tapb14 0 cap_cmim w=2u l=2u
Xload15 tapb15 0 cap_cmim w=2u l=2u
Xload16 tapb16 0 cap_cmim w=2u l=2u

.control
set num_threads=1
let target = 6250
let span0_ps = 0
let span63_ps = 0
let code_cal = 0
let span_cal_ps = 0
let step_pct = 0
let idd_ma = 0
let settle_ns = 0
let lo = 0
let hi = 63
let slo = 0
let shi = 0
let ilo = 0
let ihi = 0
let n = 0
let c = 0
let s = 0
let dv = 0
let vs = 0
let vlo = 0
let vhi = 0

* span at both ends of the trim range
foreach c 0 63
  alterparam code = $c
  alterparam codeb = $c
  reset
  save tapa0 tapa16 vdda i(vdda) xline.nstarve
  tran 5p 27n
  meas tran va find v(vdda) at=0.5n
  let vh = va/2
  set vh = "$&vh"
  meas tran t0 when v(tapa0)=$vh rise=2
  meas tran t16 when v(tapa16)=$vh rise=2
  meas tran iavg avg i(vdda) from=8n to=14.25n
  meas tran vavg avg v(xline.nstarve) from=8n to=14.25n
  let s = 1e12*(t16 - t0)
  if $c > 0
    let span63_ps = s
    let shi = s
    let ihi = -1e3*iavg
    let vhi = vavg
  else
    let span0_ps = s
    let slo = s
    let ilo = -1e3*iavg
    let vlo = vavg
  end
  echo dline: code $c span $&s ps
end

* bracket the code nearest one period by secants on 1/span, at most 5 runs
while n < 5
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
        save tapa0 tapa16 vdda i(vdda) xline.nstarve
        tran 5p 21n
        meas tran t0 when v(tapa0)=$vh rise=2
        meas tran t16 when v(tapa16)=$vh rise=2
        meas tran iavg avg i(vdda) from=8n to=14.25n
        meas tran vavg avg v(xline.nstarve) from=8n to=14.25n
        let s = 1e12*(t16 - t0)
        echo dline: code $&c span $&s ps
        if s > target
          let lo = c
          let slo = s
          let ilo = -1e3*iavg
          let vlo = vavg
        else
          let hi = c
          let shi = s
          let ihi = -1e3*iavg
          let vhi = vavg
        end
      end
    end
  end
  let n = n + 1
end
let code_cal = lo
let span_cal_ps = slo
let idd_ma = ilo
if abs(shi - target) < abs(slo - target)
  let code_cal = hi
  let span_cal_ps = shi
  let idd_ma = ihi
end
let step_pct = 100*(slo - shi)/(hi - lo)/target

* largest trim step, 011111 to 100000, with the clock stopped so the starve line is quiet
* The band is 0.1% of T in span, converted to volts with the slope found near code_cal.
let dv = 0.001*target*abs(vlo - vhi)/abs(slo - shi)
alterparam clkon = 0
alterparam code = 31
alterparam codeb = 32
alterparam tsw = 2n
reset
save xline.nstarve
tran 2p 14n
meas tran vfin find v(xline.nstarve) at=14n
let dev = abs(v(xline.nstarve) - vfin)
meas tran tset when dev=$&dv fall=last
let settle_ns = 1e9*(tset - 2n)
echo dline: settle band $&dv V

print span0_ps span63_ps code_cal span_cal_ps step_pct idd_ma settle_ns
.endc
.end
