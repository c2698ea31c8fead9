bias_start: the bias cell from supply ramps of 1 us and 1 ms, with the OTAs' ib loads
* Two copies of the bias, each on its own supply source written with parameters: XA on a 1 us ramp
* (vdda), XB on a 1 ms ramp (vddb). No source is altered between the runs, so the second run cannot
* repeat the first ramp (first-landing review L7: an alter of the PWL failed and the 1 us case ran twice).
* Loads: diode-connected PMOS stand-ins equal to the ib diodes inside ota1 (20u/8u) and
* ota2 (10u/0.5u): bench-side kit devices, so the ib pins sit where they sit in the modulator.
* Each ramp starts at 1 us from 0 V and rises linearly to vdd. The start-up time is measured from the
* supply reaching 90 % to the last moment ib1 is off its final value (end of the run) by more than 5 %.
* A bias that does not start (final ib1 under 1 uA) prints 1e6 us, a value that fails; so does a
* 1 ms run whose supply is not about vdd/2 at 500 us or not vdd at its end (the ramp did not run).
* Prints: ib1_ua, ib2_ua, vcmx_v, vcmo_v, idd_ua (all at the end of the 1 us ramp run, 40 us after the
* ramp), start_1us_us; vdd_500us_v, vdd_end_v (the 1 ms ramp's supply at 500 us and at the end),
* start_1ms_us.
.param t0=1u tr1=1u tr2=1m
Vpv pv 0 {vdd}
* ---- 1 us ramp ----
Vdda vdda 0 PWL(0 0 {t0} 0 {t0+tr1} {vdd})
XA ib1a ib2a vcmxa vcmoa vdda 0 bias
Vm1a a1a ib1a 0
Vm2a a2a ib2a 0
XL1a a1a a1a vdda vdda sg13_lv_pmos w=20u l=8u
XL2a a2a a2a vdda vdda sg13_lv_pmos w=10u l=0.5u
* ---- 1 ms ramp ----
Vddb vddb 0 PWL(0 0 {t0} 0 {t0+tr2} {vdd})
XB ib1b ib2b vcmxb vcmob vddb 0 bias
Vm1b a1b ib1b 0
Vm2b a2b ib2b 0
XL1b a1b a1b vddb vddb sg13_lv_pmos w=20u l=8u
XL2b a2b a2b vddb vddb sg13_lv_pmos w=10u l=0.5u
* Step limit of the 1 ms run where the start-up is judged: a breakpoint every 25 ns from 2 us before
* to 10 us after the 90 % point (120 pulses of 100 ns), so a start-up under 10 us is read to 25 ns;
* a 1 us step elsewhere (a later start-up fails the 1 us row whatever the step).
Vbk bk 0 PULSE(0 1 {t0+0.9*tr2-2u} 25n 25n 25n 100n 120)
Rbk bk 0 1meg
.control
set num_threads=1
* ---- 1 us ramp: XA ----
tran 10n 42u 0 20n uic
let ib = i(vm1a)
let n = length(ib)
let fin = ib[n-1]
let ib1 = fin*1e6
let ib2 = i(vm2a)[n-1]*1e6
let vx = v(vcmxa)[n-1]
let vo = v(vcmoa)[n-1]
let idd = -i(vdda)[n-1]*1e6
let vfa = v(vdda)[n-1]
let bad = abs(ib - fin) gt 0.05*abs(fin)
let tb = time*bad
let lo = v(vdda) lt 0.9*vfa
let t90 = vecmax(time*lo)
let st1 = (vecmax(tb) - t90)*1e6
if fin < 1u
  let st1 = 1e6
end
if abs(vfa - v(pv)[0]) gt 0.01*v(pv)[0]
  let st1 = 1e6
end
if st1 < 0
  let st1 = 0
end
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
echo "vcmx_v = $&vx"
echo "vcmo_v = $&vo"
echo "idd_ua = $&idd"
echo "start_1us_us = $&st1"
* ---- 1 ms ramp: XB ----
tran 1u 1.2m 0 1u uic
let ibb = i(vm1b)
let m = length(ibb)
let finb = ibb[m-1]
let vfb = v(vddb)[m-1]
let vpv = v(pv)[0]
meas tran vdd_500us_v find v(vddb) at=500u
echo "vdd_end_v = $&vfb"
let badb = abs(ibb - finb) gt 0.05*abs(finb)
let tbb = time*badb
let lob = v(vddb) lt 0.9*vfb
let t90b = vecmax(time*lob)
let st2 = (vecmax(tbb) - t90b)*1e6
if finb < 1u
  let st2 = 1e6
end
* the ramp ran: (500u - t0)/tr2 of vdd at 500 us within 2 %, vdd at the end within 1 %
if abs(vdd_500us_v - 0.499*vpv) gt 0.02*0.499*vpv
  let st2 = 1e6
end
if abs(vfb - vpv) gt 0.01*vpv
  let st2 = 1e6
end
if st2 < 0
  let st2 = 0
end
echo "start_1ms_us = $&st2"
.endc
.end
