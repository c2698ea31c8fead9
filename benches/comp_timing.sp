comp_timing: decision time, v held through the reset, dout margin and kickback of comp
* Design review R6. The real clock arrangement: clkgen from clk (2.048 MHz, 0/VDD, 50 %),
* its cmp (NOT p1) clocks two comparators; v of the first feeds clkgen's DAC gating.
* Input common mode: a fixed bench level of 0.30 V (vcmx).
* Xa: ideal sources, vd = +1 mV in cycles 0..2, -1 mV in cycles 3..4, +1 mV from cycle 5
*     (vd changes in the middle of p1, while the comparator is in reset).
* Xk: kickback. Each input is a 1.14 pF floating node (the summer's output), set to
*     0.30 V +- 0.5 mV by a bench switch in p2 and left floating through p1 and the decision,
*     as the summer's top plates are.
* clkgen outputs carry the gate loads of its own bench (150 fF phases, 30 fF DAC phases).
* Figures (thresholds VDD/2):
*   decision_ns     from cmp's rise to v's crossing, 1 mV, the larger of a 1->0 and 0->1 decision
*   v_held          1 if v and vb keep their values (v > 0.9 VDD, vb < 0.1 VDD and the mirror)
*                   from 15 to 25 ns after a decision to the next clk fall, for a held 1 (cycle 2 to 3)
*                   and a held 0 (cycle 4 to 5), else 0
*   dout_margin_ns  from v's change to clk's next rising edge (the smaller of both changes)
*   dac_setup_ns    from v's change (decision 3, 1 -> 0) to dacn's rise: v is valid this early
*   kickback_diff_mv  peak change of the differential input of Xk from cmp's rise to p2's rise
*   kickback_cm_mv    peak change of the common mode of Xk over the same window
*   kickback_cm_net_mv, kickback_diff_net_mv  the changes left 0.5 ns before p2's rise (signed)
*   kickback_mv     the larger of the two peaks (kickback_diff_mv, kickback_cm_mv)
*   comp_idd_ua     average current from Xa's own supply over two clock periods
.param tclk=488.28125n vcmx=0.30
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddk vddk 0 {vdd}
Vpv pv 0 {vdd}
Vck clk 0 PULSE(0 {vdd} 50n 0.1n 0.1n 244.04n {tclk})
Xclk clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd 0 clkgen
Cl1 p1 0 150f
Cl2 p1b 0 150f
Cl3 p1d 0 150f
Cl4 p1db 0 150f
Cl5 p2 0 150f
Cl6 p2b 0 150f
Cl7 p2d 0 150f
Cl8 p2db 0 150f
Cl10 dacp 0 30f
Cl11 dacpb 0 30f
Cl12 dacn 0 30f
Cl13 dacnb 0 30f
* cmp: two comparator clock inputs and 20 fF wire
Cl9 cmp 0 20f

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
Xk fp fn cmp vk vkb vddk 0 comp
Cvk vk 0 25f
Cvkb vkb 0 20f

.control
set num_threads=1
save v(clk) v(cmp) v(p2) v(dacn) v(v) v(vb) v(fp) v(fn) v(pv) i(vddc) i(vddk)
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
* kickback: decision 4 of Xk, from cmp's rise to p2's rise
meas tran ck WHEN v(cmp)=$&vh RISE=1 TD=2240n
meas tran pk WHEN v(p2)=$&vh RISE=1 TD=2240n
meas tran fp0 FIND v(fp) AT=$&ck
meas tran fn0 FIND v(fn) AT=$&ck
let vdk = v(fp) - v(fn)
let vck = (v(fp) + v(fn))/2
meas tran dmax MAX vdk FROM=$&ck TO=$&pk
meas tran dmin MIN vdk FROM=$&ck TO=$&pk
meas tran cmax MAX vck FROM=$&ck TO=$&pk
meas tran cmin MIN vck FROM=$&ck TO=$&pk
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
let kickback_mv = kickback_diff_mv
if kickback_cm_mv > kickback_mv
  let kickback_mv = kickback_cm_mv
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
echo "kickback_mv = $&kickback_mv"
echo "comp_idd_ua = $&comp_idd_ua"
.endc
.end
