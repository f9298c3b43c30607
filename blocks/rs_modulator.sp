* retime-sigma modulator core

.subckt rs_modulator vinp vinn vcm nbias clk trim5 trim4 trim3 trim2 trim1 trim0 int_rst q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vdda vddd vss

* bias and loop filter
xbias nbias vcm vocm vdda vss rs_bias
xint1 vinp vinn s1p s1n x1p x1n int_rst vocm nbias vdda vss rs_int1
xint2 x1p x1n x2p x2n int_rst vocm nbias vdda vss rs_int2

* PWM against the triangle
xtri clk int_rst trip trin vocm nbias vdda vss rs_tri
xcmp x2p x2n x1p x1n trip trin clk p clkr nbias vdda vss rs_cmp

* time quantizer
* The capture and pulse taps are the line's taps one place earlier (tap 16 of the previous wave serves as tap 1),
* because the line's first two cells put its tap 0 about a tap later than the comparator's replica; the pulse
* centre then falls near tap 8.25. The early-late flop still compares the line's own taps 0 and 16.
xdline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda vss rs_dline
xtdc p tapa0 tapa16 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 early vddd vss rs_tdc

* retimed feedback
xpulse q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 pq pqb vdda vss rs_pulse
xdacsw pq pqb dsrc s1p s1n vdda vss rs_dacsw
xdac dsrc s1p s1n nbias vdda vss rs_dac
.ends rs_modulator
