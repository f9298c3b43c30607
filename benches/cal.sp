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
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 nbias vdda 0 rs_dline
xtdc 0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd 0 rs_tdc

* pulse generator on tapb and the capture flops' outputs
* The switch pair's gates, about 30 fF each, stand in for the DAC behind it.
xpulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 pq pqb vdda 0 rs_pulse
cpq pq 0 30f
cpqb pqb 0 30f

* calibration logic in Icarus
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

.control
set num_threads=1
save v(clkr) v(tapa0) v(tapa16) v(early) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)
tran 50p 203n
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(clkr) v(tapa0) v(tapa16) v(early) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdda) v(vddd)
.endc
.end
