comp_timing: decision time, v held through the reset, dout margin and kickback of comp
* Design review R6, first-landing review L8. The real clock arrangement: clkgen from clk (2.048 MHz,
* 0/VDD, 50 %); its cmp (NOT p1) clocks the comparator Xa, whose v feeds clkgen's DAC gating.
* Input common mode: vcmx = VDD/4, as the bias cell makes it for the summer's top plates (a fixed
* 0.30 V at every corner until 2026-12-25).
* Xa: ideal sources, vd = +1 mV in cycles 0..2, -1 mV in cycles 3..4, +1 mV from cycle 5
*     (vd changes in the middle of p1, while the comparator is in reset).
* Xk: kickback. Each input is a 1.14 pF floating node (the summer's output), set to
*     vcmx +- 0.5 mV by a bench switch in p2 and left floating from p2's fall through the reset
*     (p1's rise, cmp's fall), p1 and the decision to p2's rise, as the summer's top plates are.
* Loads (L8): clkgen's outputs carry the modulator's gates as in clkgen_timing (the same kit devices
* at the same bench levels, and the 20 fF wire on each net; see that bench for the list). cmp carries
* Xa's own clock gates and its 20 fF wire, as in the modulator; Xk is clocked by cmpk, a copy of
* clkgen's cmp inverter (2u/1u at 0.13u) from p1 with its own 20 fF, so that cmp carries one
* comparator like the modulator's and Xk sees the same clock edge (p1 carries that one inverter more
* than in the modulator: 0.39 um2 of gate, a few fF of its 86 fF at tt).
* Figures (thresholds VDD/2):
*   decision_ns     from cmp's rise to v's crossing, 1 mV, the larger of a 1->0 and 0->1 decision
*   v_held          1 if v and vb keep their values (v > 0.9 VDD, vb < 0.1 VDD and the mirror)
*                   from 15 to 25 ns after a decision to the next clk fall, for a held 1 (cycle 2 to 3)
*                   and a held 0 (cycle 4 to 5), else 0
*   dout_margin_ns  from v's change to clk's next rising edge (the smaller of both changes)
*   dac_setup_ns    from v's change (decision 3, 1 -> 0) to dacn's rise: v is valid this early
*   kickback_diff_mv  peak change of the differential input of Xk over the decision window, from
*                   0.5 ns before cmpk's rise to p2's rise (the decision of cycle 4; the first landing
*                   started at cmp's 50 % point, after the kick had begun)
*   kickback_cm_mv    peak change of the common mode of Xk over the same window
*   kickback_cm_net_mv, kickback_diff_net_mv  the changes left 0.5 ns before p2's rise (signed)
*   kickback_reset_diff_mv, kickback_reset_cm_mv  peak change of the differential input and of the
*                   common mode of Xk over the reset window, from 0.5 ns after p2's fall (the inputs
*                   float from there) to 0.5 ns before cmpk's rise, where the decision window starts:
*                   the reset kick at p1's rise, when cmp falls, and whatever of it is left at the
*                   decision. The two windows cover the whole time the inputs float.
*   kickback_reset_mv   the larger of those two reset peaks
*   kickback_reset_cm_net_mv, kickback_reset_diff_net_mv  the changes left 0.5 ns before cmpk's
*                   rise (signed): what the reset leaves on the inputs that the comparator decides on
*   kickback_mv     the largest of the four peaks, decision and reset (kickback_diff_mv,
*                   kickback_cm_mv, kickback_reset_diff_mv, kickback_reset_cm_mv)
*   comp_idd_ua     average current from Xa's own supply over two clock periods
* Step: tmax 1 ns, and a breakpoint-free step limiter as in comp_offset (signoff notes: a StrongARM's
* regeneration is invisible to the charge-based step control): a B source drives a windowed 2 GHz
* sine into 1 pF on a node of its own, which holds the step near 7 ps while a window is open. Two
* windows a clock, locked to the bench's clk (edges at 50 ns + k T and 294.14 ns + k T): the decision,
* 5 to 23 ns after clk's fall (p1 falls 10.7 ns after it at tt, 14.0 ns at ss_cold: clkgen_timing),
* and the reset, 12 to 36 ns after clk's rise (p1 rises 21.1 ns after it at tt, 27.1 ns at ss_cold).
* The limiter loads nothing and changes only the step. At ss_cold (`signoff sim signoff/gridsense.toml
* comp_timing --corner ss_cold`, 2026-12-24) it moved decision_ns from 1.521 ns (tmax 1 ns alone, the
* first cut) to 1.602 ns; at 4 GHz (--at flim=4e9) 1.603 ns, and kickback_mv 3.801 and 3.811 mV.
.param tclk=488.28125n vcmx={vdd/4}
.param flim=2e9 wsoftt=30p
* decision window: centre wdm after clk's rise, half-width wdh; reset window: wrm, wrh
.param wdm={294.14n+14n} wdh=9n wrm={50n+24n} wrh=12n
.param wdc={cos(6.2831853*wdh/tclk)} wds={(6.2831853/tclk)*(6.2831853/tclk)*wdh*wsoftt}
.param wrc={cos(6.2831853*wrh/tclk)} wrs={(6.2831853/tclk)*(6.2831853/tclk)*wrh*wsoftt}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddk vddk 0 {vdd}
Vpv pv 0 {vdd}
Vck clk 0 PULSE(0 {vdd} 50n 0.1n 0.1n 244.04n {tclk})
Xclk clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd 0 clkgen

* ---- the modulator's loads (L8) ----
* bench levels for the loads' sources and drains (their own sources, not the clkgen supply)
Vlx lx 0 {vdd/4}
Vlo lo 0 {vdd/2}
Vlh lh 0 {vdd}
Vlrp lrp 0 {vrefp}
Vlrn lrn 0 {vrefn}
* 20 fF wire on each net (gridsense_mod cw9..cw20, cw8); cmp carries Xa's own clock gates
Cw1 p1 0 20f
Cw2 p1b 0 20f
Cw3 p1d 0 20f
Cw4 p1db 0 20f
Cw5 p2 0 20f
Cw6 p2b 0 20f
Cw7 p2d 0 20f
Cw8 p2db 0 20f
Cw9 cmp 0 20f
Cw10 dacp 0 20f
Cw11 dacpb 0 20f
Cw12 dacn 0 20f
Cw13 dacnb 0 20f
* p1: sc1 XtrP/N, sc2 XtrP/N (top plates to vcmx); sc1/sc2 Xr1n (to vcmo), Xr2n (to cmref)
XLa1 lx p1 lx 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XLa2 lx p1 lx 0 sg13_lv_nmos w=1.5u l=0.5u m=2
XLa3 lo p1 lo 0 sg13_lv_nmos w=1u l=0.5u m=4
XLa4 lx p1 lx 0 sg13_lv_nmos w=1u l=0.5u m=4
* p1b: sc1/sc2 Xr1p (vcmo), Xr2p (cmref)
XLb1 lo p1b lo lh sg13_lv_pmos w=1u l=0.3u m=4
XLb2 lx p1b lx lh sg13_lv_pmos w=1u l=0.3u m=4
* p1d: integ2 Xtsnp/Xtsnn (x1); bootsw x2 on ctl: Xpgon (bb, grounded as ctl rises), Xpu and NOR
* Xn1p (vdd), NOR Xn1n (vss), delay inverter Xd1n/Xd1p
XLc1 lo p1d lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLc2 0 p1d 0 0 sg13_lv_nmos w=1u l=0.13u m=2
XLc3 lh p1d lh lh sg13_lv_pmos w=1u l=0.13u m=4
XLc4 0 p1d 0 0 sg13_lv_nmos w=0.5u l=0.13u m=2
XLc5 0 p1d 0 0 sg13_lv_nmos w=0.3u l=0.5u m=2
XLc6 lh p1d lh lh sg13_lv_pmos w=0.6u l=0.5u m=2
* p1db: integ2 Xtspp/Xtspn (x1); bootsw x2 on ctlb: Xgo2 (source on vss)
XLd1 lo p1db lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLd2 0 p1db 0 0 sg13_lv_nmos w=1u l=0.13u m=2
* p2: sc1 XtnP/N, sc2 XtnP/N (top plates to the summing nodes), summer XtrP/N (tops to vcmx),
* sc1/sc2 Xr4n (cmfb), Xr3n (outputs, vcmo)
XLe1 lx p2 lx 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=2
XLe2 lx p2 lx 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XLe3 lx p2 lx 0 sg13_lv_nmos w=1u l=0.5u m=2
XLe4 lx p2 lx 0 sg13_lv_nmos w=1u l=0.5u m=4
XLe5 lo p2 lo 0 sg13_lv_nmos w=1u l=0.5u m=4
* p2b: sc1 XtpP/N, sc2 XtpP/N, sc1/sc2 Xr4p (cmfb), Xr3p (outputs)
XLf1 lx p2b lx lh sg13_lv_pmos w=20u l=0.13u ng=4 m=2
XLf2 lx p2b lx lh sg13_lv_pmos w=4u l=0.3u ng=2 m=2
XLf3 lx p2b lx lh sg13_lv_pmos w=1u l=0.3u m=4
XLf4 lo p2b lo lh sg13_lv_pmos w=1u l=0.3u m=4
* p2d: sc2 XshN, XvcN/XvnN; summer XrunP/N, Xr1nP/N, Xr2nP/N (bottoms to vcmo),
* summer XsupP/N, Xs1pP/N, Xs2pP/N (inputs u, x1, x2 at VDD/2)
XLg1 lo p2d lo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLg2 lo p2d lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLg3 lo p2d lo 0 sg13_lv_nmos w=0.5u l=0.5u m=2
XLg4 lo p2d lo 0 sg13_lv_nmos w=1u l=0.5u m=2
XLg5 lo p2d lo 0 sg13_lv_nmos w=1.25u l=0.5u m=2
XLg6 lo p2d lo lh sg13_lv_pmos w=0.5u l=0.3u m=2
XLg7 lo p2d lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLg8 lo p2d lo lh sg13_lv_pmos w=2.5u l=0.3u m=2
* p2db: sc2 XshP, XvcP/XvnP; summer XrupP/N, Xr1pP/N, Xr2pP/N; summer XsunP/N, Xs1nP/N, Xs2nP/N
XLh1 lo p2db lo lh sg13_lv_pmos w=4u l=0.3u ng=2
XLh2 lo p2db lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLh3 lo p2db lo lh sg13_lv_pmos w=0.5u l=0.3u m=2
XLh4 lo p2db lo lh sg13_lv_pmos w=1u l=0.3u m=2
XLh5 lo p2db lo lh sg13_lv_pmos w=1.25u l=0.3u m=2
XLh6 lo p2db lo 0 sg13_lv_nmos w=0.5u l=0.5u m=2
XLh7 lo p2db lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLh8 lo p2db lo 0 sg13_lv_nmos w=2.5u l=0.5u m=2
* DAC phases: sc1 XdpN (dacp), XdpP (dacpb), XdnP (dacn), XdnN (dacnb)
XLj1 lrn dacp lrn 0 sg13_lv_nmos w=4u l=0.13u ng=2
XLj2 lrp dacpb lrp lh sg13_lv_pmos w=8u l=0.13u ng=2
XLj3 lrn dacn lrn 0 sg13_lv_nmos w=4u l=0.13u ng=2
XLj4 lrp dacnb lrp lh sg13_lv_pmos w=8u l=0.13u ng=2

* Xk's clock: a copy of clkgen's cmp inverter (XMcp, XMcn) from p1, with its 20 fF wire
XLkp cmpk p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XLkn cmpk p1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cwk cmpk 0 20f

* --- Xa: ideal inputs, vd changes at 150 ns + k*tclk (mid p1)
Vip inp 0 PWL(0 0.3005 {150n+3*tclk} 0.3005 {150.1n+3*tclk} 0.2995 {150n+5*tclk} 0.2995 {150.1n+5*tclk} 0.3005)
Vin inn 0 PWL(0 0.2995 {150n+3*tclk} 0.2995 {150.1n+3*tclk} 0.3005 {150n+5*tclk} 0.3005 {150.1n+5*tclk} 0.2995)
Xa inp inn cmp v vb vddc 0 comp
* v: clkgen's gates, a decimator input and 20 fF wire; vb: 20 fF wire
Cv v 0 25f
Cvb vb 0 20f

* --- Xk: floating 1.14 pF inputs
Vkp kp 0 {vcmx+0.5m}
Vkn kn 0 {vcmx-0.5m}
Skp kp fp p2 0 swk
Skn kn fn p2 0 swk
Cfp fp 0 1.14p
Cfn fn 0 1.14p
.model swk sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
Xk fp fn cmpk vk vkb vddk 0 comp
Cvk vk 0 25f
Cvkb vkb 0 20f

* step limiter: each window is 1 where cos(2 pi (time - centre)/tclk) exceeds its value at the
* window's half-width (wdc, wrc); the exponent is clamped so the sigmoid stays finite far from it
Bwd wd 0 V = 1/(1+exp(min(60, ({wdc} - cos(6.2831853*(time-{wdm})/{tclk}))/{wds})))
Bwr wr 0 V = 1/(1+exp(min(60, ({wrc} - cos(6.2831853*(time-{wrm})/{tclk}))/{wrs})))
Blf lf 0 V = (v(wd) + v(wr))*sin(6.2831853*{flim}*time)
Clf lf 0 1p

.control
set num_threads=1
save v(clk) v(cmp) v(cmpk) v(p2) v(dacn) v(v) v(vb) v(fp) v(fn) v(pv) i(vddc) i(vddk)
tran 20p 3.1u 0 1n
let vh = v(pv)[0]/2
let vhi = v(pv)[0]*0.9
let vlo = v(pv)[0]*0.1
* decisions k at cmp's rise after clk's fall at 294.1 ns + k*tclk
meas tran c3 WHEN v(cmp)=$&vh RISE=1 TD=1755n
meas tran v3 WHEN v(v)=$&vh FALL=1 TD=1755n
meas tran dn3 WHEN v(dacn)=$&vh RISE=1 TD=1755n
meas tran c5 WHEN v(cmp)=$&vh RISE=1 TD=2735n
meas tran v5 WHEN v(v)=$&vh RISE=1 TD=2735n
* held 1 from decision 2 (about 1271 ns) to clk's fall of cycle 3 (1759 ns)
meas tran h1vmin MIN v(v) FROM=1295n TO=1758n
meas tran h1bmax MAX v(vb) FROM=1295n TO=1758n
* held 0 from decision 4 (about 2248 ns) to clk's fall of cycle 5 (2735.5 ns)
meas tran h0vmax MAX v(v) FROM=2270n TO=2735n
meas tran h0bmin MIN v(vb) FROM=2270n TO=2735n
* kickback, cycle 4 of Xk: p2 falls about 10.7 ns after clk's rise at 2003.2 ns (the inputs float),
* p1 rises about 21 ns after it (cmp falls: the reset), p1 falls at about 2258 ns (cmpk rises: the
* decision), p2 rises about 10 ns later (the inputs are set again)
meas tran pf WHEN v(p2)=$&vh FALL=1 TD=1995n
meas tran ck WHEN v(cmpk)=$&vh RISE=1 TD=2240n
meas tran pk WHEN v(p2)=$&vh RISE=1 TD=2240n
let vdk = v(fp) - v(fn)
let vck = (v(fp) + v(fn))/2
* reset window: from 0.5 ns after p2's fall to 0.5 ns before cmpk's rise
let trs = pf + 0.5e-9
let tre = ck - 0.5e-9
meas tran fpr FIND v(fp) AT=$&trs
meas tran fnr FIND v(fn) AT=$&trs
meas tran rdmax MAX vdk FROM=$&trs TO=$&tre
meas tran rdmin MIN vdk FROM=$&trs TO=$&tre
meas tran rcmax MAX vck FROM=$&trs TO=$&tre
meas tran rcmin MIN vck FROM=$&trs TO=$&tre
meas tran fpre FIND v(fp) AT=$&tre
meas tran fnre FIND v(fn) AT=$&tre
* decision window: from the reset window's end (the decision's kick starts as cmpk begins to rise,
* before its 50 % point) to p2's rise
meas tran fp0 FIND v(fp) AT=$&tre
meas tran fn0 FIND v(fn) AT=$&tre
meas tran dmax MAX vdk FROM=$&tre TO=$&pk
meas tran dmin MIN vdk FROM=$&tre TO=$&pk
meas tran cmax MAX vck FROM=$&tre TO=$&pk
meas tran cmin MIN vck FROM=$&tre TO=$&pk
let pe = pk - 0.5e-9
meas tran fpe FIND v(fp) AT=$&pe
meas tran fne FIND v(fn) AT=$&pe
meas tran icomp AVG i(vddc) FROM=1020n TO=1996.5625n
let d3 = v3 - c3
let d5 = v5 - c5
let dec = d3
if d5 > dec
  let dec = d5
end
let decision_ns = dec*1e9
let v_held = 0
if (h1vmin > vhi) & (h1bmax < vlo) & (h0vmax < vlo) & (h0bmin > vhi)
  let v_held = 1
end
* clk's next rising edges after decisions 3 and 5: 50.05 ns + 4*tclk and 50.05 ns + 6*tclk
let m3 = 50.05e-9 + 4*488.28125e-9 - v3
let m5 = 50.05e-9 + 6*488.28125e-9 - v5
let dm = m3
if m5 < dm
  let dm = m5
end
let dout_margin_ns = dm*1e9
let dac_setup_ns = (dn3 - v3)*1e9
* decision peaks, from the inputs 0.5 ns before cmpk's rise
let vd0 = fp0 - fn0
let vc0 = (fp0 + fn0)/2
let kd = dmax - vd0
if (vd0 - dmin) > kd
  let kd = vd0 - dmin
end
let kc = cmax - vc0
if (vc0 - cmin) > kc
  let kc = vc0 - cmin
end
let kickback_diff_mv = kd*1000
let kickback_cm_mv = kc*1000
* net changes rounded to 0.1 uV (a zero prints as 0)
let kickback_cm_net_mv = floor(((fpe + fne)/2 - vc0)*1e7 + 0.5)/1e4
let kickback_diff_net_mv = floor(((fpe - fne) - vd0)*1e7 + 0.5)/1e4
* reset peaks, from the inputs as they start to float
let vdr = fpr - fnr
let vcr = (fpr + fnr)/2
let krd = rdmax - vdr
if (vdr - rdmin) > krd
  let krd = vdr - rdmin
end
let krc = rcmax - vcr
if (vcr - rcmin) > krc
  let krc = vcr - rcmin
end
let kickback_reset_diff_mv = krd*1000
let kickback_reset_cm_mv = krc*1000
let kickback_reset_mv = kickback_reset_diff_mv
if kickback_reset_cm_mv > kickback_reset_mv
  let kickback_reset_mv = kickback_reset_cm_mv
end
let kickback_reset_cm_net_mv = floor(((fpre + fnre)/2 - vcr)*1e7 + 0.5)/1e4
let kickback_reset_diff_net_mv = floor(((fpre - fnre) - vdr)*1e7 + 0.5)/1e4
* the largest of all four peaks
let kickback_mv = kickback_diff_mv
if kickback_cm_mv > kickback_mv
  let kickback_mv = kickback_cm_mv
end
if kickback_reset_mv > kickback_mv
  let kickback_mv = kickback_reset_mv
end
let comp_idd_ua = -icomp*1e6
echo "decision_ns = $&decision_ns"
echo "v_held = $&v_held"
echo "dout_margin_ns = $&dout_margin_ns"
echo "dac_setup_ns = $&dac_setup_ns"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_cm_net_mv = $&kickback_cm_net_mv"
echo "kickback_diff_net_mv = $&kickback_diff_net_mv"
echo "kickback_reset_diff_mv = $&kickback_reset_diff_mv"
echo "kickback_reset_cm_mv = $&kickback_reset_cm_mv"
echo "kickback_reset_mv = $&kickback_reset_mv"
echo "kickback_reset_cm_net_mv = $&kickback_reset_cm_net_mv"
echo "kickback_reset_diff_net_mv = $&kickback_reset_diff_net_mv"
echo "kickback_mv = $&kickback_mv"
echo "comp_idd_ua = $&comp_idd_ua"
.endc
.end
