* rs_dline trimmed delay line

.subckt rs_dline clkr trim5 trim4 trim3 trim2 trim1 trim0 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapa15 tapa16 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 tapb15 tapb16 tapb17 tapb18 nbias vdda vss

* buffer the trim bits on vdda
Xtrim_inv_p5 trim_b5 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n5 trim_b5 trim5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p5 trim_on5 trim_b5 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n5 trim_on5 trim_b5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_inv_p4 trim_b4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n4 trim_b4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p4 trim_on4 trim_b4 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n4 trim_on4 trim_b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_inv_p3 trim_b3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n3 trim_b3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p3 trim_on3 trim_b3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n3 trim_on3 trim_b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_inv_p2 trim_b2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n2 trim_b2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p2 trim_on2 trim_b2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n2 trim_on2 trim_b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_inv_p1 trim_b1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n1 trim_b1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p1 trim_on1 trim_b1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n1 trim_on1 trim_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_inv_p0 trim_b0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_inv_n0 trim_b0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrim_buf_p0 trim_on0 trim_b0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtrim_buf_n0 trim_on0 trim_b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* mirror the bench current
Xref vref_g nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 uA
Xref_p vref_g vref_g vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xvt_src vx vref_g vdda vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA into the threshold device

* hold a threshold across the resistor
* The follower puts the threshold device's gate voltage on Xvt_res, so the current follows that threshold over
* rppd. Xvt_bleed feeds the same node from vdda and takes current off the follower as vdda rises, which cancels
* the cells' own speed-up with supply and part of their process spread.
Xvt vx vy vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xvt_fol pvt vx vy vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xvt_res vy vss vss rppd w=0.5u l=26u $ about 13.6 kohm
Xvt_bleed vdda vy vss rppd w=0.5u l=172u $ about 90 kohm
* The drawn cells run about a third faster than their schematic, as the post-layout models leave out the
* gate and overlap allowances that the schematic models carry. Each cell's own starve kick, which stays on its
* filtered gates, speeds it up by a further tenth. Xpvt is widened by 1.95 to cut every mirrored current by that
* ratio, which brings the calibrated code back near the middle of the trim range.
Xpvt pvt pvt vdda vdda sg13_lv_pmos w=15.6u l=1u ng=2 ad=2.964p as=5.304p pd=16.36u ps=32.56u
Xpvt_dec vdda pvt vdda vdda sg13_lv_pmos w=40u l=5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ holds the trim mirror's gate to vdda against switch kicks

* base current and binary trim
* Each trim current is steered between the starve line and vss, so its mirror device never turns off. The
* switch gates fall fast and rise slowly, so both switches of a pair conduct through a change.
Xbase nstarve pvt vdda vdda sg13_lv_pmos w=114.4u l=1u ng=22 ad=21.74p as=23.3p pd=122.8u ps=133.8u $ 143 units
Xdac0 dac0 pvt vdda vdda sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 1 unit, about 1 uA
Xdac_on0 nstarve trim_b0 dac0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac_off0 vss trim_on0 dac0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac1 dac1 pvt vdda vdda sg13_lv_pmos w=1.6u l=1u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 2 units
Xdac_on1 nstarve trim_b1 dac1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac_off1 vss trim_on1 dac1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac2 dac2 pvt vdda vdda sg13_lv_pmos w=3.2u l=1u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ 4 units
Xdac_on2 nstarve trim_b2 dac2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac_off2 vss trim_on2 dac2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac3 dac3 pvt vdda vdda sg13_lv_pmos w=6.4u l=1u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u $ 8 units
Xdac_on3 nstarve trim_b3 dac3 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac_off3 vss trim_on3 dac3 vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdac4 dac4 pvt vdda vdda sg13_lv_pmos w=12.8u l=1u ng=4 ad=2.432p as=3.392p pd=14.32u ps=21.32u $ 16 units
Xdac_on4 nstarve trim_b4 dac4 vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdac_off4 vss trim_on4 dac4 vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdac5 dac5 pvt vdda vdda sg13_lv_pmos w=25.6u l=1u ng=8 ad=4.864p as=5.824p pd=28.64u ps=35.64u $ 32 units
Xdac_on5 nstarve trim_b5 dac5 vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xdac_off5 vss trim_on5 dac5 vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* starve line
Xstarve nstarve nstarve vss vss sg13_lv_nmos w=36u l=1u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u $ twelve times a cell's Xst1

* dummy cell, 19 tapped cells, dummy cell
* Cells 17 and 18 carry the tail of each wave, so the last reset pulse of a period ends on a tap of its own wave.
Xdum_in clkr x_in dum_in_a dum_in_b nstarve vdda vss rs_dline_cell
Xcell0 x_in x0 tapa0 tapb0 nstarve vdda vss rs_dline_cell
Xcell1 x0 x1 tapa1 tapb1 nstarve vdda vss rs_dline_cell
Xcell2 x1 x2 tapa2 tapb2 nstarve vdda vss rs_dline_cell
Xcell3 x2 x3 tapa3 tapb3 nstarve vdda vss rs_dline_cell
Xcell4 x3 x4 tapa4 tapb4 nstarve vdda vss rs_dline_cell
Xcell5 x4 x5 tapa5 tapb5 nstarve vdda vss rs_dline_cell
Xcell6 x5 x6 tapa6 tapb6 nstarve vdda vss rs_dline_cell
Xcell7 x6 x7 tapa7 tapb7 nstarve vdda vss rs_dline_cell
Xcell8 x7 x8 tapa8 tapb8 nstarve vdda vss rs_dline_cell
Xcell9 x8 x9 tapa9 tapb9 nstarve vdda vss rs_dline_cell
Xcell10 x9 x10 tapa10 tapb10 nstarve vdda vss rs_dline_cell
Xcell11 x10 x11 tapa11 tapb11 nstarve vdda vss rs_dline_cell
Xcell12 x11 x12 tapa12 tapb12 nstarve vdda vss rs_dline_cell
Xcell13 x12 x13 tapa13 tapb13 nstarve vdda vss rs_dline_cell
Xcell14 x13 x14 tapa14 tapb14 nstarve vdda vss rs_dline_cell
Xcell15 x14 x15 tapa15 tapb15 nstarve vdda vss rs_dline_cell
Xcell16 x15 x16 tapa16 tapb16 nstarve vdda vss rs_dline_cell
Xcell17 x16 x17 tapa17 tapb17 nstarve vdda vss rs_dline_cell
Xcell18 x17 x18 tapa18 tapb18 nstarve vdda vss rs_dline_cell
Xdum_out x18 dum_out_x dum_out_a dum_out_b nstarve vdda vss rs_dline_cell

* load the unused taps as a pulse generator input
Xtapb0_ln tapb0_l tapb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtapb0_lp tapb0_l tapb0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtapb1_ln tapb1_l tapb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtapb1_lp tapb1_l tapb1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdum_in_a_ln dum_in_a_l dum_in_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xdum_in_a_lp dum_in_a_l dum_in_a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdum_in_b_ln dum_in_b_l dum_in_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xdum_in_b_lp dum_in_b_l dum_in_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtapa17_ln tapa17_l tapa17 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 ad=0.561p as=0.561p pd=3.98u ps=3.98u $ a capture flop's clock and the arbiter's loads
Xtapa17_lp tapa17_l tapa17 vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
Xtapa18_ln tapa18_l tapa18 vss vss sg13_lv_nmos w=1.65u l=0.13u ng=1 ad=0.561p as=0.561p pd=3.98u ps=3.98u
Xtapa18_lp tapa18_l tapa18 vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u

* even out the tapa loads
* tapa16 also drives the early-late arbiter's input, and tapa3 (the modulator's flop 4) its sampling clock, so
* every other tapa carries a copy of both and those two carry the one they lack. tapa0 drives the arbiter's
* other input. The copies of the sampling clock's inverter are drawn a little wider than it (0.3 um n against
* 0.15 um), as it drives a second stage.
Xtapa0_ln tapa0_l tapa0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtapa0_lp tapa0_l tapa0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtapa1_ln tapa1_l tapa1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa1_lp tapa1_l tapa1 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa2_ln tapa2_l tapa2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa2_lp tapa2_l tapa2 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa3_ln tapa3_l tapa3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xtapa3_lp tapa3_l tapa3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtapa4_ln tapa4_l tapa4 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa4_lp tapa4_l tapa4 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa5_ln tapa5_l tapa5 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa5_lp tapa5_l tapa5 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa6_ln tapa6_l tapa6 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa6_lp tapa6_l tapa6 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa7_ln tapa7_l tapa7 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa7_lp tapa7_l tapa7 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa8_ln tapa8_l tapa8 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa8_lp tapa8_l tapa8 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa9_ln tapa9_l tapa9 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa9_lp tapa9_l tapa9 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa10_ln tapa10_l tapa10 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa10_lp tapa10_l tapa10 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa11_ln tapa11_l tapa11 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa11_lp tapa11_l tapa11 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa12_ln tapa12_l tapa12 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa12_lp tapa12_l tapa12 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa13_ln tapa13_l tapa13 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa13_lp tapa13_l tapa13 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa14_ln tapa14_l tapa14 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa14_lp tapa14_l tapa14 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa15_ln tapa15_l tapa15 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
Xtapa15_lp tapa15_l tapa15 vdda vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xtapa16_ln tapa16_l tapa16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xtapa16_lp tapa16_l tapa16 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

Xdum_out_a_ln dum_out_a_l dum_out_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xdum_out_a_lp dum_out_a_l dum_out_a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdum_out_b_ln dum_out_b_l dum_out_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xdum_out_b_lp dum_out_b_l dum_out_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xdum_out_xl dum_out_xb2 dum_out_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stands in for a next cell
Xdum_out_xlp dum_out_xb2 dum_out_x vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends rs_dline

* delay cell with its two tap buffers
* Both inverters starve their falling output, so each clock edge passes one starved transition and the tap
* keeps its duty cycle. The taps are buffered from xb, so one inverter gives a true copy of the input.
.subckt rs_dline_cell in out tapa tapb nstarve vdda vss

* filter the starve gates
* Every starved edge kicks its starve gates through their gate charge. Each cell's gates sit behind their own RC,
* so the other cells' kicks, which repeat every clock, reach them much weakened. The gate capacitor keeps a cell's
* own kick small, and the RC of about 1 ns still settles a trim step within the SAR's judging time.
Xres nstarve nst vss rhigh w=0.5u l=4.4u $ about 13 kohm
Xcap vss nst vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 4 um2 of gate beside the starve gates' 5 um2

* starved inverters
Xp1 xb in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn1 xb in s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xst1 s1 nst vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ starves the rising edge
Xp2 out xb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn2 out xb s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xst2 s2 nst vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ starves the falling edge, out has less load than xb
Xtapa_p tapa xb vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtapa_n tapa xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xtapb_p tapb xb vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xtapb_n tapb xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends rs_dline_cell
