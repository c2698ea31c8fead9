# Design failures

Each failure met while designing, in a few lines: symptom, cause, fix. Newest last.

## ota1, ota2, bias (first cut)
- **Gain 52 dB with a plain NMOS cascode.** Cause: the kit's NMOS gm/gds is only 25 to 45 and a
  longer L barely helps. Fix: a one-transistor booster on each NMOS cascode (ota1, ota2).
- **ota1_dc read a gain of 0.25 with the outputs at 0.03 V.** Cause: the bench's ideal CM loop drove cmfb
  to -12 V. Fix: the bench's CM loop is clamped to 0 to 0.8 V.
- **Bias start-up stayed on (its node at 0.47 V) and raised the current.** Cause: the pull-down was too
  weak in weak inversion. Fix: pull-down 20u/0.5u, injecting device L = 2u.
- **Gain over +-0.3 V was 49 dB at ss_cold.** Cause: vcmo = 0.45 V sat below the middle of the
  folded cascode's swing window. Fix: vcmo = VDD/2 (a change from the plan's "about 0.50 V", which
  moves x1 and x2 to a CM of VDD/2).
- **A wide booster cost 15 dB at ff_hot.** Cause: the fold node follows the booster's VGS, which moves
  about 0.17 V over the corners. Fix: booster 8u/4u as a compromise.
- **cmfb pinned at 0 V.** Cause: the replica's fingers were narrower than the sink's (narrow-width effect),
  a current error beyond the CMFB share's range. Fix: the replica is one finger of the real device (this
  also cut ota2's CM error from -25 mV to -2.5 mV).
- **Baseband noise 17.7 uV at 125 C.** Cause: 1/f noise of short top sources, the sinks and the pair (the
  kit's PMOS 1/f is about twice the NMOS's per area). Fix: large-area, low-gm devices: 4.1 uV.
- **Gain at +0.3 V fell 8 dB at ff_hot.** Cause: the PMOS cascode's saturation voltage was 0.3 V. Fix:
  cascode widened to 160u, its bias diode re-sized.
- **f_cl read 177 MHz from the output's -3 dB point.** Cause: direct capacitive feedthrough from Cs1
  through Ci1. Fix: f_cl is taken from the loop gain, |T/(1+T)|.
- **noise.tcl could not read the white level.** Cause: ngspice returns a scalar for a single-point .noise,
  so indexing it failed. Fix: no index.

## bootsw, sc1, sc2, summer (first cut)
- **bootsw gate stuck half-on after turn-off (g at 0.72 V in the off phase).** Cause: the PMOS gate node
  was held at the bottom plate by a device gated by g itself, so it latched. Fix: a pull-up from vdd gated
  by ctl.
- **bootsw bottom plate dragged below vss at turn-on (-0.26 V, 1.58 V gate-drain at ff_hot).** Cause: the
  bottom-plate reset device let go at the instant the boot cap began to charge the gate. Fix: that device
  gated by ctlb delayed through two inverters, made 4u; the PMOS gate device reduced to 3u.
- **sc1's p2 top-plate switch too resistive (1.99 kOhm at 0.65 V, ss_cold).** Cause: its PMOS at L = 0.3u.
  Fix: PMOS 20u at minimum L, NMOS 16u/0.5u: 1.10 kOhm.
- **Summer top-plate CM drifting from 0.73 V to 0.22 V over 300 clocks at ss_cold.** Cause: with the bottom
  plates only shorted p to n, the CM has no reference and decays about 2 % a clock. Fix: weak 0.15u/8u
  transmission gates from each bottom plate to its own input in p2; the CM holds at 0.334 V from clock 10
  (weights 1 : 8.04 : 10.05 at ss_cold, up to 0.5 uA differential load on the OTA outputs in p2).
- **sc2's summing-node CM wandered between 0.39 and 0.45 V.** Cause: no CM charge crosses Cs2 when the
  bottom plates are only shorted. Fix: the bottom plates are also tied to vcmo in p2d; the CM converges
  to about 0.29 V.

## comp, clkgen (first cut)
- **Wrong decision for +1 mV at ff_hot, v not held, decision_ns = 488.** Cause: a NOR latch fed directly
  from the StrongARM outputs loaded op and on differently by its state, so the comparator tended to
  toggle from one decision to the next (an input-referred memory above 1 mV). Fix: inverters with a raised
  switching point isolate op and on, with a NAND SR latch behind them: memory <= 0.4 mV.
- **Kickback of 16 mV CM on the 1.14 pF summer node at tt (10.6 mV at ss_cold).** Cause: the input pair's
  channel charge and the tail node's jump at the decision. Attempts: a 13.5 fF MIM to cmpb (8.3 / 9.9 mV),
  9.4 fF (5.9 / 7.0 / 11.9 mV, not tracking the corners), a dummy PMOS on cmpb (its edge too early:
  15 / 11 / 18 mV), dummies driven by a 0.5u/0.3u inverter (6.4 / 3.2 / 10.5 mV) and by 1u/0.6u
  (3.5 / 2.4 / 6.5 mV). Fix: input-sized dummy PMOS on each input driven by a 1.5u/0.9u inverter timed
  to the tail node's rise: 3.3 / 3.6 / 4.1 mV (tt / ss_cold / ff_hot).
- **"could not find a valid modelname".** Cause: the kit's sg13_lv devices are subcircuits. Fix: instance
  names start with X.

## Whole modulator (integration)
- **ota1's booster loops oscillate in the loop (gp 375 to 445 mV peak to peak at about 85 MHz from clock
  5 on, tt).** Cause: the booster's output node is high-impedance and lightly loaded while the fold node
  carries the large input pair and sinks, so the local loop's unity-gain frequency lies far above the fold
  node's pole; the main-loop benches (Tian injection at the summing nodes, the DC transfer) cannot see a
  local loop. The booster loop crossed at 117 MHz with -6 deg of margin (ota2's at 176 MHz with 13 deg).
  Fix: a series 6 kOhm rppd and 0.2 pF cap_cmim from each booster output to vss in ota1 (15 kOhm and
  0.05 pF in ota2): margins >= 60.6 deg (ota1) and >= 72 deg (ota2) at every corner, printed as
  ota1_loop.pm_boost_deg and ota2_dc.pm_boost2_deg, with a ring-down transient in ota1_dc and ota2_dc.
- **ota1_loop's transients stopped at their first step ('timestep too small').** Cause: its 1 GH
  inductor DC paths and AC forcing through a 1 F cap. Fix: the booster loop is measured by current
  injection into fp and gp (Tb = -(Zgf Zfg)/(Zff Zgg)); the ring transient moved to ota1_dc.
- **1 GOhm DC paths instead of 1 GH moved ota1_loop's operating point at ss_cold** (summing-node CM 0.36
  to 0.44 V, output CM 0.31 V, probably gate leakage through the large input pair). Fix: 1 GH kept.
- **ota2's ring copy with a 100 MOhm CM path found a false operating point at ss_cold** (outputs at
  6 mV, the original copy's cmfb dragged to the clamp). Fix: 10 MOhm.
- **The booster compensation slows ota1's large-signal recovery** (ring_mv 1.22 mV at ss_cold after a
  0.25 V step: the input pair is fully steered, the cascode cuts off and the booster pulls its gate to
  0 V, then recovers at 1.7 uA into 0.3 pF). Attempts: 0.25 pF shunt, no resistor: 8.6 mV; 8 kOhm with
  0.15 pF: 1.05 mV but the booster margin at ff_hot fell to 53 deg; 6 kOhm with 0.2 pF: 1.22 mV; a diode
  clamp fp to gp and a Miller cap gp to fp did not help. Open: a current-limited booster or folding sinks
  larger than the tail (pending).
- **'Timestep too small' at the input node vinp, at a random clock (3.9 us to 226 us into mod_dc,
  and at 0.46 us, during the supply ramp, at ss_cold).** Tried first, without effect on whole runs:
  20 fF and 200 fF on vinp/vinn, rshunt = 1e12 (kept: it gives floating capacitor nodes a DC path), KLU,
  gmin = 1e-10, itl4 = 100, maxord = 1. Cause, found on the ss_cold ramp (a 2-second reproduction): the
  input bootsw. With the clock phases near 0 V (ramp), or while ctlb's delayed copy cd lags ctl, nothing
  holds the switch's gate low, and the bootstrap loop (in -> Xbin -> bb -> Cb -> bt -> Xpg -> g) floats
  behind the 5 kOhm source: driving the bootsw from an ideal source, or opening any one device of that
  loop, removes the failure. Fix: a second cascoded pull-down of g gated by ctlb itself (Xgc2, Xgo2):
  the ramp failure is gone (sw_ron still met at every corner), but a whole run at tt still stopped at
  vinp at 79 us, so the cause in the running loop is still open (pending).
- **The comparator sat at its metastable point (op = on = 0.58 V for 56 mV in), or a resolved latch
  flipped a few ns after its decision, in mod_dc with looser tolerances.** Cause: a simulator effect, not
  the circuit: with large implicit (Gear) steps across the decision the latch's unstable mode is
  integrated as a decaying one, and the charge-based step control does not see fF nodes (chgtol 1e-13:
  6 wrong decisions in 20 clocks; the default 1e-14 with relaxed abstol/vntol: a latch flipped 2.5 ns
  after deciding). Tight settings that were right (chgtol 1e-15 to 3e-15) cost 390 to 500 time points a
  clock, about 35 minutes a run. `.option newtrunc` changed nothing in ngspice 45. Fix: chgtol 1e-13 with
  a bench-side breakpoint source that holds the step under 0.15 ns from 9.5 to 17 ns after each falling
  clock edge (the decision window at every corner): 0 wrong decisions in 20 clocks at tt (and at ss_cold
  with a 0.25 ns spacing from 7.5 to 20 ns, which at tt still gave 3 wrong decisions),
  about 340 points a clock and half the time. A decision check runs in every mod_dc
  (mod_dc.decision_errors).
- **mod_dc is too slow for CI's mismatch run.** A whole run (8 clocks of ramp, 577 clocks) would take
  about 20 to 25 minutes of one core, estimated from the stopped runs (102 us of 285 us in 8.4 minutes;
  about 290 PSP devices at about 2 ms an iteration); the locked rows need 3
  corners and 30 mismatch samples, 33 runs, which 120 minutes on 8 cores cannot hold with the rest.
  Open (pending): see signoff/pending.
