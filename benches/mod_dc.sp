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
* the clock starts after 8 periods of supply ramp and bias start-up; 64 + 512 clocks, +1 to read
.param t0={8*tclk}
.param tstop={t0+577*tclk}

.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/gridsense_mod.spice

* supply, references and input ramp up together over 1 us (the bridge is ratiometric)
Vvdd vdd 0 PWL(0 0 1u {vdd})
Vrp vrefp 0 PWL(0 0 1u {vrefp})
Vrn vrefn 0 PWL(0 0 1u {vrefn})
Vip sigp 0 PWL(0 0 1u {vcm+fs_in*0.125})
Vin sign 0 PWL(0 0 1u {vcm-fs_in*0.125})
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
*   charge-based step control does not see fF nodes. Vstep is a bench-side source that drives only a
*   1 MOhm resistor: its corners, every 0.15 ns from 9.5 ns to 17 ns after each falling clock edge,
*   are breakpoints: ngspice lands on each and restarts there with a step of a tenth of the gap
*   (15 ps), so no step in that window exceeds 0.15 ns. That window holds the comparator's
*   clock edge and decision at all three corners (cmp rises 10.0 ns after clk falls at ff_hot, 10.9 ns
*   at tt and 13.7 ns at ss_cold; decided 0.2 to 1.0 ns later) and the next switch events.
* - outside that window the charge tolerance is 1e-13 C: a 28-clock run took half the time that
*   chgtol = 3e-15 everywhere took, with the same decisions.
* - rshunt = 1e12 (1 TOhm from every node to ground, below any junction's leakage) gives the floating
*   capacitor nodes a DC path.
.option reltol=1e-3 chgtol=1e-13 rshunt=1e12
Vstep tstep_guard 0 PWL(0 0 {tclk/2+9.50n} 1 {tclk/2+9.65n} 0 {tclk/2+9.80n} 1 {tclk/2+9.95n} 0 
+ {tclk/2+10.10n} 1 {tclk/2+10.25n} 0 {tclk/2+10.40n} 1 {tclk/2+10.55n} 0 {tclk/2+10.70n} 1 
+ {tclk/2+10.85n} 0 {tclk/2+11.00n} 1 {tclk/2+11.15n} 0 {tclk/2+11.30n} 1 {tclk/2+11.45n} 0 
+ {tclk/2+11.60n} 1 {tclk/2+11.75n} 0 {tclk/2+11.90n} 1 {tclk/2+12.05n} 0 {tclk/2+12.20n} 1 
+ {tclk/2+12.35n} 0 {tclk/2+12.50n} 1 {tclk/2+12.65n} 0 {tclk/2+12.80n} 1 {tclk/2+12.95n} 0 
+ {tclk/2+13.10n} 1 {tclk/2+13.25n} 0 {tclk/2+13.40n} 1 {tclk/2+13.55n} 0 {tclk/2+13.70n} 1 
+ {tclk/2+13.85n} 0 {tclk/2+14.00n} 1 {tclk/2+14.15n} 0 {tclk/2+14.30n} 1 {tclk/2+14.45n} 0 
+ {tclk/2+14.60n} 1 {tclk/2+14.75n} 0 {tclk/2+14.90n} 1 {tclk/2+15.05n} 0 {tclk/2+15.20n} 1 
+ {tclk/2+15.35n} 0 {tclk/2+15.50n} 1 {tclk/2+15.65n} 0 {tclk/2+15.80n} 1 {tclk/2+15.95n} 0 
+ {tclk/2+16.10n} 1 {tclk/2+16.25n} 0 {tclk/2+16.40n} 1 {tclk/2+16.55n} 0 {tclk/2+16.70n} 1 
+ {tclk/2+16.85n} 0 {tclk/2+17.00n} 1 {tclk} 0) td={t0} r=0
Rstep tstep_guard 0 1meg
.tran 30.517578125n {tstop}

.control
set num_threads=1
run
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
