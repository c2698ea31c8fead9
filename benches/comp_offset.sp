comp_offset: input offset of the comparator from a slow differential ramp
* comp alone, cmp from a bench pulse at 2.048 MHz (high = decide). Input common mode: a fixed
* bench level of 0.30 V (vcmx), the PMOS pair's tightest headroom at 1.08 V.
* The differential input vd = inp - inn ramps from -30 mV at the first decision (k = 0) to
* +30 mV at k = 300: 0.2 mV a clock, so the resolution is 0.2 mV over +-30 mV.
* offset_mv = vd at the first decision that gives v = 1 (inp > inn decided), i.e. the input at
* which v first flips. If v is already 1 at k = 0 it prints -999; if v never flips, +999
* (both plainly out of range). One figure per run; the locked row takes its sigma over 30
* mismatch samples at tt.
.param tclk=488.28125n t0=100n vstart=-30m vstep=0.2m nstep=300 vcmx=0.30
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

.control
set num_threads=1
save v(v) v(pv) v(pt0) v(ptc) v(pvs) v(pst)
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
  end
end
echo "offset_mv = $&offset_mv"
.endc
.end
