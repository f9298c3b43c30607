Delay line span at trim code 32

* supply
vdda vdda 0 {vdd}

* 10 uA through a diode-connected mirror device, as the bias block gives it
ibias isrc nbias 10u
vbias vdda isrc 0
rbias vdda nbias 20meg
xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clock through 50 ohm, 100 ps edges
vclk clks 0 pulse(0 {vdd} 0.95n 100p 100p 3.025n 6.25n)
rclk clks clkr 50

* trim code 32
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda 0 rs_dline

* every tap loaded by one inverter, as the pulse generator's input
.subckt tap_load in vdda vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp out in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
xla0 tapa0 vdda 0 tap_load
xla1 tapa1 vdda 0 tap_load
xla2 tapa2 vdda 0 tap_load
xla3 tapa3 vdda 0 tap_load
xla4 tapa4 vdda 0 tap_load
xla5 tapa5 vdda 0 tap_load
xla6 tapa6 vdda 0 tap_load
xla7 tapa7 vdda 0 tap_load
xla8 tapa8 vdda 0 tap_load
xla9 tapa9 vdda 0 tap_load
xla10 tapa10 vdda 0 tap_load
xla11 tapa11 vdda 0 tap_load
xla12 tapa12 vdda 0 tap_load
xla13 tapa13 vdda 0 tap_load
xla14 tapa14 vdda 0 tap_load
xla15 tapa15 vdda 0 tap_load
xla16 tapa16 vdda 0 tap_load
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
save tapa0 tapa16 vdda
tran 20p 12.5n 0 25p

* rising edge from tap 0 to tap 16, at half the supply
meas tran va find v(vdda) at=0.5n
let vh = va/2
set vh = "$&vh"
meas tran t0 when v(tapa0)=$vh rise=1
meas tran t16 when v(tapa16)=$vh rise=1
let span32_ps = 1e12*(t16 - t0)
print span32_ps
.endc
.end
