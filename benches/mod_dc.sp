mod_dc: gridsense_mod at a DC input through 5 kOhm legs, supply ramp, 64 + 512 clocks
* Figures (the post script benches/mod_dc_post.tcl prints them from what this deck writes):
*   ones_density   ones over the 512 decisions after 64 clocks (locked rows ones_density*)
*   power_mw       VDD times the average VDD current over the same 512 clocks (locked row power);
*                  reference and input currents come from the bench and are printed apart
*   x1_eq_error, x2_eq_error, y_eq_error: each node against the loop equations of architecture
*                  section 1, driven by the logged decisions (second review, case 1)
*   sum_cm_v       ota1's summing-node CM over the last 10 clocks, and sum_cm_err_mv its distance
*                  from vcmx (design review R7)
* fs_in is the DC input as a fraction of full scale (+-0.5 V differential); the rows use +0.5.
.param fs_in=0.5
.param tclk=488.28125n
* the clock starts after 8 periods of supply ramp and bias start-up; 64 + 512 clocks, +1 to read (nclk)
.param t0={8*tclk}
.param nclk=577
.param tstop={t0+nclk*tclk}

.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/gridsense_mod.spice

* supply, references and input ramp up together over 1 us (the bridge is ratiometric)
Vvdd vdd 0 PWL(0 0 1u {vdd})
Vrp vrefp 0 PWL(0 0 1u {vrefp})
Vrn vrefn 0 PWL(0 0 1u {vrefn})
* full scale is +-0.5 V differential: each leg moves fs_in x 0.25 V (+0.5 FS = +0.25 V, first-landing L1)
Vip sigp 0 PWL(0 0 1u {vcm+fs_in*0.25})
Vin sign 0 PWL(0 0 1u {vcm-fs_in*0.25})
* the source impedance of a 10 kOhm bridge: 5 kOhm in each leg, no capacitor
Rsp sigp vinp 5k
Rsn sign vinn 5k
Vclk clk 0 PULSE(0 {vdd} {t0} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vss vss 0 0
* a copy of the parameters that .control can read
Vpv pv 0 {vdd}
Vpt pt 0 {t0}
Vpf pf 0 {fs_in}

xdut vdd vss clk vinp vinn vrefp vrefn dout gridsense_mod

.save v(dout) v(vinp) v(vinn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ysp) v(xdut.ysn)
+ v(xdut.xi1.sump) v(xdut.xi1.sumn) v(xdut.vcmx) i(Vvdd) i(Vrp) i(Vrn) i(Vip) i(Vin) v(pv) v(pt) v(pf)
* the step is a sixteenth of the clock period, so the linearized grid holds the sampling instants
* Step control for 577 clocks of the whole circuit (docs/failures.md, "Whole modulator"):
* - the comparator's and the latches' nodes hold a few fF. Large implicit (Gear) steps across a
*   decision settle the StrongARM into its metastable point or flip a resolved latch, and the
*   charge-based step control does not see fF nodes. A bench-side guard follows the circuit's own
*   edges (XSPICE bridges read the nodes and load nothing): from 8 ns after clk's fall until p1
*   starts to fall, a dac_bridge output toggles every 0.6 ns; from p1's fall (cmp rises on it)
*   until 0.3 ns after the StrongARM has decided (op or on past 0.8 VDD), or 5 ns at most, another
*   toggles every 0.15 ns. Each ramp corner is a breakpoint where ngspice restarts with a tenth of
*   the gap, so no step in the decision exceeds about 0.06 ns, at every corner and sample, and the
*   guard lasts only as long as that corner's decision (first-landing review L4: a fixed 7.5 ns
*   window held 192 of 314 points a clock).
* - reltol 1e-4 (the project's setting for every other bench) and no rshunt: a whole tt run at
*   reltol 1e-3 reached its end with 11 decisions against the summer's sign (1 at 1e-4) and x2 at
*   0.84 V; rshunt = 1e12 did not cure the 'timestep too small' stops (docs/failures.md). A whole run
*   at these settings takes about 27 minutes of one thread. Outside the guard the charge tolerance
*   is 1e-13 C.
* - xtrtol = 7 keeps ngspice's truncation tolerance, which XSPICE devices would otherwise cut to 1.
.option reltol=1e-4 chgtol=1e-13 xtrtol=7
Agad [clk xdut.p1 xdut.xcmp.op xdut.xcmp.on] [gck gp1 gop gon] gadc
.model gadc adc_bridge(in_low={0.8*vdd} in_high={0.95*vdd} rise_delay=10e-12 fall_delay=10e-12)
* coarse: 8 ns after clk falls (gc8 low) until p1 falls (gp1 low)
Agc8 gck gc8 gdl8
.model gdl8 d_buffer(rise_delay=1e-12 fall_delay=8e-9)
Agcw [~gc8 gp1] gcwin gand
.model gand d_and(rise_delay=10e-12 fall_delay=10e-12)
Agco [gcwin gcos] gcosn gnandc
.model gnandc d_nand(rise_delay=0.6e-9 fall_delay=0.6e-9)
Agcb gcosn gcos gbuf
.model gbuf d_buffer(rise_delay=10e-12 fall_delay=10e-12)
* fine: p1 low, not yet decided (plus 0.3 ns), and at most 5 ns after p1's fall
Agdc [gop gon] gdec gor3
.model gor3 d_or(rise_delay=0.3e-9 fall_delay=1e-12)
Agmx gp1 gmax gdl5
.model gdl5 d_buffer(rise_delay=1e-12 fall_delay=5e-9)
Agwn [~gp1 ~gdec gmax] gwin gand
Agos [gwin gosc] goscn gnandf
.model gnandf d_nand(rise_delay=0.15e-9 fall_delay=0.15e-9)
Agob goscn gosc gbuf
Agda [gosc gcos] [gfine gcoarse] gdac
.model gdac dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
Rgfine gfine 0 1meg
Rgcoarse gcoarse 0 1meg
.tran 30.517578125n {tstop}

.control
set num_threads=1
run
* CPU seconds, points and iterations for the post script (first-landing review L4)
rusage all
* where the transient ended: a run that stopped early must not pass (linearize would hold its
* last values to tstop); the post script compares it with the window's end
let tlast = time[length(time)-1]
let tran_end_us = tlast*1e6
echo "tran_end_us = $&tran_end_us"
let vddv = v(pv)[0]
let t0v = v(pt)[0]
let tper = 488.28125e-9
let tw0 = t0v + 64*tper
let tw1 = t0v + 576*tper
meas tran iddavg avg i(Vvdd) from=$&tw0 to=$&tw1
meas tran irpavg avg i(Vrp) from=$&tw0 to=$&tw1
meas tran irnavg avg i(Vrn) from=$&tw0 to=$&tw1
let tc0 = tw1 - 10*tper
meas tran sumcm avg v(xdut.xi1.sump) from=$&tc0 to=$&tw1
meas tran sumcn avg v(xdut.xi1.sumn) from=$&tc0 to=$&tw1
meas tran vcmxavg avg v(xdut.vcmx) from=$&tc0 to=$&tw1
* the summer's top-plate CM late in the last clock's p1, where the comparator takes it (L2)
let tdec = tw1 - tper + 7*tper/16
meas tran yspdec find v(xdut.ysp) at=$&tdec
meas tran ysndec find v(xdut.ysn) at=$&tdec
let y_cm_v = (yspdec+ysndec)/2
let power_mw = -iddavg*vddv*1e3
let idd_ua = -iddavg*1e6
let iref_ua = (abs(irpavg)+abs(irnavg))*1e6
let sum_cm_v = (sumcm+sumcn)/2
let sum_cm_err_mv = (sum_cm_v - vcmxavg)*1e3
echo "power_mw = $&power_mw"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "sum_cm_v = $&sum_cm_v"
echo "sum_cm_err_mv = $&sum_cm_err_mv"
echo "y_cm_v = $&y_cm_v"
let fsv = v(pf)[0]
echo "fs_in = $&fsv"
echo "vdd_v = $&vddv"
* the sampled record for the post script: dout, u, x1, x2, y on the T/16 grid
linearize v(dout) v(vinp) v(vinn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ysp) v(xdut.ysn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mod_dc.dat v(dout) v(vinp)-v(vinn) v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.ysp)-v(xdut.ysn)
.endc
.end
