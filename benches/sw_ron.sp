* sw_ron: on-resistance of the switches over their ranges, bootsw settling and stress (review R2)
* Four parts, at the corner of the run (the row matters at ss_cold):
*  1. sc1's p2 top-plate switch (tpp/tpn to sump/sumn) over 0..0.7 V: AC at 1 MHz through Cs1 with
*     p2 held on: Ron = Re(v(tp) / i(sum source)), the summing node an AC ground at each DC level.
*  2. summer's input switches (closed while p2d is low): the same way through their caps (ysp/ysn driven with AC),
*     u over vrefn..vrefp (vcm +- 0.25 V), x1 and x2 over 0.2..0.8 V (vcmo +- 0.3 V).
*  3. bootsw Ron: ctl held high, input ramped slowly over vrefn..vrefp, out 10 mV below in:
*     Ron = 10 mV / i; flatness = (max - min) / mean * 100 / 2 (a +- percentage).
*  4. bootsw settling: vrefp through 5 kOhm onto 2.1 pF held at vrefn before ctl rises;
*     boot_settle_ns = last time |v(out) - final| > 0.01 % of the step, from ctl's 50 % rise.
*     boot_vgs_max_v = largest |VGS| or |VGD| of the main switch over parts 3 and 4 (both edges);
*     boot_stress_max_v = the same over every device of bootsw (design review M4).
*  5. summer in operation (ideal p2, and p2d 2.5 ns behind it), u = +0.25 V through the 5 kOhm
*     legs, x1 = 0.2 V, x2 = 0.3 V differential around vcm (= vcmo); in the 4th clock: summer_settle_ns =
*     last time |y - final| > 1 % of final, from p2d's fall (the inputs join the bottom plates);
*     summer_gain_err_pct = y against the ideal (60 u + 480 x1 + 600 x2) / 1140 fF; summer_ycm_v =
*     the top plates' CM late in p1 (L2: the tops are reset to vcmx, the bottoms to vcmo).
*  6. the second integrator's x1 sampling gate (integ2: a transmission gate on p1d/p1db): the Cs2
*     bottom plate, 0.4 pF + 28 fF, left at vcm by an ideal bench switch, then sampled from an ideal
*     x1 leg at vcm + 0.15 V (the largest leg of x1): tg_x1_settle_ns = last time |v - final| >
*     0.01 % of the step, from p1d's rise (architecture section 3: shown to settle at ss_cold).

Vdd vdd 0 {vdd}
Vpv pv 0 {vdd}
Vpr pr 0 {vrefp}
Vnr nr 0 {vrefn}

* ---------------- 1. sc1 p2 top-plate switch ----------------
* p2 on, everything else off (p1 low so the top plate's only DC path is the p2 switch)
Xsc sp sn vrefp1 vrefn1 vcmx1 vcmo1 cmref1 lo hi lo hi hi lo lo hi lo hi lo hi
+ sump sumn outp outn cmfb1 vdd 0 sc1
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrp1 vrefp1 0 {vrefp}
Vrn1 vrefn1 0 {vrefn}
Vcx1 vcmx1 0 0.3
Vco1 vcmo1 0 0.5
Vcr1 cmref1 0 0.5
Vcf1 cmfb1 0 0.5
Vop outp 0 0.5
Von outn 0 0.5
Vsp sp 0 DC 0.3 AC 1
Vsn sn 0 DC 0.3 AC 1
Vsump sump 0 DC 0
Vsumn sumn 0 DC 0

* ---------------- 2. summer input switches ----------------
* inputs on (p2, p2d low, p2db high); top plates driven with AC, inputs are AC grounds at each DC level
Xsu up un x1p x1n x2p x2n lo lo hi vcmx2 vcmo2 ysp ysn vdd 0 summer
Vcx2 vcmx2 0 0.3
Vco2 vcmo2 0 {vcm}
Vysp ysp 0 DC 0.3 AC 1
Vysn ysn 0 DC 0.3 AC 1
Vup up 0 DC 0.6
Vun un 0 DC 0.6
Vx1p x1p 0 DC 0.5
Vx1n x1n 0 DC 0.5
Vx2p x2p 0 DC 0.5
Vx2n x2n 0 DC 0.5

* ---------------- 3. bootsw Ron over the input range ----------------
* ctl low 0..100 ns (Cb charges), high from 100 ns; input held at vrefn to 300 ns, ramped to
* vrefp by 2300 ns (0.25 V/us: the switch current is 10 mV / Ron, the ramp's share is nA)
Xb1 in1 out1 ctl1 ctlb1 vdd 0 bootsw
Vctl1 ctl1 0 PWL(0 0 100n 0 100.2n {vdd})
Vctlb1 ctlb1 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
Vin1 in1 0 PWL(0 {vrefn} 300n {vrefn} 2300n {vrefp})
Eo1 o1 0 in1 0 1
Vo1 o1 out1 0.01

* ---------------- 4. bootsw settling, 5 kOhm and 2.1 pF ----------------
* ctl low 0..300 ns, high 300..1300 ns, low after; out2 held at vrefn by an ideal bench switch
* that opens 1 ns before ctl rises (the Cs bottom plate left at the other reference)
Xb2 in2 out2 ctl2 ctlb2 vdd 0 bootsw
Rsrc pr in2 5k
C2 out2 0 2.1p
Vctl2 ctl2 0 PWL(0 0 300n 0 300.2n {vdd} 1300n {vdd} 1300.2n 0)
Vctlb2 ctlb2 0 PWL(0 {vdd} 300n {vdd} 300.2n 0 1300n 0 1300.2n {vdd})
Vpre pre 0 PWL(0 1 299n 1 299.2n 0)
Spre out2 nr pre 0 swpre
.model swpre sw vt=0.5 vh=0 ron=1 roff=1e12

* ---------------- 5. summer in operation ----------------
* p2 and p2d high from t = 0 (tops at vcmx, bottoms at vcmo: a defined operating point); p2 falls at
* 240 ns, p2d 2.5 ns later (each clock of 488.28 ns)
Xsu2 su2p su2n s1p s1n s2p s2n ck2 ck2d ck2db vcmx2 vcmo2 ys2p ys2n vdd 0 summer
Vck2 ck2 0 PULSE({vdd} 0 240n 0.2n 0.2n 248.28n 488.28n)
Vck2d ck2d 0 PULSE({vdd} 0 242.5n 0.2n 0.2n 248.28n 488.28n)
Vck2db ck2db 0 PULSE(0 {vdd} 242.5n 0.2n 0.2n 248.28n 488.28n)
Vsu2p sv2p 0 {vcm+0.125}
Vsu2n sv2n 0 {vcm-0.125}
Rsu2p sv2p su2p 5k
Rsu2n sv2n su2n 5k
* x1 and x2 at the OTAs' output CM, vcmo = VDD/2 (= vcm), as in the modulator
Vs1p s1p 0 {vcm+0.1}
Vs1n s1n 0 {vcm-0.1}
Vs2p s2p 0 {vcm+0.15}
Vs2n s2n 0 {vcm-0.15}

* ---------------- 6. integ2's x1 sampling gate ----------------
* the same devices as integ2's Xtsnp/Xtspp; p1d high from 300 ns; the bottom plate held at vcm by
* an ideal bench switch that opens 1 ns before p1d rises
Xtgn tgo tgc  tgi 0   sg13_lv_nmos w=2u l=0.5u
Xtgp tgo tgcb tgi vdd sg13_lv_pmos w=2u l=0.3u
Ctg tgo 0 0.428p
Vtgi tgi 0 {vcm+0.15}
Vtgc tgc 0 PWL(0 0 300n 0 300.2n {vdd})
Vtgcb tgcb 0 PWL(0 {vdd} 300n {vdd} 300.2n 0)
Vtgcm tgcm 0 {vcm}
Vtgpre tgpre 0 PWL(0 1 299n 1 299.2n 0)
Stgpre tgo tgcm tgpre 0 swpre

.control
set num_threads=1
* every loop vector is made here, before the first analysis, so it lives in the const plot
let ronmax = 0
let vs = 0
let rp = 0
let rn = 0
let tmp = 0
let rsm = 0
let k = 0
let vu = 0
let vx = 0
let r1 = 0
let r2 = 0
let r3 = 0
let r4 = 0
let r5 = 0
let r6 = 0
* -- 1. p2 top-plate switch, 0 .. 0.7 V in 50 mV steps
let ronmax = 0
let vs = 0
while vs < 0.7001
  alter Vsump dc = vs
  alter Vsumn dc = vs
  alter Vsp dc = vs
  alter Vsn dc = vs
  ac lin 1 1meg 1meg
  let rp = real(v(xsc.tpp) / i(Vsump))
  let rn = real(v(xsc.tpn) / i(Vsumn))
  echo p2top $&vs $&rp $&rn
  if rp  > ronmax
    let ronmax = rp
  end
  if rn  > ronmax
    let ronmax = rn
  end
  let vs = vs + 0.05
end
let ron_p2top = ronmax
echo "ron_p2top_max_ohm = $&ron_p2top"

* -- 2. summer input switches: u over vrefn..vrefp, x1 and x2 over 0.2..0.8 V, 11 points each
op
let tmp = v(pr)
set vrps = "$&tmp"
let tmp = v(nr)
set vrns = "$&tmp"
let rsm = 0
let k = 0
while k < 10.5
  let vu = $vrns + ($vrps - $vrns) * k / 10
  let vx = 0.2 + 0.6 * k / 10
  alter Vup dc = vu
  alter Vun dc = vu
  alter Vx1p dc = vx
  alter Vx1n dc = vx
  alter Vx2p dc = vx
  alter Vx2n dc = vx
  ac lin 1 1meg 1meg
  let r1 = real(v(xsu.bup) / i(Vup))
  let r2 = real(v(xsu.bun) / i(Vun))
  let r3 = real(v(xsu.b1p) / i(Vx1p))
  let r4 = real(v(xsu.b1n) / i(Vx1n))
  let r5 = real(v(xsu.b2p) / i(Vx2p))
  let r6 = real(v(xsu.b2n) / i(Vx2n))
  echo summer $&vu $&vx $&r1 $&r3 $&r5
  if r1  > rsm
    let rsm = r1
  end
  if r2  > rsm
    let rsm = r2
  end
  if r3  > rsm
    let rsm = r3
  end
  if r4  > rsm
    let rsm = r4
  end
  if r5  > rsm
    let rsm = r5
  end
  if r6  > rsm
    let rsm = r6
  end
  let k = k + 1
end
let ron_summer = rsm
echo "ron_summer_max_ohm = $&ron_summer"

* -- 3 and 4: one transient carries both bootsw instances
tran 0.1n 2400n 0 0.2n
let ronb = -0.01 / i(Vo1)
meas tran rbmax max ronb from=350n to=2250n
meas tran rbmin min ronb from=350n to=2250n
meas tran rbavg avg ronb from=350n to=2250n
let ron_boot = rbmax
let flat = (rbmax - rbmin) / rbavg * 100 / 2
echo "ron_boot_max_ohm = $&ron_boot"
echo "ron_boot_flat_pct = $&flat"
* settling: final value at the end of the 1 us on phase
meas tran vfin find v(out2) at=1299n
let vstep = vfin - $vrns
let tol = 1e-4 * abs(vstep)
let err = abs(v(out2) - vfin)
meas tran tlast when err=tol cross=last from=300n to=1299n
let boot_settle = (tlast - 300.1n) * 1e9
echo "boot_settle_ns = $&boot_settle"
* gate stress of the main switch, both instances, whole transient
let s1 = abs(v(xb1.g) - v(in1))
let s2 = abs(v(xb1.g) - v(out1))
let s3 = abs(v(xb2.g) - v(in2))
let s4 = abs(v(xb2.g) - v(out2))
meas tran m1 max s1
meas tran m2 max s2
meas tran m3 max s3
meas tran m4 max s4
let vgsmax = m1
if m2 > vgsmax
  let vgsmax = m2
end
if m3 > vgsmax
  let vgsmax = m3
end
if m4 > vgsmax
  let vgsmax = m4
end
echo "boot_vgs_max_v = $&vgsmax"
* gate stress of every device of both instances (design review M4; architecture section 2: no
* device sees more than 1.32 V across gate-source or gate-drain in any transient): the largest
* |VGS| or |VGD| over the whole transient, and the pair of nodes where it falls
let stmax = 0
set stwho = "none"
* xb1: main switch Xsw; recharge Xch, Xbb
foreach e v(xb1.g)-v(in1) v(xb1.g)-v(out1) v(xb1.g)-v(xb1.bt) v(xb1.g)-v(vdd)
+ v(xb1.cd)-v(xb1.bb) v(xb1.cd)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb1: delay inverters Xd1, Xd2; NOR Xn1p, Xn2p, Xn1n, Xn2n
foreach e v(ctl1)-v(xb1.cdi) v(ctl1)-0 v(ctl1)-v(vdd) v(xb1.cdi)-v(xb1.cdl)
+ v(xb1.cdi)-0 v(xb1.cdi)-v(vdd) v(ctl1)-v(xb1.cdx) v(xb1.cdl)-v(xb1.cd)
+ v(xb1.cdl)-v(xb1.cdx) v(ctl1)-v(xb1.cd) v(xb1.cdl)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb1: pull-downs Xgc, Xgo, Xgc2, Xgo2
foreach e v(vdd)-v(xb1.g) v(vdd)-v(xb1.gm) v(xb1.cd)-v(xb1.gm) v(vdd)-v(xb1.gm2)
+ v(ctlb1)-v(xb1.gm2) v(ctlb1)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb1: boost path Xpg, Xpgon, Xpgin, Xpu, Xbin
foreach e v(xb1.pg)-v(xb1.g) v(xb1.pg)-v(xb1.bt) v(ctl1)-v(xb1.pg) v(ctl1)-v(xb1.bb)
+ v(xb1.g)-v(xb1.pg) v(xb1.g)-v(xb1.bb)
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb2: main switch Xsw; recharge Xch, Xbb
foreach e v(xb2.g)-v(in2) v(xb2.g)-v(out2) v(xb2.g)-v(xb2.bt) v(xb2.g)-v(vdd)
+ v(xb2.cd)-v(xb2.bb) v(xb2.cd)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb2: delay inverters Xd1, Xd2; NOR Xn1p, Xn2p, Xn1n, Xn2n
foreach e v(ctl2)-v(xb2.cdi) v(ctl2)-0 v(ctl2)-v(vdd) v(xb2.cdi)-v(xb2.cdl)
+ v(xb2.cdi)-0 v(xb2.cdi)-v(vdd) v(ctl2)-v(xb2.cdx) v(xb2.cdl)-v(xb2.cd)
+ v(xb2.cdl)-v(xb2.cdx) v(ctl2)-v(xb2.cd) v(xb2.cdl)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb2: pull-downs Xgc, Xgo, Xgc2, Xgo2
foreach e v(vdd)-v(xb2.g) v(vdd)-v(xb2.gm) v(xb2.cd)-v(xb2.gm) v(vdd)-v(xb2.gm2)
+ v(ctlb2)-v(xb2.gm2) v(ctlb2)-0
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
* xb2: boost path Xpg, Xpgon, Xpgin, Xpu, Xbin
foreach e v(xb2.pg)-v(xb2.g) v(xb2.pg)-v(xb2.bt) v(ctl2)-v(xb2.pg) v(ctl2)-v(xb2.bb)
+ v(xb2.g)-v(xb2.pg) v(xb2.g)-v(xb2.bb)
  let d = vecmax(abs($e))
  if d > stmax
    let stmax = d
    set stwho = "$e"
  end
end
echo "boot_stress_max_v = $&stmax"
echo "boot_stress_where: $stwho"

* -- 5. summer: 4 clocks, the 4th from p2d's fall at 1707.34 ns (its 50 % point 1707.44 ns)
* -- 6. the x1 sampling gate in the same run
tran 0.05n 1950n 0 0.1n
let ysum = v(ys2p) - v(ys2n)
let ycmsum = (v(ys2p) + v(ys2n)) / 2
meas tran ysfin find ysum at=1945n
meas tran sycm find ycmsum at=1945n
let yserr = abs(ysum - ysfin)
let ystol = 0.01 * abs(ysfin)
meas tran yslast when yserr=ystol cross=last from=1707.34n to=1945n
let summer_settle = (yslast - 1707.44n) * 1e9
let summer_gerr = (ysfin / ((60 * 0.25 + 480 * 0.2 + 600 * 0.3) / 1140) - 1) * 100
let summer_ycm = sycm
echo "summer_settle_ns = $&summer_settle"
echo "summer_gain_err_pct = $&summer_gerr"
echo "summer_ycm_v = $&summer_ycm"
meas tran tgfin find v(tgo) at=1200n
let tgerr = abs(v(tgo) - tgfin)
let tgtol = 1e-4 * 0.15
meas tran tglast when tgerr=tgtol cross=last from=300.1n to=1200n
let tg_settle = (tglast - 300.1n) * 1e9
echo "tg_x1_settle_ns = $&tg_settle"
.endc
.end
