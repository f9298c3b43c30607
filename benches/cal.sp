Delay-line calibration from reset with the RTL in co-simulation

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
ibias 0 nbias 10u
xbias nbias vcm vocm vdda 0 rs_bias

* clock through 50 ohm with 100 ps edges into the line, reset released at 10 ns
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clksrc clkr 50
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vddd})

* line and capture flops, p held low
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda 0 rs_dline
xtdc 0 tapa0 tapa16 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

* pulse generator on tapb and the capture flops' outputs
* The switch pair's gates, about 30 fF each, stand in for the DAC behind it.
xpulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 pq pqb vdda 0 rs_pulse
cpq pq 0 30f
cpqb pqb 0 30f

* calibration logic in Icarus, or the trim held at the code it chose
* A reset reloads the deck but cannot restart Icarus, so the held-code run leaves the logic out and drives the
* trim bits from sources at the levels that the logic left at the end of the search.
.param hold=0 held5=0 held4=0 held3=0 held2=0 held1=0 held0=0
.if (hold == 0)
* The clock and reset bridges switch at one level, so that no edge passes through an unknown state.
aclock [clkr] [dclk] bridge_clock
arst [rst_n] [drst] bridge_reset
aearly [early] [dearly] bridge_early
.model bridge_clock adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model bridge_reset adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model bridge_early adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
adigital [dclk drst dearly] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dint_rst dcal_done] rs_digital
.model rs_digital d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rs_digital.vvp"] delay=50p)
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dint_rst dcal_done] [trim5 trim4 trim3 trim2 trim1 trim0 int_rst cal_done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.else
vtrim5 trim5 0 {held5*vddd}
vtrim4 trim4 0 {held4*vddd}
vtrim3 trim3 0 {held3*vddd}
vtrim2 trim2 0 {held2*vddd}
vtrim1 trim1 0 {held1*vddd}
vtrim0 trim0 0 {held0*vddd}
.endif

* start the pulse generator's latch in a defined state, without which the held run's operating point fails at
* slow_cold
.ic v(xpulse.lq)=0 v(xpulse.lqb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* search the trim from reset
* The calibration is a search, so it runs with the relaxed tolerances of the whole-circuit run. It gives the
* trim code, the cycle count and the EARLY reads, and ends a little after CAL_DONE. Note that the relaxed
* tolerance moves EARLY's decision, and the search ends about four codes below a full-accuracy one. A 1 pS shunt
* from every node, the size of the junctions' own gmin, keeps the relaxed step from collapsing on some samples,
* and with source stepping it gives the operating point at slow_cold, where Newton and gmin stepping fail with the
* gated pulse generator and the arbiter. A reset drops the options, so the held run sets them again.
option reltol=1e-3 chgtol=1e-12 rshunt=1e12 gminsteps=0 noopiter
save v(clkr) v(tapa0) v(tapa16) v(early) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)
tran 50p 180n
wrdata cal.txt v(clkr) v(tapa0) v(tapa16) v(early) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)

* read back the final trim bits
let last = length(time) - 1
let half = v(vddd)[last]/2
let bit5 = v(trim5)[last] gt half
let bit4 = v(trim4)[last] gt half
let bit3 = v(trim3)[last] gt half
let bit2 = v(trim2)[last] gt half
let bit1 = v(trim1)[last] gt half
let bit0 = v(trim0)[last] gt half
echo cal: search ends on trim bits $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0

* run the line on the held code at full accuracy
* The span figure comes from this run alone. The operating point starts the line settled on the code, and
* four periods leave two whole spans after the first, which is left out.
* Its operating point skips the first Newton pass and starts from gmin stepping, with source stepping behind it.
* Source stepping alone fails on this run at slow and cold with VDDA at 1.08 V or with short RC, and a failed
* Newton pass first leaves gmin stepping failing as well (typical, slow_cold_vdda_low).
alterparam hold = 1
alterparam held5 = $&bit5
alterparam held4 = $&bit4
alterparam held3 = $&bit3
alterparam held2 = $&bit2
alterparam held1 = $&bit1
alterparam held0 = $&bit0
reset
option reltol=1e-4 chgtol=1e-14 rshunt=1e12 noopiter
save v(tapa0) v(tapa16) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)
tran 50p 25n
wrdata cal_span.txt v(tapa0) v(tapa16) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)
.endc
.end
