clkgen_timing: non-overlap, delays, DAC break-before-make and supply current of clkgen
* Design review R10. clkgen alone, clk from the bench at 2.048 MHz (0/VDD, 50 %).
* Gate loads, the first landing's estimates of the modulator's switch gates (plus 20 fF wire):
*   p1, p1b, p2, p2b, p1d, p1db, p2d, p2db: 150 fF each. The modulator now puts the summer's
*                     bottom-plate switches on p2d and p2db, and two bootsw and integ2's x1 gates on
*                     p1d and p1db; in the modulator p2 carries about 0.55 to 0.6 pF and p1 about
*                     0.25 pF (first-landing review L8, open: this bench does not carry them yet)
*   cmp: 30 fF (comparator clock inverter + wire); dacp, dacpb, dacn, dacnb: 30 fF each.
* v comes from an ideal bench sample-and-hold that takes a new value right at cmp's rise
* (just after p1 falls), alternating 1, 0, 1 over cycles 2, 3, 4: the earliest v can change.
* Figures (thresholds at VDD/2):
*   tno_ns      smaller of (p2 rise - p1d fall) and (p1 rise - p2d fall)
*   tno_all_ns  the same with complements: from the later of (p1d fall, p1db rise) to the
*               earlier of (p2 rise, p2b fall), and the mirror
*   td_ns       smallest of p1->p1d and p2->p2d delays, rising and falling edges
*   dac_gap_ns  break-before-make: from the old DAC phase's turn-off (later of dacX fall,
*               dacXb rise) to the new one's turn-on (earlier of dacY rise, dacYb fall), both ways
*   v_setup_ns  from v's change to the next DAC phase turn-on (the smaller of both ways)
*   p1_high_ns, p2_high_ns, high_min_ns (the shorter)
*   idd_ua      average VDD current over two clock periods with the loads above

.param tclk=488.28125n
Vdd vdd 0 {vdd}
Vpv pv 0 {vdd}
Vck clk 0 PULSE(0 {vdd} 50n 0.1n 0.1n 244.04n {tclk})
* bench v: q changes in the middle of p1 (clk high); h samples q while cmp is high.
Vq q 0 PULSE(0 {vdd} 150n 0.1n 0.1n {tclk} {2*tclk})
Ssh q h cmp 0 swsh
Ch h 0 10f
Ev v 0 h 0 1
.model swsh sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

Xdut clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd 0 clkgen

Cl1 p1 0 150f
Cl2 p1b 0 150f
Cl3 p1d 0 150f
Cl4 p1db 0 150f
Cl5 p2 0 150f
Cl6 p2b 0 150f
Cl7 p2d 0 150f
Cl8 p2db 0 150f
Cl9 cmp 0 30f
Cl10 dacp 0 30f
Cl11 dacpb 0 30f
Cl12 dacn 0 30f
Cl13 dacnb 0 30f

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(v) v(dacp) v(dacpb) v(dacn) v(dacnb) v(pv) i(vdd)
tran 20p 2.4u
let vh = v(pv)[0]/2
* cycle 2: clk rises at 1026.6 ns, falls at 1270.7 ns; cycle 3 rises at 1514.9 ns
meas tran p1r  WHEN v(p1)=$&vh RISE=1 TD=1020n
meas tran p1dr WHEN v(p1d)=$&vh RISE=1 TD=1020n
meas tran p1f  WHEN v(p1)=$&vh FALL=1 TD=1265n
meas tran p1df WHEN v(p1d)=$&vh FALL=1 TD=1265n
meas tran p1dbr WHEN v(p1db)=$&vh RISE=1 TD=1265n
meas tran p2r  WHEN v(p2)=$&vh RISE=1 TD=1265n
meas tran p2bf WHEN v(p2b)=$&vh FALL=1 TD=1265n
meas tran p2dr WHEN v(p2d)=$&vh RISE=1 TD=1265n
meas tran p2f  WHEN v(p2)=$&vh FALL=1 TD=1510n
meas tran p2df WHEN v(p2d)=$&vh FALL=1 TD=1510n
meas tran p2dbr WHEN v(p2db)=$&vh RISE=1 TD=1510n
meas tran p1r2 WHEN v(p1)=$&vh RISE=1 TD=1510n
meas tran p1bf2 WHEN v(p1b)=$&vh FALL=1 TD=1510n
* DAC: v = 1 in cycle 2, 0 in cycle 3, 1 in cycle 4
meas tran dpf  WHEN v(dacp)=$&vh FALL=1 TD=1510n
meas tran dpbr WHEN v(dacpb)=$&vh RISE=1 TD=1510n
meas tran vf   WHEN v(v)=$&vh FALL=1 TD=1700n
meas tran dnr  WHEN v(dacn)=$&vh RISE=1 TD=1700n
meas tran dnbf WHEN v(dacnb)=$&vh FALL=1 TD=1700n
meas tran dnf  WHEN v(dacn)=$&vh FALL=1 TD=1990n
meas tran dnbr WHEN v(dacnb)=$&vh RISE=1 TD=1990n
meas tran vr   WHEN v(v)=$&vh RISE=1 TD=2190n
meas tran dpr  WHEN v(dacp)=$&vh RISE=1 TD=2190n
meas tran dpbf WHEN v(dacpb)=$&vh FALL=1 TD=2190n
meas tran iavg AVG i(vdd) FROM=1020n TO=1996.5625n
* non-overlap
let tno1 = p2r - p1df
let tno2 = p1r2 - p2df
let tno = tno1
if tno2 < tno
  let tno = tno2
end
let tno_ns = tno*1e9
* non-overlap with complements
let off1 = p1df
if p1dbr > off1
  let off1 = p1dbr
end
let on1 = p2r
if p2bf < on1
  let on1 = p2bf
end
let off2 = p2df
if p2dbr > off2
  let off2 = p2dbr
end
let on2 = p1r2
if p1bf2 < on2
  let on2 = p1bf2
end
let tnoa = on1 - off1
if (on2 - off2) < tnoa
  let tnoa = on2 - off2
end
let tno_all_ns = tnoa*1e9
* delays p1->p1d and p2->p2d, both edges
let tda = p1dr - p1r
let tdb = p1df - p1f
let tdc = p2dr - p2r
let tdd = p2df - p2f
let td = tda
if tdb < td
  let td = tdb
end
if tdc < td
  let td = tdc
end
if tdd < td
  let td = tdd
end
let td_ns = td*1e9
* phase widths
let p1_high_ns = (p1f - p1r)*1e9
let p2_high_ns = (p2f - p2r)*1e9
let high_min_ns = p1_high_ns
if p2_high_ns < high_min_ns
  let high_min_ns = p2_high_ns
end
* DAC break-before-make, 1 -> 0 (dacp off, then dacn on) and 0 -> 1
let offp = dpf
if dpbr > offp
  let offp = dpbr
end
let onn = dnr
if dnbf < onn
  let onn = dnbf
end
let offn = dnf
if dnbr > offn
  let offn = dnbr
end
let onp = dpr
if dpbf < onp
  let onp = dpbf
end
let gap = onn - offp
if (onp - offn) < gap
  let gap = onp - offn
end
let dac_gap_ns = gap*1e9
let vs = onn - vf
if (onp - vr) < vs
  let vs = onp - vr
end
let v_setup_ns = vs*1e9
let idd_ua = -iavg*1e6
echo "tno_ns = $&tno_ns"
echo "tno_all_ns = $&tno_all_ns"
echo "td_ns = $&td_ns"
echo "dac_gap_ns = $&dac_gap_ns"
echo "v_setup_ns = $&v_setup_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "high_min_ns = $&high_min_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
