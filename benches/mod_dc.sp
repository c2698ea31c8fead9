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
* progress=1 (make sim) writes the clocks simulated to progress.txt (the .control section)
.param progress=0
.csparam progress={progress}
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
Vpn pn 0 {nclk}

xdut vdd vss clk vinp vinn vrefp vrefn dout gridsense_mod

.save v(dout) v(vinp) v(vinn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ysp) v(xdut.ysn)
+ v(xdut.xi1.sump) v(xdut.xi1.sumn) v(xdut.vcmx) i(Vvdd) i(Vrp) i(Vrn) i(Vip) i(Vin) v(pv) v(pt) v(pf) v(pn)
* the step is a sixteenth of the clock period, so the linearized grid holds the sampling instants
* Step control for 577 clocks of the whole circuit (docs/failures.md, "Whole modulator", "Third
* landing" and "Fourth landing"):
* - ngspice retries a step whose Newton iteration failed from the failed iterate, and the kit's PSP
*   devices (OSDI) take no predicted start and have no voltage limiting: one failed step is fatal
*   ('timestep too small', sometimes with every node NaN). So no step may cross a clock-generator
*   edge or the comparator's decision: a 0.5 ns step across p1's rise, p1d's edges or a logic
*   wake-up in the supply ramp was enough.
* - The comparator's and the latches' nodes hold a few fF. Large implicit (Gear) steps across a
*   decision settle the StrongARM into its metastable point or flip it, and the charge-based step
*   control does not see fF nodes.
* - Bench-side step limiters hold the step where it matters, without breakpoints (a breakpoint
*   restarts at first order with a tenth of the gap): a B source drives a windowed sine into 1 pF
*   on a node of its own, and the truncation-error control keeps the step near 0.4/omega while the
*   window is open. The windows follow the circuit's own nodes through B sources that load nothing:
*   fine (4 GHz, about 25 ps): from p1 below 0.6 VDD (cmp rises: the decision) until p1 filtered
*           by 1 ns trails p1 by 0.25 VDD, about 1.4 ns after p1 falls; and over p1d's edges, the
*           bootstrapped switches' turn-on and turn-off (0.15 ns steps there still stopped whole
*           runs);
*   medium (0.5 GHz, about 0.15 ns): 0.8 to 6 ns after each edge of p1 (p1d's edges: the
*           bootstrapped switches and the second integrator's sampling gate), and while the delay
*           node of p1 (s2), of p2 (s5) or of p2d (s6) lies within 0.38 to 0.62 VDD, where its
*           restoring inverter switches (p1's rise was not covered before, and stopped whole runs);
*   ramp (50 MHz, about 1.4 ns): the supply ramp until the clock starts.
*   The window functions are tanh and max forms with bounded slopes, zero outside their bands.
*   With these windows ten private whole runs ended (tt, ss_cold, ff_hot, mismatch samples 1 to 7,
*   2026-12-24), at 3062 to 3165 iterations a clock: about 40 minutes a run (docs/failures.md,
*   "Fourth landing"), which is why signoff/gridsense.toml cuts the bench in CI.
* - KLU as the linear solver (this deck has no .noise).
* - reltol 1e-3 with chgtol 3e-14: the fF nodes keep the charge tolerance of reltol 1e-4 with
*   chgtol 1e-13 (reltol x chgtol = 3e-17 C), the pF nodes take 1e-3.
* - rshunt 1 TOhm from every node to ground (issue 12, round A of 2026-12-25, docs/failures.md):
*   with it every whole run of the set that model_match and the rows need ended (the five DC inputs
*   at tt and at ss_cold, +0.5 FS at ff_hot, mismatch samples 1 to 3), where without it ss_cold
*   +0.5 FS had stopped at 170.4 us. Why it helps is not shown (it gives the floating plates and
*   latch nodes a DC path); it costs no iterations (3060 to 3107 a clock) and moves the circuit by
*   nothing it can see: 1 pA at 1 V, 0.25 mV over a whole run on the integrators' pF.
.option reltol=1e-3 chgtol=3e-14 klu rshunt=1e12
* p1 as the windows read it, and p1 filtered by 1 ns (fine window) and by 5 ns (medium window)
Bp1 p1c 0 V = v(xdut.p1)
Rwf p1c wpf 1k
Cwf wpf 0 1p
Rwm p1c wmf 5k
Cwm wmf 0 1p
* fine window
Bwf wf 0 V = 0.5*(1+tanh((v(xdut.xclk.s2)-0.3*{vdd})/(0.06*{vdd}))) * 0.5*(1+tanh((0.6*{vdd}-v(p1c))/(0.06*{vdd})))
+ * 0.5*(1+tanh((v(wpf)-v(p1c)-0.25*{vdd})/(0.06*{vdd})))
* ... and p1d's edges (the bootstrapped switches' turn-on and turn-off): while p1d's delay node s3
* lies within 0.38 to 0.62 VDD and about 1 ns after (a 0.5 ns filter)
Bw3 w3 0 V = min(1, 3*max(0,1-((v(xdut.xclk.s3)-0.5*{vdd})/(0.12*{vdd}))^2))
Rw3 w3 w3h 500
Cw3 w3h 0 1p
Blf lf 0 V = min(1, v(wf) + v(w3) + max(0, 2*v(w3h)-0.2))*sin(6.2831853*4e9*time)
Clf lf 0 1p
* medium window: the time since p1's last edge from the 5 ns filter, open from 0.8 to 6 ns ...
Bwm wm 0 V = 0.5*(1+tanh(((-5n*ln(max(abs(v(p1c)-v(wmf))/{vdd},1e-12))) - 0.8n)/0.2n))
+ * 0.5*(1-tanh(((-5n*ln(max(abs(v(p1c)-v(wmf))/{vdd},1e-12))) - 6n)/0.6n))
* ... and the delay-node bands (zero outside 0.38 to 0.62 VDD)
Bwe we 0 V = min(1, 3*(max(0,1-((v(xdut.xclk.s2)-0.5*{vdd})/(0.12*{vdd}))^2)
+ + max(0,1-((v(xdut.xclk.s5)-0.5*{vdd})/(0.12*{vdd}))^2) + max(0,1-((v(xdut.xclk.s6)-0.5*{vdd})/(0.12*{vdd}))^2)))
Blm lm 0 V = min(1, v(wm)+v(we))*sin(6.2831853*0.5e9*time)
Clm lm 0 1p
* supply-ramp window, closed 20 ns before the clock starts
Blr lr 0 V = 0.5*(1-tanh((time-{t0}+20n)/2n))*sin(6.2831853*0.05e9*time)
Clr lr 0 1p
.tran 30.517578125n {tstop}

.control
set num_threads=1
* progress for make sim (scripts/sim_run.tcl passes progress=1): the clocks simulated, every 32
* clocks, appended to progress.txt in the run's folder. A stop and resume moves the later steps a
* little (a 16-clock run at tt: 72460 iterations against 72410), so the sign-off's runs (progress=0)
* keep the step sequence of the whole runs recorded in docs/failures.md. A run that stops early ends
* the loop too: the stops are counted, not waited for.
let tper = 488.28125e-9
let pcl = 32
let tpn = (8+pcl)*tper
if progress > 0
  stop when time > $&tpn
end
run
if progress > 0
  let nck = v(pn)[0]
  let tend = (8+nck)*tper
  while tpn + pcl*tper < tend
    let tnow = time[length(time)-1]
    let cks = floor((tnow-8*tper)/tper)
    echo "clocks $&cks of $&nck" >> progress.txt
    delete all
    let tpn = tpn + pcl*tper
    stop when time > $&tpn
    resume
  end
  delete all
  resume
end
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
