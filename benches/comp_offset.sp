comp_offset: input offset of the comparator from a slow differential ramp
* comp alone, cmp from a bench pulse at 2.048 MHz (high = decide). Input common mode: vcmx =
* VDD/4 as the bias cell makes it and the summer's top plates sit at it (0.27 V at 1.08 V, 0.30 V at
* 1.2 V, 0.33 V at 1.32 V); until 2026-12-25 a fixed 0.30 V at every corner (docs/failures.md,
* "Issue 13: the comparator's offset").
* The differential input vd = inp - inn ramps from -30 mV at the first decision (k = 0) to
* +30 mV at k = 300: 0.2 mV a clock, so the resolution is 0.2 mV over +-30 mV.
* offset_mv = vd at the first decision that gives v = 1 (inp > inn decided), i.e. the input at
* which v first flips. If v is already 1 at k = 0 it prints -999; if v never flips, +999
* (both plainly out of range). One figure per run; the locked row takes its sigma over 30
* mismatch samples at tt.
* Step (first-landing review L8): the decisions near the flip sit near metastability, and a
* StrongARM's regeneration (tens of ps) is invisible to the charge-based step control (signoff notes,
* ngspice), so the first landing's 2 ns step could integrate them wrongly. A breakpoint-free step
* limiter, as in mod_dc: a B source drives a windowed sine of flim = 2 GHz into 1 pF on a node of its
* own (lf), and the truncation-error control keeps the step near a fixed fraction of the sine's
* period while the window wf is open, about 7 ps a step here; outside it the step is up to 2 ns as
* before. wf is a smooth function of time locked to the cmp source's own t0 and tclk: open from
* 0.2 ns before each cmp rise to 4 ns after it, with about 30 ps soft edges, from the cosine of the
* clock phase (no floor, no breakpoint). tmax 2 ns keeps the step inside the 4.2 ns window. The
* limiter loads nothing and changes only the step. flim is a .param so a run can take it finer.
* Tolerance: reltol 1e-5 in this deck (signoff's 1e-4 elsewhere): a decision within 0.1 mV of the
* trip point is otherwise left to the Newton and truncation tolerance at 1e-4 (about 50 uV on a
* 0.5 V node).
* Runs of 2026-12-24, about 2 minutes of one thread each: `signoff sim signoff/gridsense.toml
* comp_offset --corner C --samples 30` at tt (sigma 5.91 mV, 3 sigma 18.0 mV) and ff_hot (sigma
* 10.9 mV, 3 sigma 33.2 mV), and the nominal run at ss_cold (--samples 0). Every decision resolved
* inside the window: decision_max_ns at most 0.656 ns (tt samples), 0.424 ns (ff_hot samples) and
* 2.082 ns (ss_cold, nominal); the flip decision's v at most 0.788, 0.533 and 1.507 ns after cmp's
* rise. ss_cold has no mismatch samples run with this deck yet.
* Also printed, to show that every decision resolves inside the window:
*   flip_decision_ns  from cmp's rise to v's rise at the flip decision (the one nearest metastability)
*   decision_max_ns   the slowest of all 301 decisions, from cmp's rise to |op - on| past VDD/2
.param tclk=488.28125n t0=100n vstart=-30m vstep=0.2m nstep=300 vcmx={vdd/4}
.param flim=2e9 wpre=0.2n wpost=4n
* the window: centre wmid after each cmp rise (t0 + k tclk), half-width whw, cosine of the phase at
* the half-width wcos, and a softness wsoft that makes its edges about 30 ps wide
.param wmid={t0+(wpost-wpre)/2} whw={(wpost+wpre)/2}
.param wcos={cos(6.2831853*whw/tclk)} wsoft={(6.2831853/tclk)*(6.2831853/tclk)*whw*30p}
Vdd vdd 0 {vdd}
Vpv pv 0 {vdd}
* cmp rises at t0 + k*tclk (50 ps edges), high for half a period
Vck cmp 0 PULSE(0 {vdd} {t0-25p} 50p 50p {tclk/2-50p} {tclk})
* vd(t) = vstart + vstep*(t - t0)/tclk, split symmetrically about vcmx
Vip inp 0 PWL(0 {vcmx+(vstart-vstep*t0/tclk)/2} {t0+(nstep+2)*tclk} {vcmx+(vstart+vstep*(nstep+2))/2})
Vin inn 0 PWL(0 {vcmx-(vstart-vstep*t0/tclk)/2} {t0+(nstep+2)*tclk} {vcmx-(vstart+vstep*(nstep+2))/2})
Vpt0 pt0 0 {t0}
Vptc ptc 0 {tclk}
Vpvs pvs 0 {vstart}
Vpst pst 0 {vstep}

Xdut inp inn cmp v vb vdd 0 comp
* load of v and vb: clkgen's gates and 20 fF wire
Cv v 0 25f
Cvb vb 0 25f

* step limiter: the window wf is 1 where cos(2 pi (time - wmid)/tclk) exceeds its value at the
* window's half-width (wcos); the exponent is clamped so the sigmoid stays finite far from the
* window. (Braces in a B source's expression are not evaluated but taken as parentheses: the
* window's numbers are .params.)
Bwf wf 0 V = 1/(1+exp(min(60, ({wcos} - cos(6.2831853*(time-{wmid})/{tclk}))/{wsoft})))
Blf lf 0 V = v(wf)*sin(6.2831853*{flim}*time)
Clf lf 0 1p
* the decisions' tolerance (see the header); the later .option wins over signoff's
.option reltol=1e-5

.control
set num_threads=1
save v(v) v(xdut.op) v(xdut.on) v(pv) v(pt0) v(ptc) v(pvs) v(pst)
tran 1n 148u 0 2n
let thr = v(pv)[0]/2
let t0v = v(pt0)[0]
let tcv = v(ptc)[0]
let vsv = v(pvs)[0]
let vstv = v(pst)[0]
* up = 1 where v is high, from 5 ns after the first decision on
let up = (v(v) gt thr) * (time gt (t0v + 5e-9))
let tcand = up*time + (1 - up)*1
let tflip = vecmin(tcand)
let flip_decision_ns = 0
if tflip > 0.5
  let offset_mv = 999
else
  let k = floor((tflip - t0v)/tcv)
  if k < 0.5
    let offset_mv = -999
  else
    * step count from vd = 0, rounded to an integer so 0 prints as 0
    let n = floor(k + vsv/vstv + 0.5)
    let offset_mv = n*vstv*1000
    let flip_decision_ns = floor((tflip - (t0v + k*tcv))*1e12 + 0.5)/1000
  end
end
* the slowest decision of the run: at each rise of |op - on| through VDD/2 (the StrongARM resolved),
* the time since the last cmp rise; the largest of them, to 1 ps (the first point past VDD/2)
let np = length(time)
let res = abs(v(xdut.op) - v(xdut.on)) gt thr
let rup = res[1,np-1] * (1 - res[0,np-2])
let tl = time[1,np-1]
let since = tl - t0v - tcv*floor((tl - t0v + 1e-9)/tcv)
let decision_max_ns = floor(vecmax(rup*since)*1e12 + 0.5)/1000
echo "offset_mv = $&offset_mv"
echo "flip_decision_ns = $&flip_decision_ns"
echo "decision_max_ns = $&decision_max_ns"
.endc
.end
