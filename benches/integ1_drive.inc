* integ1_drive.inc: the drive, loads and measurement of the first integrator's step benches
* (benches/integ1_step_drawn.sp on the drawn top cell, benches/integ1_step_leaves.sp on the drawn
* leaves); each deck instantiates the integrator as xi1 with the ports below and includes this file.
* The integrator's ports as wired here: vinp vinn sp sn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db
* p2 p2b p2d p2db dacp dacpb dacn dacnb x1p x1n vdd vss.
* clkgen and bias are not drawn: the bench drives the clock phases and the bias as they present
* them (below). The step, the stated initial conditions and
* the figures are those of benches/integ1_step.sp (the whole circuit's deck, which keeps clkgen and
* bias): input +FS (+0.5 V differential) through 5 kOhm legs, every node at 0 V at t = 0, the supply
* ramped over 1 us; 32 ordinary clocks with v = 1 (no net charge at +FS), then the step clock with
* v = 0 (1 pC a side, x1 steps by 0.25 V), then p2 stays high: a 1 us transfer.
* settle_ns: from p2's rise to the last time |Vod - Vod_final| > 0.05 % of |Vod_final - Vod_start|,
* Vod_final at the end of the 1 us transfer.
*
* Clock phases, as clkgen presents them: its runs `signoff sim signoff/gridsense.toml clkgen_timing
* --corner C` (2026-12-24, the modulator's loads on every output), 50 % points from p1's rise, ns:
*                 p1d rise  p1 fall  p1d fall  p2 rise  p2d rise  p2 fall  p2d fall
*   tt            2.4       233.7    238.5     244.2    246.5     478.0    482.7
*   ss_cold       2.9       231.0    237.2     244.2    247.0     475.3    481.3
*   ff_hot        2.5       234.0    238.4     244.1    246.6     478.2    482.6
*   complements switch with their phase (0.1 ns apart there); dacp, dacn follow p2d by 0.2 ns (the
*   NAND and its inverter), gated by v; dacpb, dacnb their complements.
*   edges: every phase ramps 0-100 % in 1.25 x p2's 10-90 % rise, 0.40 ns at tt, 0.47 at ss_cold,
*   0.35 at ff_hot (the transfer switch's phase; the slowest edge is p2b's rise at tt and ss_cold,
*   0.41 and 0.52 ns, and p2's at ff_hot; the others are 0.12 to 0.32 ns).
*   impedance: each phase reaches its pin through the output driver's resistance, taken from p2's
*   rise into its measured load, R = t(10-90) / (2.2 C): 0.94 kOhm at tt (195.6 fF), 1.26 at
*   ss_cold (170 fF), 0.71 at ff_hot (225 fF); so the switches' charge kicks each phase as clkgen's
*   4u/2u inverters let it.
* Bias, as cells/bias.spice presents it:
*   ib1       a sink of ib1 out of ota1's ib pin (4.52 uA at tt, 3.08 at ss_cold, 7.23 at ff_hot: the
*             bias cell's ib1 as cells/ota1.spice records it), ramped with the supply; a cascoded NMOS (XMko1/XMo1, L = 2u,
*             weak inversion): about 50 MOhm (gm ro squared, by hand) and 20 fF of drain
*   vcmx vcmo the rppd divider of twelve 13.5 kOhm units (26u x 0.5u at 260 ohm/sq): vdd - 6 units -
*             vcmo - 3 units - vcmx - 3 units - vss, each tap with its 5 pF cap_cmim
* The corner's values are taken from vdd (1.2, 1.08, 1.32 V: tt, ss_cold, ff_hot), the one corner
* quantity that a deck sees besides temp.
.param tclk=488.28125n
* the first p1 edge 1.3 ns after 8 clocks: in the quiet 2.9 us before it ngspice steps at its 0.5 ns
* maximum, and with the edge on that grid of steps (t0 = 8 tclk) a step can end within 1e-21 s of the
* edge's breakpoint, whose next step is then under ngspice's minimum ('timestep too small' at t0; 5
* and 8 of 16 runs at ss_cold, leaves and top cell, with ru moved in steps of 1e-7; 0 of 16 with the
* offset: docs/failures.md, "Issue 13: the settling runs at ss_cold in CI")
.param t0={8*tclk + 1.3n}
.param kss={vdd < 1.14 ? 1 : 0}
.param kff={vdd > 1.26 ? 1 : 0}
.param d1r={kss ? 2.9n : (kff ? 2.5n : 2.4n)}
.param w1={kss ? 231.0n : (kff ? 234.0n : 233.7n)}
.param w1d={kss ? 234.3n : (kff ? 235.9n : 236.1n)}
.param o2={kss ? 244.2n : (kff ? 244.1n : 244.2n)}
.param d2r={kss ? 2.8n : (kff ? 2.5n : 2.3n)}
.param w2={kss ? 231.1n : (kff ? 234.1n : 233.8n)}
.param w2d={kss ? 234.3n : (kff ? 236.0n : 236.2n)}
.param er={1.25 * (kss ? 0.471n : (kff ? 0.353n : 0.403n))}
.param rdrv={kss ? 1.26k : (kff ? 0.71k : 0.94k)}
.param ib1={kss ? 3.08u : (kff ? 7.23u : 4.52u)}
.param ru=13.5k
* ramp starts: p1 of clock k at t0 + k tclk; a PULSE's 50 % width is its flat top plus one ramp
.param t2={t0 + o2}
* the step clock is clock number 32 (the 33rd); its p2 rises at t2s and stays high
.param t2s={t2 + 32*tclk}
.param tfall={t0 + 32*tclk + w1 + er/2}
.param tstop={t2s + 1.1u}


Vvdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vrp vrefp 0 PWL(0 0 1u {vrefp})
Vrn vrefn 0 PWL(0 0 1u {vrefn})
Vip sigp 0 PWL(0 0 1u {vcm+0.25})
Vin sign 0 PWL(0 0 1u {vcm-0.25})
Rsp sigp vinp 5k
Rsn sign vinn 5k

* ---- clock phases (ideal shapes at the driver, *s nodes), then the driver's resistance ----
Vp1 p1s 0 PULSE(0 {vdd} {t0} {er} {er} {w1-er} {tclk} 33)
Vp1d p1ds 0 PULSE(0 {vdd} {t0+d1r} {er} {er} {w1d-er} {tclk} 33)
* p2 and p2d: 32 pulses, then the step clock's rise that stays (a step in series)
Vp2a p2a 0 PULSE(0 {vdd} {t2} {er} {er} {w2-er} {tclk} 32)
Vp2c p2s p2a PWL(0 0 {t2s} 0 {t2s+er} {vdd})
Vp2da p2da 0 PULSE(0 {vdd} {t2+d2r} {er} {er} {w2d-er} {tclk} 32)
Vp2dc p2ds p2da PWL(0 0 {t2s+d2r} 0 {t2s+d2r+er} {vdd})
* DAC phases: dacp with p2d in the 32 ordinary clocks (v = 1), dacn in the step clock (v = 0)
Vdp dacps 0 PULSE(0 {vdd} {t2+d2r+0.2n} {er} {er} {w2d-er} {tclk} 32)
Vdn dacns 0 PWL(0 0 {t2s+d2r+0.2n} 0 {t2s+d2r+0.2n+er} {vdd})
* complements from the supply as it ramps
Bp1b p1bs 0 V = v(vdd) - v(p1s)
Bp1db p1dbs 0 V = v(vdd) - v(p1ds)
Bp2b p2bs 0 V = v(vdd) - v(p2s)
Bp2db p2dbs 0 V = v(vdd) - v(p2ds)
Bdpb dacpbs 0 V = v(vdd) - v(dacps)
Bdnb dacnbs 0 V = v(vdd) - v(dacns)
Rp1 p1s p1 {rdrv}
Rp1b p1bs p1b {rdrv}
Rp1d p1ds p1d {rdrv}
Rp1db p1dbs p1db {rdrv}
Rp2 p2s p2 {rdrv}
Rp2b p2bs p2b {rdrv}
Rp2d p2ds p2d {rdrv}
Rp2db p2dbs p2db {rdrv}
Rdp dacps dacp {rdrv}
Rdpb dacpbs dacpb {rdrv}
Rdn dacns dacn {rdrv}
Rdnb dacnbs dacnb {rdrv}

* ---- bias: ib1 sink, and the CM references' divider with its decoupling ----
Bib ib1 vss I = {ib1} * v(vdd) / {vdd}
Rib ib1 vss 50Meg
Cib ib1 vss 20f
Rd1 vdd vcmo {6*ru}
Rd2 vcmo vcmx {3*ru}
Rd3 vcmx vss {3*ru}
Cx vcmx vss 5p
Co vcmo vss 5p


* the second integrator's sampling load on x1 during p1
Cl2p x1p vss 0.45p
Cl2n x1n vss 0.45p
Vpv pv 0 {vdd}
Vpf pf 0 {tfall}

.save v(x1p) v(x1n) v(p2) v(xi1.sump) v(xi1.sumn) v(pv) v(pf)
* reltol 1e-4 (from the configuration) for the 0.05 % band; Newton's absolute tolerances at 0.1 nA
* and 10 uV and a 1e-15 C charge tolerance, as in integ1_step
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
.endc
