integ1_step: the first integrator's largest step, charge-counted, after 32 ordinary clocks
* integ1 (ota1 + sc1 + two bootsw) with its bias and clock generator, input +FS (+0.5 V
* differential) through 5 kOhm legs. Stated initial conditions: every node at 0 V at t = 0, the
* supply ramped over 1 us, so x1 starts near zero by symmetry. The 32 ordinary clocks hold v = 1, which
* at +FS moves no net charge (u - v = 0) while the OTA, its SC-CMFB and the switches run as in the loop.
* The step clock takes v = 0 (feedback at the opposite reference): Cs1 moves (0.5 + 0.5) V x 2 pF =
* 1 pC a side and x1 steps by k1 x 1 V = 0.25 V. clk then stays low, so the transfer phase lasts 1 us.
* settle_ns: from p2's rise to the last time |Vod - Vod_final| > 0.05 % of |Vod_final - Vod_start|,
* Vod_final at the end of the 1 us transfer (specification, definitions). Beside it: the slew and
* linear parts (design review R1) and the output and summing-node CM before the step (R4).
.param tclk=488.28125n
.param t0={8*tclk}
* the step clock is clock number 32 (the 33rd); its p1 ends at tfall
.param tstepclk={t0+32*tclk}
.param tfall={tstepclk+tclk/2}
.param tstop={tfall+1.1u}

* The first integrator as its drawn leaves (two bootsw, sc1, ota1, each extracted), wired as
* cells/integ1.spice wires them, with the architecture's estimate of the wiring between them (20 fF
* on each inter-block net): the locked row integ1_settling names sc1, and a bench that holds the
* drawn top cell integ1 holds it flat (docs/failures.md, "Issue 13"); the top cell whole is judged
* by signoff/integ1.toml's integ1_top_step. The same wiring as benches/integ1_step_leaves.sp.
.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/sc1.spice
.include $ROOT/cells/ota1.spice
.subckt integ1_leaves vinp vinn sp sn vrefp vrefn vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb outp outn vdd vss
xbsp vinp sp p1d p1db vdd vss bootsw
xbsn vinn sn p1d p1db vdd vss bootsw
xsc sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sump sumn outp outn cmfb vdd vss sc1
xota sumn sump outp outn cmfb cmref ib vdd vss ota1
cwsp sp vss 20f
cwsn sn vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwsump sump vss 20f
cwsumn sumn vss 20f
.ends integ1_leaves

Vvdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vrp vrefp 0 PWL(0 0 1u {vrefp})
Vrn vrefn 0 PWL(0 0 1u {vrefn})
Vip sigp 0 PWL(0 0 1u {vcm+0.25})
Vin sign 0 PWL(0 0 1u {vcm-0.25})
Rsp sigp vinp 5k
Rsn sign vinn 5k
* 33 clock pulses (32 ordinary clocks and the step clock's p1), then clk stays low: a 1 us transfer
Vclk clk 0 PULSE(0 {vdd} {t0} 0.2n 0.2n {tclk/2-0.2n} {tclk} 33)
* v = 1 for the ordinary clocks, 0 for the step clock (changed in its p1, while the DAC phases are low)
Vv v 0 PWL(0 0 1u {vdd} {tstepclk+tclk/4} {vdd} {tstepclk+tclk/4+0.2n} 0)

xbias ib1 ib2 vcmx vcmo vdd vss bias
xclk clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd vss clkgen
xi1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n vdd vss integ1_leaves
* the second integrator's sampling load on x1 during p1 and 20 fF of wire on each clock net
Cl2p x1p vss 0.45p
Cl2n x1n vss 0.45p
* ota2 is not in this bench: its bias branch ib2 is loaded by a diode-connected PMOS stand-in
Xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u
Vpv pv 0 {vdd}
Vpf pf 0 {tfall}

.save v(x1p) v(x1n) v(p2) v(xi1.sump) v(xi1.sumn) v(pv) v(pf)
* reltol 1e-4 (from the configuration) for the 0.05 % band; Newton's absolute tolerances at 0.1 nA
* and 10 uV and a 1e-15 C charge tolerance, as in mod_dc (the clock generator's and the switches' fF
* nodes; with the defaults the first clock edge stopped with 'timestep too small' at ss_cold)
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
run
let vh = v(pv)[0]/2
let tf = v(pf)[0]
meas tran tp2 when v(p2)=$&vh rise=last
let tend = tp2 + 1e-6
let tpre = tf - 5e-9
let vod = v(x1p) - v(x1n)
meas tran vstart find vod at=$&tp2
meas tran vfinal find vod at=$&tend
meas tran ocp find v(x1p) at=$&tpre
meas tran ocn find v(x1n) at=$&tpre
meas tran scp find v(xi1.sump) at=$&tpre
meas tran scn find v(xi1.sumn) at=$&tpre
let out_cm_v = (ocp+ocn)/2
let sum_cm_v = (scp+scn)/2
let step_v = vfinal - vstart
let thr = 5e-4*abs(step_v)
* walk back from the end of the transfer to the last sample outside the band
let n = length(time) - 1
let tset = tp2
while n > 0
  if time[n] <= tend
    if abs(vod[n] - vfinal) > thr
      let tset = time[n]
      break
    end
  end
  let n = n - 1
end
let settle_ns = (tset - tp2)*1e9
* slew part: the peak rate, and the time the output is within 10 % of the step from its end
let dv = deriv(vod)
let k = 0
let srmax = 0
let t10 = tend
let found = 0
while k < length(time)
  if time[k] >= tp2
    if time[k] <= tend
      if abs(dv[k]) > srmax
        let srmax = abs(dv[k])
      end
      if found eq 0
        if abs(vod[k] - vfinal) < 0.1*abs(step_v)
          let t10 = time[k]
          let found = 1
        end
      end
    end
  end
  let k = k + 1
end
let slew_v_per_us = srmax*1e-6
let t10_ns = (t10 - tp2)*1e9
let linear_ns = settle_ns - t10_ns
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "slew_v_per_us = $&slew_v_per_us"
echo "t10_ns = $&t10_ns"
echo "linear_ns = $&linear_ns"
echo "out_cm_v = $&out_cm_v"
echo "sum_cm_v = $&sum_cm_v"
* the datasheet's settling plot (scripts/datasheet_plots.tcl) reads integ1_step_vod.dat in the run's
* folder: time and Vod over the whole run
set wr_singlescale
set wr_vecnames
wrdata integ1_step_vod.dat vod
.endc
.end
