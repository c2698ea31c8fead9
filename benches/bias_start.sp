bias_start: the bias cell from supply ramps of 1 us and 1 ms, with the OTAs' ib loads
* Loads: diode-connected PMOS stand-ins equal to the ib diodes inside ota1 (20u/8u) and
* ota2 (10u/0.5u): bench-side kit devices, so the ib pins sit where they sit in the modulator.
* Each ramp starts at 1 us from 0 V and rises linearly to vdd. The start-up time is measured from the
* supply reaching 90 % to the last moment ib1 is off its final value (end of the run) by more than 5 %.
* A bias that does not start (final ib1 under 1 uA) prints 1e6 us, a value that fails.
* Prints: ib1_ua, ib2_ua, vcmx_v, vcmo_v, idd_ua (all at the end of the 1 us ramp run, 40 us after the
* ramp), start_1us_us, start_1ms_us.
.param tr1=1u tr2=1m
Vpv pv 0 {vdd}
Vdd vdd 0 PWL(0 0 1u 0 {1u+tr1} {vdd})
XB ib1 ib2 vcmx vcmo vdd 0 bias
Vm1 a1 ib1 0
Vm2 a2 ib2 0
XL1 a1 a1 vdd vdd sg13_lv_pmos w=20u l=8u
XL2 a2 a2 vdd vdd sg13_lv_pmos w=10u l=0.5u
.control
set num_threads=1
* ---- 1 us ramp ----
tran 10n 42u 0 20n uic
let ib = i(vm1)
let n = length(ib)
let fin = ib[n-1]
let ib1 = fin*1e6
let ib2 = i(vm2)[n-1]*1e6
let vx = v(vcmx)[n-1]
let vo = v(vcmo)[n-1]
let idd = -i(vdd)[n-1]*1e6
let bad = abs(ib - fin) gt 0.05*abs(fin)
let tb = time*bad
let t90 = 1u + 0.9*1u
let st1 = (vecmax(tb) - t90)*1e6
if fin < 1u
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
* ---- 1 ms ramp ----
alter @vdd[pwl] = [ 0 0 1u 0 1.001m $&pv ]
tran 1u 1.2m 0 1u uic
let ibb = i(vm1)
let m = length(ibb)
let finb = ibb[m-1]
let badb = abs(ibb - finb) gt 0.05*abs(finb)
let tbb = time*badb
let t90b = 1u + 0.9*1m
let st2 = (vecmax(tbb) - t90b)*1e6
if finb < 1u
  let st2 = 1e6
end
if st2 < 0
  let st2 = 0
end
echo "start_1ms_us = $&st2"
.endc
.end
