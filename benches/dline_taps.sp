Tap intervals of the delay line

* trim code 24, near the calibrated code at typical
.param t5=0 t4=1 t3=1 t2=0 t1=0 t0=0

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

* p held low through 200 ohm, so every capture flop evaluates on each tap
vp psrc 0 0
rp psrc p 200

* line with the capture flops on its tapa taps, wired as in the modulator
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda 0 rs_dline
xtdc p tapa0 tapa16 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

* every tapb loaded by a pulse generator's tap buffer and its own loads
.subckt tap_load tap vdda vss
xtin tapn tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xtip tapn tap vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xton tapout tapn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xtop tapout tapn vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xgn1 pulse tapn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp3 pulse tapn vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends
xlb2 tapb2 vdda 0 tap_load
xlb3 tapb3 vdda 0 tap_load
xlb4 tapb4 vdda 0 tap_load
xlb5 tapb5 vdda 0 tap_load
xlb6 tapb6 vdda 0 tap_load
xlb7 tapb7 vdda 0 tap_load
xlb8 tapb8 vdda 0 tap_load
xlb9 tapb9 vdda 0 tap_load
xlb10 tapb10 vdda 0 tap_load
xlb11 tapb11 vdda 0 tap_load
xlb12 tapb12 vdda 0 tap_load
xlb13 tapb13 vdda 0 tap_load
xlb14 tapb14 vdda 0 tap_load
xlb15 tapb15 vdda 0 tap_load
xlb16 tapb16 vdda 0 tap_load
xlb17 tapb17 vdda 0 tap_load
xlb18 tapb18 vdda 0 tap_load

.control
set num_threads=1
set numdgt=8
save v(clkr) v(vdda) v(tapa0) v(tapa1) v(tapa2) v(tapa3) v(tapa4) v(tapa5) v(tapa6) v(tapa7) v(tapa8) v(tapa9) v(tapa10) v(tapa11) v(tapa12) v(tapa13) v(tapa14) v(tapa15) v(tapa16) v(tapb2) v(tapb3) v(tapb4) v(tapb5) v(tapb6) v(tapb7) v(tapb8) v(tapb9) v(tapb10) v(tapb11) v(tapb12) v(tapb13) v(tapb14) v(tapb15) v(tapb16) v(tapb17) v(tapb18)
* Halving TMAX and reltol moved no interval by more than 0.06 ps at typical.
tran 1p 24n 0 5p

* time the third wave's rising edges at half of VDDA
let half = 0.5*v(vdda)[0]
meas tran ea0 when v(tapa0)=$&half rise=3
meas tran ea1 when v(tapa1)=$&half rise=3
meas tran ea2 when v(tapa2)=$&half rise=3
meas tran ea3 when v(tapa3)=$&half rise=3
meas tran ea4 when v(tapa4)=$&half rise=3
meas tran ea5 when v(tapa5)=$&half rise=3
meas tran ea6 when v(tapa6)=$&half rise=3
meas tran ea7 when v(tapa7)=$&half rise=3
meas tran ea8 when v(tapa8)=$&half rise=3
meas tran ea9 when v(tapa9)=$&half rise=3
meas tran ea10 when v(tapa10)=$&half rise=3
meas tran ea11 when v(tapa11)=$&half rise=3
meas tran ea12 when v(tapa12)=$&half rise=3
meas tran ea13 when v(tapa13)=$&half rise=3
meas tran ea14 when v(tapa14)=$&half rise=3
meas tran ea15 when v(tapa15)=$&half rise=3
meas tran ea16 when v(tapa16)=$&half rise=3
meas tran eb2 when v(tapb2)=$&half rise=3
meas tran eb3 when v(tapb3)=$&half rise=3
meas tran eb4 when v(tapb4)=$&half rise=3
meas tran eb5 when v(tapb5)=$&half rise=3
meas tran eb6 when v(tapb6)=$&half rise=3
meas tran eb7 when v(tapb7)=$&half rise=3
meas tran eb8 when v(tapb8)=$&half rise=3
meas tran eb9 when v(tapb9)=$&half rise=3
meas tran eb10 when v(tapb10)=$&half rise=3
meas tran eb11 when v(tapb11)=$&half rise=3
meas tran eb12 when v(tapb12)=$&half rise=3
meas tran eb13 when v(tapb13)=$&half rise=3
meas tran eb14 when v(tapb14)=$&half rise=3
meas tran eb15 when v(tapb15)=$&half rise=3
meas tran eb16 when v(tapb16)=$&half rise=3
meas tran eb17 when v(tapb17)=$&half rise=3
meas tran eb18 when v(tapb18)=$&half rise=3

* take the interval into each tap
let tapa1_ps = 1e12*(ea1 - ea0)
let tapa2_ps = 1e12*(ea2 - ea1)
let tapa3_ps = 1e12*(ea3 - ea2)
let tapa4_ps = 1e12*(ea4 - ea3)
let tapa5_ps = 1e12*(ea5 - ea4)
let tapa6_ps = 1e12*(ea6 - ea5)
let tapa7_ps = 1e12*(ea7 - ea6)
let tapa8_ps = 1e12*(ea8 - ea7)
let tapa9_ps = 1e12*(ea9 - ea8)
let tapa10_ps = 1e12*(ea10 - ea9)
let tapa11_ps = 1e12*(ea11 - ea10)
let tapa12_ps = 1e12*(ea12 - ea11)
let tapa13_ps = 1e12*(ea13 - ea12)
let tapa14_ps = 1e12*(ea14 - ea13)
let tapa15_ps = 1e12*(ea15 - ea14)
let tapa16_ps = 1e12*(ea16 - ea15)
let tapb3_ps = 1e12*(eb3 - eb2)
let tapb4_ps = 1e12*(eb4 - eb3)
let tapb5_ps = 1e12*(eb5 - eb4)
let tapb6_ps = 1e12*(eb6 - eb5)
let tapb7_ps = 1e12*(eb7 - eb6)
let tapb8_ps = 1e12*(eb8 - eb7)
let tapb9_ps = 1e12*(eb9 - eb8)
let tapb10_ps = 1e12*(eb10 - eb9)
let tapb11_ps = 1e12*(eb11 - eb10)
let tapb12_ps = 1e12*(eb12 - eb11)
let tapb13_ps = 1e12*(eb13 - eb12)
let tapb14_ps = 1e12*(eb14 - eb13)
let tapb15_ps = 1e12*(eb15 - eb14)
let tapb16_ps = 1e12*(eb16 - eb15)
let tapb17_ps = 1e12*(eb17 - eb16)
let tapb18_ps = 1e12*(eb18 - eb17)

* compare each interval with the mean
compose ia values tapa1_ps tapa2_ps tapa3_ps tapa4_ps tapa5_ps tapa6_ps tapa7_ps tapa8_ps tapa9_ps tapa10_ps tapa11_ps tapa12_ps tapa13_ps tapa14_ps tapa15_ps tapa16_ps
compose ib values tapb3_ps tapb4_ps tapb5_ps tapb6_ps tapb7_ps tapb8_ps tapb9_ps tapb10_ps tapb11_ps tapb12_ps tapb13_ps tapb14_ps tapb15_ps tapb16_ps tapb17_ps tapb18_ps
let tapa_mean_ps = mean(ia)
let tapb_mean_ps = mean(ib)
let da = ia - tapa_mean_ps
let db = ib - tapb_mean_ps
let tapa_rms_ps = sqrt(mean(da*da))
let tapb_rms_ps = sqrt(mean(db*db))
let tapa_peak_ps = vecmax(abs(da))
let tapb_peak_ps = vecmax(abs(db))
let span_ps = 1e12*(ea16 - ea0)

print tapa1_ps tapa2_ps tapa3_ps tapa4_ps tapa5_ps tapa6_ps tapa7_ps tapa8_ps tapa9_ps tapa10_ps tapa11_ps tapa12_ps tapa13_ps tapa14_ps tapa15_ps tapa16_ps
print tapb3_ps tapb4_ps tapb5_ps tapb6_ps tapb7_ps tapb8_ps tapb9_ps tapb10_ps tapb11_ps tapb12_ps tapb13_ps tapb14_ps tapb15_ps tapb16_ps tapb17_ps tapb18_ps
print tapa_mean_ps tapa_rms_ps tapa_peak_ps tapb_mean_ps tapb_rms_ps tapb_peak_ps span_ps
.endc
.end
