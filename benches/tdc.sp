tdc capture flops: clock to q and regeneration

.param tap={6.25n/16} mode=0 dtc=0 fall=0
.param dt2=0
.param dt3=0
.param dt4=0
.param dt5=0
.param dt6=0
.param dt7=0
.param dt8=0
.param dt9=0
.param dt10=0
.param dt11=0
.param dt12=0
.param dt13=0
.param dt14=0
.param dt15=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* tap clocks and p through 50 ohm, 100 ps edges
* mode 0: reset edge at 1 ns with p low (high with fall=1), then test edges; tapa16 is the early-late data
* mode 1: taps and p as in the running modulator
vp ps 0 pulse({mode ? 0 : fall*vdd} {mode ? vdd : (1-fall)*vdd} {mode ? 1n+4.5*tap-50p : 3.95n} 100p 100p {mode ? 8*tap-100p : 3.9n} {mode ? 6.25n : 100n})
rp ps p 50
vck0 ck0s 0 pulse(0 {vdd} {mode ? 1n-50p : 0.95n} 100p 100p {mode ? 3.125n-100p : 1.9n} {mode ? 6.25n : 4.5n})
vck1 ck1s 0 pulse(0 {vdd} {mode ? 1n+tap-50p : 0.95n} 100p 100p {mode ? 3.125n-100p : 1.9n} {mode ? 6.25n : 4.5n})
vck2 ck2s 0 pulse(0 {vdd} {mode ? 1n+2*tap-50p : 0.95n+dt2} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck3 ck3s 0 pulse(0 {vdd} {mode ? 1n+3*tap-50p : 0.95n+dt3} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck4 ck4s 0 pulse(0 {vdd} {mode ? 1n+4*tap-50p : 0.95n+dt4} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck5 ck5s 0 pulse(0 {vdd} {mode ? 1n+5*tap-50p : 0.95n+dt5} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck6 ck6s 0 pulse(0 {vdd} {mode ? 1n+6*tap-50p : 0.95n+dt6} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck7 ck7s 0 pulse(0 {vdd} {mode ? 1n+7*tap-50p : 0.95n+dt7} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck8 ck8s 0 pulse(0 {vdd} {mode ? 1n+8*tap-50p : 0.95n+dt8} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck9 ck9s 0 pulse(0 {vdd} {mode ? 1n+9*tap-50p : 0.95n+dt9} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck10 ck10s 0 pulse(0 {vdd} {mode ? 1n+10*tap-50p : 0.95n+dt10} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck11 ck11s 0 pulse(0 {vdd} {mode ? 1n+11*tap-50p : 0.95n+dt11} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck12 ck12s 0 pulse(0 {vdd} {mode ? 1n+12*tap-50p : 0.95n+dt12} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck13 ck13s 0 pulse(0 {vdd} {mode ? 1n+13*tap-50p : 0.95n+dt13} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck14 ck14s 0 pulse(0 {vdd} {mode ? 1n+14*tap-50p : 0.95n+dt14} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck15 ck15s 0 pulse(0 {vdd} {mode ? 1n+15*tap-50p : 0.95n+dt15} 100p 100p {mode ? 3.125n-100p : 1.4n} {mode ? 6.25n : 3n})
vck16 ck16s 0 pulse(0 {vdd} {mode ? 1n+16*tap-50p : 3.95n} 100p 100p {mode ? 3.125n-100p : 3.9n} {mode ? 6.25n : 100n})
rck0 ck0s ck0 50
rck1 ck1s ck1 50
rck2 ck2s ck2 50
rck3 ck3s ck3 50
rck4 ck4s ck4 50
rck5 ck5s ck5 50
rck6 ck6s ck6 50
rck7 ck7s ck7 50
rck8 ck8s ck8 50
rck9 ck9s ck9 50
rck10 ck10s ck10 50
rck11 ck11s ck11 50
rck12 ck12s ck12 50
rck13 ck13s ck13 50
rck14 ck14s ck14 50
rck15 ck15s ck15 50
rck16 ck16s ck16 50

Xtdc p ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

.control
set num_threads=1
let grid = vector(14)
let ok = vector(14)
let tcq_ps = 0
let setup_ps = 0
let tcq_20ps_ps = 0
let tcq_5ps_ps = 0
let tcq_1ps_ps = 0
let tau_ps = 0
let idd_ma = 0
let edge = 0
let lo = 0
let hi = 0
let g = 0
let g5 = 0
let g1 = 0
let g20 = 0

* clock to q at 500 ps setup, and a coarse setup grid from -160 to +256 ps, for a rising p and then a falling one
* A falling p must lead the tap by about 110 ps at slow_cold, and a rising one may trail it, so the grid spans both
* sides. Captures are read at 6.75 ns, before the next clock edge of the earliest grid point.
let rise_edge = 0
let setup_fall_ps = 0
let bracketed = 1
foreach fall 0 1
  echo tdc: clock to q and coarse grid, fall=$fall
  alterparam fall = $fall
  let k = 0
  while k < 14
    let grid[k] = -160e-12 + 32e-12*k
    let k = k + 1
  end
  alterparam dt2=-160p
  alterparam dt3=-128p
  alterparam dt4=-96p
  alterparam dt5=-64p
  alterparam dt6=-32p
  alterparam dt7=0p
  alterparam dt8=32p
  alterparam dt9=64p
  alterparam dt10=96p
  alterparam dt11=128p
  alterparam dt12=160p
  alterparam dt13=192p
  alterparam dt14=224p
  alterparam dt15=256p
  reset
  save vdda vddd p ck0 ck1 q1 early ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  tran 2p 10.6n
  meas tran va find v(vdda) at=0.5n
  meas tran vd find v(vddd) at=0.5n
  let vh = va/2
  let vhd = vd/2
  set vh = "$&vh"
  set vhd = "$&vhd"
  if $fall < 0.5
    meas tran tcq_rise_q trig v(ck1) val=$vh rise=2 targ v(q1) val=$vhd rise=1 td=4.5n
    meas tran tcq_fall_q trig v(ck1) val=$vh rise=3 targ v(q1) val=$vhd fall=1 td=9n
    let tcq_all = vector(2)
    let tcq_all[0] = tcq_rise_q
    let tcq_all[1] = tcq_fall_q
    let tcq_ps = 1e12*maximum(tcq_all)
  end
  foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran cap$n find v(q$n) at=6.75n
    let ok[$n - 2] = cap$n gt $vhd
    if $fall > 0.5
      let ok[$n - 2] = cap$n lt $vhd
    end
  end
  print ok
  if ok[0] > 0.5
    let bracketed = 0
  end
  if ok[13] < 0.5
    let bracketed = 0
  end

  * bracket the capture boundary, then halve it twice on a finer grid
  foreach pass 1 2
    let lo = grid[0]
    let hi = grid[13]
    let k = 13
    while k > 0
      if ok[k] > 0.5
        if ok[k-1] < 0.5
          let lo = grid[k-1]
          let hi = grid[k]
        end
      end
      let k = k - 1
    end
    echo tdc: pass $pass bracket $&lo $&hi
    let k = 0
    while k < 14
      let grid[k] = lo + (hi - lo)*k/13
      let k = k + 1
    end
    foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let g = grid[$n - 2]
      alterparam dt$n = $&g
    end
    reset
    tran 1p 6.8n
    foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran cap$n find v(q$n) at=6.75n
      let ok[$n - 2] = cap$n gt $vhd
      if $fall > 0.5
        let ok[$n - 2] = cap$n lt $vhd
      end
    end
    print ok
  end
  let k = 13
  let edge = grid[13]
  while k >= 0
    if ok[k] > 0.5
      let edge = grid[k]
    end
    let k = k - 1
  end
  echo tdc: capture boundary $&edge, fall=$fall
  if $fall < 0.5
    let rise_edge = edge
    let setup_ps = -1e12*edge
  else
    let setup_fall_ps = -1e12*edge
  end
end
alterparam fall = 0
let edge = rise_edge

* clock to q with data 5 ps and 1 ps ahead of the boundary
let g5 = edge + 5e-12
let g1 = edge + 1e-12
let g20 = edge + 20e-12
alterparam dt2 = $&g5
alterparam dt3 = $&g1
alterparam dt4 = $&g20
reset
tran 1p 6.95n
meas tran tcq5 trig v(ck2) val=$vh rise=2 targ v(q2) val=$vhd rise=1 td=3.5n
meas tran tcq1 trig v(ck3) val=$vh rise=2 targ v(q3) val=$vhd rise=1 td=3.5n
meas tran tcq20 trig v(ck4) val=$vh rise=2 targ v(q4) val=$vhd rise=1 td=3.5n
let tcq_5ps_ps = 1e12*tcq5
let tcq_1ps_ps = 1e12*tcq1
let tcq_20ps_ps = 1e12*tcq20
let tau_ps = (tcq_1ps_ps - tcq_5ps_ps)/ln(5)

* supply current with the taps running
echo tdc: supply current
alterparam mode=1
reset
save i(vddd)
tran 5p 14n
meas tran ivdd avg i(vddd) from=7.25n to=13.5n
let idd_ma = -1e3*ivdd

* leave the setup figures out where the coarse grid missed a boundary
* setup_ps and setup_fall_ps give how far a rising or falling p may trail the clock and still be taken; a
* negative figure is a lead that p needs.
print tcq_ps idd_ma
if bracketed > 0.5
  print setup_ps setup_fall_ps tcq_20ps_ps tcq_5ps_ps tcq_1ps_ps tau_ps
else
  echo tdc: the coarse grid holds no capture boundary, so setup and tau are not measured
end
.endc
.end

