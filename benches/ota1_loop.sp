ota1_loop: ota1 with the first integrator's capacitors frozen in each phase, differential loop gain
* Two independent copies, each ota1 with its own bias cell (cells/bias.spice, ib2 sunk from a bench-side
* 0.45 V drop): copy 2 is frozen in p2 (transfer), copy 1 in p1 (hold).
* sc1 is written at the same time by another designer, so its capacitors are modelled here with
* bench-side ideal capacitors of sc1's values (architecture, section 3):
*   p2: Cs1 2 pF from each summing node to its bottom plate (at a reference: AC ground), Ci1 8 pF from
*       the summing node to its output; output load: CMFB caps 0.4 pF (0.2 sense + 0.2 refresh, the
*       refresh caps raised from 0.05 pF for the start-up, design review M2) to cmfb, 20 fF wire,
*       0.16 pF bottom-plate parasitic of Ci1 (2 % of 8 pF, on the output side).
*   p1: Cs1 disconnected; Ci1 8 pF; output load: Cs2 0.4 pF and summer 0.48 pF (each taken to AC ground,
*       the heavier case), CMFB 0.25 pF to cmfb (in p1 only the 0.2 pF sense cap is on the output: the
*       heavier case), 20 fF wire, bottom-plate parasitics 0.16 + 0.008 + 0.01 pF.
* DC paths open at AC (design review R4): each summing node has 1 GH to vcmx; cmfb is driven by an ideal
* CM loop, cmfb = cmref + 30 (output CM - vcmo) clamped to 0..0.8 V, through 1 GH.
* Loop gain: Tian's double injection (Middlebrook's general form), in differential mode. The loop is
* broken between each summing node (side a) and the OTA input gate (side b); a voltage source in series
* (+Vi on the p side, -Vi on the n side) and a current source into each gate (+Ii, -Ii) inject
* antisymmetric signals, so only the differential loop is probed and the loading of both sides stays.
*   Tv = -v(a)/v(b) (voltage injection), Ti = i_a/i_b (current injection; i_a through the series
*   source into side a, i_b = Ii - i_a into side b), T = (Tv Ti - 1)/(Tv + Ti + 2).
* Prints: pm_p2_deg, pm_p1_deg, phase_margin_deg (the lower), ugb_mhz (p2 loop-gain crossover), ugb_p1_mhz,
* fcl_mhz (p2 closed-loop -3 dB bandwidth: where |T/(1+T)| falls to 0.707; the settling tau is
* 1/(2 pi fcl). The vod response itself is not used for it: its direct capacitive feedthrough Cs1 -> Ci1
* keeps |vod| above -3 dB far beyond the loop's bandwidth), cl_gain_lf (vod against the differential
* bottom-plate drive at 1 kHz: Cs1/Ci1 = 0.25 checks the capacitors),
* out_cm_v and sum_cm_v (operating point of the p2 copy's output CM and summing-node CM), out_cm_p1_v,
* sum_cm_p1_v, beta_p2, loop_gain_db (p2, at 1 kHz); booster loop (p side, both copies): boost_gain_p1_db,
* boost_gain_p2_db (at 1 kHz), pm_boost_p1_deg, pm_boost_p2_deg, boost_ugb_p1_mhz, boost_ugb_p2_mhz,
* pm_boost_deg (the lower) and boost_ugb_mhz (its crossover).
Vdd vdd 0 {vdd}
* ================= copy 2: frozen in p2 =================
XB2 ib1_2 ib2_2 vcmx2 vcmo2 vdd 0 bias
Vs2 vdd ib2_2 0.45
X2 gp2 gn2 outp2 outn2 cmfb2 cmref2 ib1_2 vdd 0 ota1
Vip2 gn2 sump2 dc 0 ac 0
Vin2 sumn2 gp2 dc 0 ac 0
Iip2 0 gn2 dc 0 ac 0
Iin2 gp2 0 dc 0 ac 0
Lsp2 sump2 vcmx2 1G
Lsn2 sumn2 vcmx2 1G
Csp2 sump2 bpp2 2p
Csn2 sumn2 bpn2 2p
Vbpp2 bpp2 0 dc 0 ac 0
Vbpn2 0 bpn2 dc 0 ac 0
Cip2 sump2 outp2 8p
Cin2 sumn2 outn2 8p
Cfp2 outp2 cmfb2 0.4p
Cfn2 outn2 cmfb2 0.4p
Cwp2 outp2 0 0.18p
Cwn2 outn2 0 0.18p
Bc2 cmd2 0 V = max(0, min(0.8, v(cmref2) + 30*((v(outp2)+v(outn2))/2 - v(vcmo2))))
Lc2 cmd2 cmfb2 1G
* ================= copy 1: frozen in p1 =================
XB1 ib1_1 ib2_1 vcmx1 vcmo1 vdd 0 bias
Vs1 vdd ib2_1 0.45
X1 gp1 gn1 outp1 outn1 cmfb1 cmref1 ib1_1 vdd 0 ota1
Vip1 gn1 sump1 dc 0 ac 0
Vin1 sumn1 gp1 dc 0 ac 0
Iip1 0 gn1 dc 0 ac 0
Iin1 gp1 0 dc 0 ac 0
Lsp1 sump1 vcmx1 1G
Lsn1 sumn1 vcmx1 1G
Cip1 sump1 outp1 8p
Cin1 sumn1 outn1 8p
Cfp1 outp1 cmfb1 0.25p
Cfn1 outn1 cmfb1 0.25p
Clp1 outp1 0 1.058p
Cln1 outn1 0 1.058p
Bc1 cmd1 0 V = max(0, min(0.8, v(cmref1) + 30*((v(outp1)+v(outn1))/2 - v(vcmo1))))
Lc1 cmd1 cmfb1 1G
* ================= booster loops of copies 1 (p1) and 2 (p2): current injection at fp and gp =================
* The p-side booster loop runs fp -> XMgp -> gp -> XMcnp (gate) -> fp, inside the cell; the bench reaches
* its nodes by name (x1.fp, x1.gp). Run 4 injects an AC current into fp, run 5 into gp; each reads v(fp)
* and v(gp), giving the 2x2 impedance matrix Z of the two nodes with everything else in place (the
* main loop, the n side, the loads). Cutting the loop at this node pair gives
* Tb = -(Z_gf Z_fg)/(Z_ff Z_gg) = -A H, A = v(gp)/v(fp) with fp driven (the booster with gp's real load),
* H = v(fp)/v(gp) with gp driven (the cascode's source into fp's real load). 1 + Tb = 0 holds exactly at
* the closed-loop poles that involve the pair, so Tb's crossover and phase margin judge the booster loop
* (the n side is its mirror). The sources are 0 A in every other run. The booster's large-signal test
* (ring_mv, a transient) is in ota1_dc: this bench's 1 GH DC paths stop a transient at its first step.
Ibf1 0 x1.fp dc 0 ac 0
Ibg1 0 x1.gp dc 0 ac 0
Ibf2 0 x2.fp dc 0 ac 0
Ibg2 0 x2.gp dc 0 ac 0
.control
set num_threads=1
save v(sump2) v(sumn2) v(gn2) v(outp2) v(outn2) v(sump1) v(sumn1) v(gn1) v(outp1) v(outn1) i(vip2) i(vip1)
+ v(x1.fp) v(x1.gp) v(x2.fp) v(x2.gp)
op
let ocm = (v(outp2)+v(outn2))/2
let scm = (v(sump2)+v(sumn2))/2
let ocm1 = (v(outp1)+v(outn1))/2
let scm1 = (v(sump1)+v(sumn1))/2
echo "out_cm_v = $&ocm"
echo "sum_cm_v = $&scm"
echo "out_cm_p1_v = $&ocm1"
echo "sum_cm_p1_v = $&scm1"
* ---- run 1: voltage injection ----
alter @vip2[acmag] = 1
alter @vin2[acmag] = 1
alter @vip1[acmag] = 1
alter @vin1[acmag] = 1
ac dec 20 1k 10G
* ---- run 2: current injection ----
alter @vip2[acmag] = 0
alter @vin2[acmag] = 0
alter @vip1[acmag] = 0
alter @vin1[acmag] = 0
alter @iip2[acmag] = 1
alter @iin2[acmag] = 1
alter @iip1[acmag] = 1
alter @iin1[acmag] = 1
ac dec 20 1k 10G
* ---- run 3: p2 closed loop, differential drive of Cs1's bottom plates ----
alter @iip2[acmag] = 0
alter @iin2[acmag] = 0
alter @iip1[acmag] = 0
alter @iin1[acmag] = 0
alter @vbpp2[acmag] = 0.5
alter @vbpn2[acmag] = 0.5
ac dec 20 1k 10G
let tv2 = -ac1.v(sump2)/ac1.v(gn2)
let ia2 = ac2.i(vip2)
let ti2 = ia2/(1 - ia2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv1 = -ac1.v(sump1)/ac1.v(gn1)
let ia1 = ac2.i(vip1)
let ti1 = ia1/(1 - ia1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let m2 = mag(t2)
let m1 = mag(t1)
let ph2 = 180/pi*cph(t2)
let ph1 = 180/pi*cph(t1)
let lg0 = 20*log10(m2[0])
let ph0 = ph2[0]
echo "loop_gain_db = $&lg0"
echo "loop_phase_lf_deg = $&ph0"
meas ac fu2 when m2=1 fall=1
meas ac fu1 when m1=1 fall=1
meas ac pa2 find ph2 at=$&fu2
meas ac pa1 find ph1 at=$&fu1
let pm2 = 180 + pa2
let pm1 = 180 + pa1
let pm = pm2
if pm1 < pm2
  let pm = pm1
end
let fu2m = fu2/1e6
let fu1m = fu1/1e6
let h = mag(v(outp2) - v(outn2))
let h0 = h[0]
let cl2 = mag(t2/(1 + t2))
meas ac fcl when cl2=0.70711 fall=1
let fclm = fcl/1e6
echo "pm_p2_deg = $&pm2"
echo "pm_p1_deg = $&pm1"
echo "phase_margin_deg = $&pm"
echo "ugb_mhz = $&fu2m"
echo "ugb_p1_mhz = $&fu1m"
echo "fcl_mhz = $&fclm"
echo "cl_gain_lf = $&h0"
* the datasheet's loop-gain plot (scripts/datasheet_plots.tcl) reads ota1_loop_t.dat in the run's folder:
* frequency, then |T| and its phase in degrees for p2 (transfer) and p1 (hold)
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_t.dat m2 ph2 m1 ph1
* ---- runs 4 and 5: booster loops (p side) of copies 1 and 2, current injection ----
alter @vbpp2[acmag] = 0
alter @vbpn2[acmag] = 0
alter @ibf1[acmag] = 1
alter @ibf2[acmag] = 1
ac dec 20 1k 10G
alter @ibf1[acmag] = 0
alter @ibf2[acmag] = 0
alter @ibg1[acmag] = 1
alter @ibg2[acmag] = 1
ac dec 20 1k 10G
let tb1 = -(ac4.v(x1.gp)*ac5.v(x1.fp))/(ac4.v(x1.fp)*ac5.v(x1.gp))
let tb2 = -(ac4.v(x2.gp)*ac5.v(x2.fp))/(ac4.v(x2.fp)*ac5.v(x2.gp))
let mb1 = mag(tb1)
let mb2 = mag(tb2)
let pb1 = 180/pi*cph(tb1)
let pb2 = 180/pi*cph(tb2)
let bl1 = 20*log10(mb1[0])
let bl2 = 20*log10(mb2[0])
echo "boost_gain_p1_db = $&bl1"
echo "boost_gain_p2_db = $&bl2"
meas ac fb1 when mb1=1 fall=1
meas ac fb2 when mb2=1 fall=1
meas ac qb1 find pb1 at=$&fb1
meas ac qb2 find pb2 at=$&fb2
let pmb1 = 180 + qb1 - 360*floor((180 + qb1 + 180)/360)
let pmb2 = 180 + qb2 - 360*floor((180 + qb2 + 180)/360)
let pmb = pmb1
let fbm = fb1/1e6
if pmb2 < pmb1
  let pmb = pmb2
  let fbm = fb2/1e6
end
let fb1m = fb1/1e6
let fb2m = fb2/1e6
echo "pm_boost_p1_deg = $&pmb1"
echo "pm_boost_p2_deg = $&pmb2"
echo "boost_ugb_p1_mhz = $&fb1m"
echo "boost_ugb_p2_mhz = $&fb2m"
echo "pm_boost_deg = $&pmb"
echo "boost_ugb_mhz = $&fbm"
.endc
.end
