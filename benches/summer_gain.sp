summer_gain: the summer's gain from each input, loaded by the comparator as in the modulator
* First-landing review L8: the row loop_summer_equation compares mod_dc's summer output with the
* ideal (60 u + 480 x1 + 600 x2) / 1140; the top plates also carry the comparator's inputs and
* 20 fF of wire, so the real gain is lower. This bench measures it, for the post script of mod_dc.
* Xs: the summer; its tops ysp/ysn carry comp Xc (its inputs, as gridsense_mod connects them) and
* the 20 fF wire of gridsense_mod (cw5, cw6). Nothing else is on ysp/ysn in gridsense_mod.
* Clocks: ideal bench pulses timed as clkgen's at tt (clkgen_timing, tt): with clk rising at n T,
* p2 falls at n T + 10.8 ns and p2d at + 15.5 ns, p1 rises at + 21.1 ns and falls at + 254.8 ns
* (cmp = NOT p1), p2 rises at + 265.3 ns and p2d at + 267.6 ns; 0.2 ns edges. The summer's gain is a
* ratio of capacitances: the edges' shape moves only its charge injection, which is the same for +a
* and -a below and drops out of the gain.
* Inputs: u (as Cs1's bottom plates give it), x1, x2 from ideal sources around vcm = VDD/2 (their
* CM in the modulator: vcm, vcmo = VDD/2). vcmx = VDD/4 (the bias cell's value) and vcmo = VDD/2
* from the bench. One input at a time is set to +a then -a differential, two clocks each (the
* first settles the input, the second is read); inputs change in the middle of p2, when the
* summer's input switches are open:
*   clocks 0, 1: u = +0.25 V   2, 3: u = -0.25 V   4, 5: x1 = +0.2 V   6, 7: x1 = -0.2 V
*   clocks 8, 9: x2 = +0.2 V  10, 11: x2 = -0.2 V   (the others at 0)
* y = ysp - ysn is read at 7/16 T after clk's rise, where mod_dc's post script reads it (late in p1,
* the comparator in reset after its reset kick: as in the modulator).
* Figures:
*   gain_u, gain_x1, gain_x2   (y(+a) - y(-a)) / 2a, V/V (ideal 60/1140, 480/1140, 600/1140)
*   atten_u, atten_x1, atten_x2  each gain over its ideal
*   summer_atten               (gain_u + gain_x1 + gain_x2): the gain from u, x1 and x2 driven
*                              together, over the ideal 1 (the attenuation mod_dc's post script uses)
*   w1_ratio, w2_ratio         gain_x1 / gain_u and gain_x2 / gain_u (ideal 8 and 10)
*   y_offset_mv                the mean of y(+a) and y(-a) over the six reads (charge injection, kicks)
.param tclk=488.28125n tp=0.2n
* clock n starts at t0 + n T (clk's rise); inputs change at t0 + n T + 380 ns (middle of p2)
.param t0=500n tin=380n a_u=0.25 a_x=0.2
Vdd vdd 0 {vdd}
Vpv pv 0 {vdd}
Vcx vcmx 0 {vdd/4}
Vco vcmo 0 {vdd/2}
* p2 and p2d high until the first clock (tops at vcmx, bottoms at vcmo: a defined start)
Vp2 p2 0 PULSE({vdd} 0 {t0+10.8n} {tp} {tp} {265.3n-10.8n-tp} {tclk})
Vp2d p2d 0 PULSE({vdd} 0 {t0+15.5n} {tp} {tp} {267.6n-15.5n-tp} {tclk})
Vp2db p2db 0 PULSE(0 {vdd} {t0+15.5n} {tp} {tp} {267.6n-15.5n-tp} {tclk})
* cmp = NOT p1: low (reset) from p1's rise at 21.1 ns to its fall at 254.8 ns
Vcmp cmp 0 PULSE({vdd} 0 {t0+21.1n} {tp} {tp} {254.8n-21.1n-tp} {tclk})

* inputs: each leg vcm +- d/2, d from the schedule above (a PWL of steps at t0 + k T + tin)
.param tb={t0+tin+tclk} tc={t0+tin+3*tclk} td={t0+tin+5*tclk}
.param te={t0+tin+7*tclk} tf={t0+tin+9*tclk}
Vup up 0 PWL(0 {vcm+a_u/2} {tb} {vcm+a_u/2} {tb+tp} {vcm-a_u/2} {tc} {vcm-a_u/2} {tc+tp} {vcm})
Vun un 0 PWL(0 {vcm-a_u/2} {tb} {vcm-a_u/2} {tb+tp} {vcm+a_u/2} {tc} {vcm+a_u/2} {tc+tp} {vcm})
Vx1p x1p 0 PWL(0 {vcm} {tc} {vcm} {tc+tp} {vcm+a_x/2} {td} {vcm+a_x/2} {td+tp} {vcm-a_x/2} {te} {vcm-a_x/2} {te+tp} {vcm})
Vx1n x1n 0 PWL(0 {vcm} {tc} {vcm} {tc+tp} {vcm-a_x/2} {td} {vcm-a_x/2} {td+tp} {vcm+a_x/2} {te} {vcm+a_x/2} {te+tp} {vcm})
Vx2p x2p 0 PWL(0 {vcm} {te} {vcm} {te+tp} {vcm+a_x/2} {tf} {vcm+a_x/2} {tf+tp} {vcm-a_x/2})
Vx2n x2n 0 PWL(0 {vcm} {te} {vcm} {te+tp} {vcm-a_x/2} {tf} {vcm-a_x/2} {tf+tp} {vcm+a_x/2})

Xs up un x1p x1n x2p x2n p2 p2d p2db vcmx vcmo ysp ysn vdd 0 summer
Xc ysp ysn cmp v vb vdd 0 comp
* gridsense_mod's wire on ysp, ysn (cw5, cw6) and on dout (cw7); v also drives clkgen's NANDs
Cwp ysp 0 20f
Cwn ysn 0 20f
Cv v 0 25f
Cvb vb 0 20f
* copies of the parameters that .control reads
Vpt0 pt0 0 {t0}
Vpau pau 0 {a_u}
Vpax pax 0 {a_x}

.control
set num_threads=1
save v(ysp) v(ysn) v(pv) v(pt0) v(pau) v(pax)
tran 0.1n 6.5u 0 1n
let t0v = v(pt0)[0]
let au = v(pau)[0]
let ax = v(pax)[0]
let tc = 488.28125e-9
let y = v(ysp) - v(ysn)
* reads at 7/16 T of clocks 1, 3, 5, 7, 9, 11
let r1 = t0v + 1*tc + 7*tc/16
let r3 = t0v + 3*tc + 7*tc/16
let r5 = t0v + 5*tc + 7*tc/16
let r7 = t0v + 7*tc + 7*tc/16
let r9 = t0v + 9*tc + 7*tc/16
let r11 = t0v + 11*tc + 7*tc/16
meas tran yu1 FIND y AT=$&r1
meas tran yu2 FIND y AT=$&r3
meas tran y11 FIND y AT=$&r5
meas tran y12 FIND y AT=$&r7
meas tran y21 FIND y AT=$&r9
meas tran y22 FIND y AT=$&r11
let gain_u = (yu1 - yu2)/(2*au)
let gain_x1 = (y11 - y12)/(2*ax)
let gain_x2 = (y21 - y22)/(2*ax)
let atten_u = gain_u/(60/1140)
let atten_x1 = gain_x1/(480/1140)
let atten_x2 = gain_x2/(600/1140)
let summer_atten = gain_u + gain_x1 + gain_x2
let w1_ratio = gain_x1/gain_u
let w2_ratio = gain_x2/gain_u
let y_offset_mv = (yu1 + yu2 + y11 + y12 + y21 + y22)/6*1000
echo "gain_u = $&gain_u"
echo "gain_x1 = $&gain_x1"
echo "gain_x2 = $&gain_x2"
echo "atten_u = $&atten_u"
echo "atten_x1 = $&atten_x1"
echo "atten_x2 = $&atten_x2"
echo "summer_atten = $&summer_atten"
echo "w1_ratio = $&w1_ratio"
echo "w2_ratio = $&w2_ratio"
echo "y_offset_mv = $&y_offset_mv"
.endc
.end
