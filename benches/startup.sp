startup: both integrators' SC-CMFB start-up from adverse initial conditions, 1 us supply ramp, clock running
* Design review M2. Three copies of the same chain (bias, clkgen, integ1, integ2, as integ1_step
* holds the first integrator), each on the same supply, references, input and clock:
*   xb  benign start: every node at 0 V at t = 0 (integ1_step's start); its output CMs over the last
*       8 clocks are the levels of normal operation
*   xa  ic1: x1, x2 at 0 V, both OTAs' cmfb and booster gates (gp, gn) at VDD
*   xr  ic2: the reverse, x1, x2 at VDD, both cmfb at 0 V
* The initial conditions are set at t = 0 with the supply at 0 (charge left on floating nodes).
* Supply, references and input ramp together over tramp (the bridge is ratiometric); the clock and v
* swing 0 to the supply from t = 0, so the clock runs through the ramp. Input +FS with v = 1 moves no
* net charge (integ1_step's ordinary clocks), so x1 and x2 stay near zero differential.
* Printed: startupN_clocks_IC_1us (N = 1 for ota1 on x1, 2 for ota2 on x2; IC = ic1, ic2) = the
* clocks from the end of the ramp until the output CM, sampled 5 ns before p1 falls, stays within
* 20 mV of the benign copy's level (0 when it already is at the first sample after the ramp; the clocks
* simulated after the ramp, clocks_after_ramp, when it is still outside at the last sample). Beside
* them the levels. startupN_clocks_1us: the longest of the benign, ic1 and ic2 starts (the rows
* ota1_startup, ota2_startup).
.param tclk=488.28125n
.param tramp=1u
* clocks simulated after the end of the ramp; the benign level is the mean of the last 8 samples
.param nafter=40
.param tstop={tramp+nafter*tclk}

.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice

* one chain: bias, clock generator, first and second integrator; the summer's branches as loads
.subckt start_chain clk v vinp vinn vrefp vrefn x1p x1n x2p x2n vdd vss
xbias ib1 ib2 vcmx vcmo vdd vss bias
xclk clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd vss clkgen
xi1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n vdd vss integ1
xi2 x1p x1n vcmx vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd vss integ2
* the summer's x1 (480 fF) and x2 (600 fF) branches, in p1, as fixed loads
cl1p x1p vss 0.48p
cl1n x1n vss 0.48p
cl2p x2p vss 0.6p
cl2n x2n vss 0.6p
* 20 fF of wire on each inter-block net (as gridsense_mod)
cw1 sp vss 20f
cw2 sn vss 20f
cw9 p1 vss 20f
cw10 p1b vss 20f
cw11 p1d vss 20f
cw12 p1db vss 20f
cw13 p2 vss 20f
cw14 p2b vss 20f
cw15 p2d vss 20f
cw16 p2db vss 20f
cw17 dacp vss 20f
cw18 dacpb vss 20f
cw19 dacn vss 20f
cw20 dacnb vss 20f
cw21 vcmx vss 20f
cw22 vcmo vss 20f
cw23 ib1 vss 20f
cw24 ib2 vss 20f
.ends start_chain

Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Vrp vrefp 0 PWL(0 0 {tramp} {vrefp})
Vrn vrefn 0 PWL(0 0 {tramp} {vrefn})
Vip sigp 0 PWL(0 0 {tramp} {vcm+0.25})
Vin sign 0 PWL(0 0 {tramp} {vcm-0.25})
* clock 0/1 from t = 0 (p1 first), scaled to the supply: it runs through the ramp
Vck ck01 0 PULSE(0 1 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Bclk clk 0 V = v(vdd)*v(ck01)
Bv v 0 V = v(vdd)
* each copy has its own 5 kOhm legs (each samples its own input)
Rspb sigp vinpb 5k
Rsnb sign vinnb 5k
Rspa sigp vinpa 5k
Rsna sign vinna 5k
Rspr sigp vinpr 5k
Rsnr sign vinnr 5k
xb clk v vinpb vinnb vrefp vrefn x1pb x1nb x2pb x2nb vdd vss start_chain
xa clk v vinpa vinna vrefp vrefn x1pa x1na x2pa x2na vdd vss start_chain
xr clk v vinpr vinnr vrefp vrefn x1pr x1nr x2pr x2nr vdd vss start_chain

* ic1: outputs at 0 V, cmfb and the booster gates at VDD (design review M2's state)
.ic v(x1pa)=0 v(x1na)=0 v(xa.xi1.cmfb)={vdd} v(xa.xi1.xota.gp)={vdd} v(xa.xi1.xota.gn)={vdd}
.ic v(x2pa)=0 v(x2na)=0 v(xa.xi2.cmfb)={vdd} v(xa.xi2.xota.gp)={vdd} v(xa.xi2.xota.gn)={vdd}
* ic2: the reverse, outputs at VDD, cmfb at 0 V
.ic v(x1pr)={vdd} v(x1nr)={vdd} v(xr.xi1.cmfb)=0
.ic v(x2pr)={vdd} v(x2nr)={vdd} v(xr.xi2.cmfb)=0

Vpv pv 0 {vdd}
Vpr pr 0 {tramp}
.save v(x1pb) v(x1nb) v(x2pb) v(x2nb) v(x1pa) v(x1na) v(x2pa) v(x2na) v(x1pr) v(x1nr) v(x2pr) v(x2nr)
+ v(xb.xi1.cmfb) v(xa.xi1.cmfb) v(xr.xi1.cmfb) v(xb.xi2.cmfb) v(xa.xi2.cmfb) v(xr.xi2.cmfb) v(pv) v(pr)
* as integ1_step: reltol 1e-4 (configuration), 0.1 nA, 10 uV and 1e-15 C, 0.5 ns largest step
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.tran 1n {tstop} 0 5n

.control
set num_threads=1
run
rusage all
let tr = v(pr)[0]
let tend = time[length(time)-1]
let cm1b = (v(x1pb)+v(x1nb))/2
let cm2b = (v(x2pb)+v(x2nb))/2
let cm1a = (v(x1pa)+v(x1na))/2
let cm2a = (v(x2pa)+v(x2na))/2
let cm1r = (v(x1pr)+v(x1nr))/2
let cm2r = (v(x2pr)+v(x2nr))/2
* the sample instants: 5 ns before each p1 fall (clk falls at k tclk + tclk/2)
let tck = 488.28125e-9
let k0 = ceil((tr - tck/2 + 5e-9)/tck)
let kend = floor((tend - tck/2 + 5e-9)/tck)
let nsmp = kend - k0 + 1
* the benign levels: average of the last 8 samples
let lv1 = 0
let lv2 = 0
let j = kend - 7
while j <= kend
  let ts = j*tck + tck/2 - 5e-9
  meas tran s1 find cm1b at=$&ts
  meas tran s2 find cm2b at=$&ts
  let lv1 = lv1 + s1/8
  let lv2 = lv2 + s2/8
  let j = j + 1
end
* for each copy and output: the last sample outside +-20 mV of the level, counted from the ramp's end
let last1a = -1
let last2a = -1
let last1r = -1
let last2r = -1
let last1b = -1
let last2b = -1
let j = k0
while j <= kend
  let ts = j*tck + tck/2 - 5e-9
  let idx = j - k0
  meas tran a1 find cm1a at=$&ts
  meas tran a2 find cm2a at=$&ts
  meas tran r1 find cm1r at=$&ts
  meas tran r2 find cm2r at=$&ts
  meas tran b1 find cm1b at=$&ts
  meas tran b2 find cm2b at=$&ts
  if abs(a1 - lv1) > 0.02
    let last1a = idx
  end
  if abs(a2 - lv2) > 0.02
    let last2a = idx
  end
  if abs(r1 - lv1) > 0.02
    let last1r = idx
  end
  if abs(r2 - lv2) > 0.02
    let last2r = idx
  end
  if abs(b1 - lv1) > 0.02
    let last1b = idx
  end
  if abs(b2 - lv2) > 0.02
    let last2b = idx
  end
  let j = j + 1
end
* clocks counted from the ramp's end: sample idx lies in clock idx + 1 after it
let startup1_clocks_ic1_1us = last1a + 1
let startup1_clocks_ic2_1us = last1r + 1
let startup2_clocks_ic1_1us = last2a + 1
let startup2_clocks_ic2_1us = last2r + 1
let startup1_clocks_benign_1us = last1b + 1
let startup2_clocks_benign_1us = last2b + 1
* the rows: the longest of the three starts, for each integrator
let startup1_clocks_1us = startup1_clocks_ic1_1us
if startup1_clocks_ic2_1us > startup1_clocks_1us
  let startup1_clocks_1us = startup1_clocks_ic2_1us
end
if startup1_clocks_benign_1us > startup1_clocks_1us
  let startup1_clocks_1us = startup1_clocks_benign_1us
end
let startup2_clocks_1us = startup2_clocks_ic1_1us
if startup2_clocks_ic2_1us > startup2_clocks_1us
  let startup2_clocks_1us = startup2_clocks_ic2_1us
end
if startup2_clocks_benign_1us > startup2_clocks_1us
  let startup2_clocks_1us = startup2_clocks_benign_1us
end
echo "startup1_clocks_1us = $&startup1_clocks_1us"
echo "startup2_clocks_1us = $&startup2_clocks_1us"
echo "startup1_clocks_ic1_1us = $&startup1_clocks_ic1_1us"
echo "startup1_clocks_ic2_1us = $&startup1_clocks_ic2_1us"
echo "startup2_clocks_ic1_1us = $&startup2_clocks_ic1_1us"
echo "startup2_clocks_ic2_1us = $&startup2_clocks_ic2_1us"
echo "startup1_clocks_benign_1us = $&startup1_clocks_benign_1us"
echo "startup2_clocks_benign_1us = $&startup2_clocks_benign_1us"
echo "x1_cm_level_v = $&lv1"
echo "x2_cm_level_v = $&lv2"
echo "clocks_after_ramp = $&nsmp"
* the curves: output CMs and cmfb of the three copies
set wr_singlescale
set wr_vecnames
wrdata startup_1us.dat cm1b cm1a cm1r cm2b cm2a cm2r v(xb.xi1.cmfb) v(xa.xi1.cmfb) v(xr.xi1.cmfb) v(xb.xi2.cmfb) v(xa.xi2.cmfb) v(xr.xi2.cmfb)
.endc
.end
