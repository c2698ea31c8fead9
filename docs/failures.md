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

## Second landing: the whole circuit in CI (first-landing review L1 to L4, L7)
- **mod_dc applied half the input (L1).** Cause: each leg moved fs_in x 0.125 V, so +0.5 FS was 0.125 V
  differential. Fix: fs_in x 0.25 V a leg; the post script prints the input measured at the pins
  (input_v, row mod_dc_input within 1 % of 0.25 V); tests/test_mod_dc_deck.tcl reads the deck's
  sources and rejects a copy patched back to the old factor.
- **The summer's island (L2).** Cause: both plates of the summer floated in the gap after p2, and the
  p-to-n shorts and weak CM holds loaded x1 and x2 (L6). Fix: every bottom plate to vcmo on p2d and
  every top plate to vcmx on p2; the inputs join the bottoms while p2d is low, so they open at p2d's rise,
  long after the decision (L3), and the bottoms never float on their own. Result: not enough alone, as
  the review foresaw: whole runs still stop (below).
- **The second integrator's x1 sampling gates were wired gate for drain.** Symptom: x2 never moved
  (x2_eq_error 1.00, x2 peak 7 mV in a whole ff_hot run) and vcmx, vcmo and x1's CM swung by tens of
  mV each clock. Cause: the transmission gates that replaced the bootstrapped switches in integ2 were
  written `X x1p sp p1d vss` (drain, gate, source): p1d drove x1 and the CM references. Fix: `X sp p1d
  x1p vss`; a whole ff_hot run then gave x1_eq_error 0.0008 and x2_eq_error 0.0027. Every run of this
  session before the fix (the step-control and stop trials below) had this fault; they are recorded
  as such and were repeated where they decided something.
- **bootsw floated during the supply ramp.** Symptom: 'timestep too small' at vinp at 0.49 us of the
  ss_cold ramp (VDD about 0.5 V). Cause: the clock generator holds ctl and ctlb both near 0 V early in
  the ramp; the delay chain that holds bb and the gate low was fed from ctlb, so the bootstrap loop
  floated behind the 5 kOhm source (without the summer, or with a plain gate for the bootsw, the same
  3-clock run passed). Fix: bootsw makes its own ctln = NOT ctl and feeds the chain from it: the switch
  is off whenever ctl is low; the same run passed, and sw_ron's rows still hold at every corner.
- **'Timestep too small' in whole runs, still open.** Whole runs of mod_dc (private `ngspice -b`
  copies of the deck with signoff's corner headers, 2026-12-23, after the integ2 fix) ended:
  - adaptive guard, reltol 1e-3, rshunt 1e12: ff_hot complete (ones density 0.748, 716 s); tt
    complete after the bootsw fix (0.7500, 752 s, but 11 decisions against the summer's sign and x2
    up to 0.84 V); tt stopped at 118 us before it; ss_cold stopped at 14.7 us ('cause unrecorded');
  - the first landing's fixed guard, reltol 1e-3 or 1e-4: ss_cold stopped at vinp at 34 and 55 us;
  - adaptive guard, reltol 1e-4, with rshunt: tt 113 us, ss_cold 277 us; without rshunt: tt complete
    (0.7500, 1 decision against the summer, 1645 s, before the bootsw fix) and after the bootsw fix
    tt 20.8 us and ss_cold 40.3 us; reltol 3e-4: tt 7.8 us, ss_cold 15.2 us.
  Most stops fall 19 to 29 ns after clk's rise (p2d's fall, p1's rise) or 11 to 20 ns after its fall
  (the decision, p1d's fall). In two stops recorded node by node, a 0.9 to 1.4 ns step crossed a
  whole clock edge (p1 from 0 to 0.71 V with the comparator's reset in one step; p2d's fall with the
  DAC opening and the summer's bottoms moving), and no smaller step from there converged: the
  iteration limit is not the cause (itl4 = 100 gave the identical run). Private trials that still
  stopped: the input bootsw replaced by a plain gate; the DAC held on Cs1's bottom plates until p1d
  rises (a p2d/p1d latch in clkgen); the comparator without its kickback dummies; a behavioural
  comparator (all after the integ2 fix); and, before it, a 2 ns and a 5 ns largest step, method =
  trap, and the clock generator's 24 fF delay nodes sensed by bench-side E sources on 10 pF. Before
  the fix maxord = 1 and trtol = 1 passed 60 clocks at tt at two to three times the cost; they were
  not carried further. Kept from these: the summer's u
  branch taken from Cs1's bottom plates (sp, sn), so the 5 kOhm input node carries only the
  bootstrapped switch. Open: signoff/pending.
- **mod_dc's cost (L4), still open.** 1.36 ms a Newton iteration, 107 of 120 s in device evaluation:
  fewer devices (summer 36 to 26 transistors, integ2's two bootstrapped switches to transmission
  gates, 32 to 4) did not move it. The fixed 7.5 ns guard held 234 of 346 points a clock at tt; the
  adaptive XSPICE guard (0.6 ns breakpoints from 8 ns after clk's fall until p1 falls, 0.15 ns until
  0.3 ns after the decision; a first version that waited for p1's fall saw it only after a 2 ns step
  had crossed the whole decision) cut the iterations by 21 % at tt in 20 clocks. Bench-side sensing
  of the StrongARM's nodes (B and E sources on 1 nF) gave 7 iterations a point and wrong decisions.
  These three trials ran before the integ2 fix. Best whole runs: 1029 to 1061 iterations a clock at
  reltol 1e-3, 2347 at 1e-4, against the 395 of the 5-minute budget (row mod_dc_iterations).
  XSPICE devices cut ngspice's truncation tolerance to 1 unless xtrtol is set.
- **bias_start never ran its 1 ms ramp (L7).** Cause: `alter` expanded the whole vector pv ('alter:
  too many args.'), so the second transient repeated the 1 us ramp and start_1ms_us read 0. Fix: two
  bias copies on parameter-written supplies, no alter; the supply is printed at 500 us and at the end,
  and the bench prints 1e6 if either is off.
- **The bias failed the slow-ramp start-up row (20 to 53 us) once the ramp ran.** Cause: supply
  sensitivity, not start-up: the kit's NMOS at L = 2u gains about 3.6 % a 0.1 V of VDS in weak
  inversion, and the drains of the 8x device and the output sinks followed VDD (ib1 +7 to +12 % from
  0.9 VDD to VDD). Fix: cascodes over the 8x device and the sinks from one gate (vc), R1 64 um:
  0.7 to 1.3 %, and every bias row met.

## Third landing: the stops located, the bootstrapped switch's input short, step limiters
All runs here are private `ngspice -b` runs of copies of mod_dc.sp under signoff's corner headers
(2026-12-23, third session), 45 to 100 clocks unless a line says 'whole run'.
- **Where the runs stop.** The second landing's deck stopped at tt at 20.77 us every time (a 2.5-minute
  reproduction). Every node was saved around the stop. The last accepted point was 3.4 ns after the
  decision. The clock generator's b1 (the restoring inverter of the p1-to-p1d delay unit) had started
  to fall, and the steps had doubled from 0.03 to 0.5 ns over the delay unit's slow ramp. The next
  step crossed p1d's fall, the bootstrapped switches' turn-off. Other runs stopped at the same edge:
  - 11.49 us (trtol 30) and 13.44 us (reltol 3e-4) at tt;
  - 40.30 us and 18.33 us at ss_cold.
  The other stops met fall on edges of the same chain: 20.3 ns after clk's rise (p1's rise), and p2d's
  rise at ss_cold.
- **Why no smaller step converges.** Read from ngspice's transient and Newton source. After a failed
  Newton step the step is cut by 8 and retried from the last, failed iterate. The kit's PSP devices
  (OSDI) linearise around that iterate and have no voltage limiting. So once one iterate has diverged,
  every retry fails, down to the smallest step. The node that the message names (vinp) is only the
  first unconverged node in ngspice's list. The same stop named vinp with a 1 pF capacitor on vinp
  too. Runs with XSPICE bridges say 'cause unrecorded' instead, because a device set the
  non-convergence flag.
- **bootsw shorted the input to vss at each p1d edge.** Cause: Xbb grounded Cb's bottom plate from a
  delayed copy of NOT ctl. It let go about 0.4 ns after the gate had risen at turn-on, and grounded bb
  before the gate was down at turn-off. In both gaps Xbin connected vinp to vss: vinp fell 0.30 V at
  turn-on through the 5 kOhm leg (tt). Fix: Xbb and Xgo are gated by cd = NOR(ctl, ctl delayed). cd
  falls at once when ctl rises and rises a delay after ctl falls. Xgc2/Xgo2, on ctlb, are 1u, so the
  gate is under 0.1 V before bb is grounded.
  - What is left is capacitive: vinp moves -0.15 V at turn-on and -0.23 V at turn-off, recovered
    within 1 ns (tt).
  - sw_ron meets every row at tt, ss_cold and ff_hot; the main switch's largest VGS is 1.19 V at
    ff_hot.
  - Cost of the change: released at once at turn-on, bb dips to -0.12 V at ff_hot. Xpgon then sees
    up to 1.37 V gate-drain, against 1.35 V before and the architecture's 1.32 V (a private 12-clock
    run, every node saved). It stays pending as bootsw_aux_gate_stress.
  - With the fix, the tt stops at 20.77, 11.49 and 11.98 us were gone over 45 clocks. ss_cold with
    trtol 30 still stopped at 18.33 us.
- **The decision guard's cost and a breakpoint-free guard.** Every breakpoint restarts ngspice at
  first order with a tenth of the gap. So the second landing's XSPICE guard (0.15 ns toggles) held 240
  of 420 points a clock. With no guard at all, tt ran 45 clocks without a stop, but decided wrong at
  +10 and +13 mV. The replacement is a step limiter: a B source drives a windowed sine into 1 pF on a
  node of its own, and the truncation-error control holds the step near 0.44/omega while the window
  is open. The windows follow p1 and the clock generator's s2 through B sources that load nothing.
  - All the limiter runs decided right at every corner.
  - A fine window alone stopped: in the ss_cold supply ramp at 1.17 us, and at tt at 31.5 us.
  - A medium window over the first 32 ns after each clk edge: no stop in 60 clocks at tt and ss_cold,
    but 3.8 s a clock.
- **Tolerances.** 'x2 peak' is the largest differential x2. At reltol 1e-4 with chgtol 1e-13 it is
  0.19 V at tt and 0.48 V at ss_cold.
  - reltol 1e-3, chgtol 1e-13, no guard: the loop ran away (y 0.81 V, 11 wrong decisions in 41
    clocks). The same with the XSPICE guard: x2 peak 0.86 V at ss_cold.
  - reltol 1e-3, chgtol 3e-14 (the same charge tolerance on fF nodes as 1e-4 with 1e-13): tt and
    ff_hot agree with the tight settings. ss_cold gives 0.86 V without a window around p1d's edges,
    and 0.47 to 0.49 V with one.
  - trtol 70: 1.49 s a clock at tt, but ss_cold gave x2 peak 0.86 V and 2 wrong decisions.
  - trtol 30 and reltol 3e-4 stopped.
- **Solver and shunts.** The ss_cold ramp stop at 1.17 us (a 2-second reproduction) passed with each
  of KLU, rshunt 1e9, rshunt 1e11 and method = trap. Over 100 clocks:
  - with KLU, the limiters (fine from s2 to 1.4 ns after p1 falls, medium 0.8 to 6 ns after each p1
    edge) and reltol 1e-3, chgtol 3e-14: no stop at tt, ss_cold or ff_hot, 3.2 s a clock, x2 peak
    0.19, 0.49 and 0.10 V, no wrong decision;
  - rshunt 1e11 in place of KLU stopped at tt at 14.7 us;
  - a fine window of 1 ns stopped at ff_hot at 42.7 us;
  - without the medium window, ss_cold stopped at 20.8 us.
  This is the committed deck.
- **Whole runs of the committed deck, still open.** Each run ended as follows, all with every decision
  right up to the stop:
  - ss_cold stopped at 128.0 us and ff_hot at 120.6 us;
  - mismatch sample 1 stopped at 59.8 us;
  - tt reached its end: ones density 0.7520, input 0.2497 V, no decision against the summer, 1934 s
    of one thread (2602 iterations a clock).
  The stopped whole runs cost 6.3 to 6.7 s a clock (the machine fully loaded): about 5000 Newton
  iterations, 7 a point, twice the 100-clock figure and twice the tt whole run (cause not
  found). The stop is not designed out, and a whole run costs 32 minutes or more.
  So mod_dc stays cut at 6 minutes in CI, and every mod_dc row stays pending.

## Fourth landing: ota1's settling at ss_cold, the whole runs' step control, the L8 benches
Runs here are `signoff sim signoff/gridsense.toml BENCH --corner C` (2026-12-24) unless a line says
'private' (an `ngspice -b` copy of a deck under signoff's corner header, with only the named part
changed).
- **integ1_settling 216.5 ns at ss_cold, first put down to ota1's slew current.** Cause, found by
  probing the boosters' gates in a private copy of the ss_cold integ1_step deck: at the transfer's
  input jump the pair is fully steered. The top sources carried exactly half the tail's current, so
  the steered side's NMOS cascode cut off; and the off input device's gate-bulk capacitance (bulk on
  the tail, most of its 11 pF in weak inversion) charged the fold node through the on device, up to
  0.55 V. The booster drove its gate to 0 V and recovered at 1.7 uA into 0.3 pF, about 120 ns, with
  a 0.08 V overshoot in x1 (the same mechanism gave ota1_ring's 1.21 mV). Fix: top sources 9 units
  against the tail's 7 a side (sinks 34 fingers, PMOS cascodes 21), and the pair's bulk on vdd.
  Result: settle_ns 122.5 (tt), 149.5 (ss_cold), 105.5 (ff_hot); ring_mv 0.20, 0.20, 0.27; ota1 156.5 uA
  at tt (limit 160). Attempts: tops 9 units alone 197.0 ns; bulk alone 202.0 ns (private); tops 10
  units 161.6 ns but 165.4 uA at tt; tail 13 with tops 9.5 units 160.2 uA at tt. The slew current
  stays 21.5 uA a side at ss_cold against the architecture's 30 uA (architecture section 3): 30 uA
  would take about 20 tail units, about 200 uA at tt against the 160 uA budget; the settling row is
  met without it.
- **ota1_swing_lowv_hot fell to 55.2 dB (ff devices, 1.08 V, 125 C; 57.1 before the fix above).**
  Cause: the top PMOS source and cascode need more than the 0.39 V left above the output there, and
  the 9-unit top sources lower the output resistance. Attempts (private ota1 DC decks and signoff sim
  ota1_dc): vbp2's diode at 1.3u and 1.6u, 56.3 and 56.5 dB, but the gain at zero output fell from 67
  to 62 dB; NMOS cascodes 25u and 30u, 55.45 and 55.47 dB (the PMOS side is the limit: at +0.3 V out,
  0.28 V across the top source and 0.11 V across the cascode); every PMOS unit 1.5x wider with the
  diode at 1.5u, 61.3 dB (65.4 with ss devices), but cmfb moved by -87 to -339 mV from cmref and at
  ss_cold the DC solution fell into a second state (booster off, gp at vdd, outputs at 0.07 V).
  Open (pending), with the second state as an item of its own.
- **Layout (layout/integ1.tcl), failures met while drawing bootsw, sc1 and ota1** (checks:
  `signoff run signoff/integ1.toml --only lock,drc,lvs,pex`):
  - Generated devices came out empty (ota1's LVS found 0 devices; no Activ or GatPoly in the GDS).
    Cause: a helper procedure named `units` replaced Magic's own command, which the kit's generators
    call. Fix: renamed.
  - Four Metal1 spacing errors on bootsw's 0.3 um devices. Cause: the strip's Metal1 drop reached
    past the strip's top, 0.14 um from the gate bar. Fix: the drop ends at the strip's middle.
  - rppd not seen as a device by LVS. Cause: Magic writes no EXTBlock (111/0) over rppd (signoff
    notes, IHP traps). Fix: layout/extblock.py adds it to the GDS after Magic writes it.
  - 182 LU.a and 87 LU.b (latch-up) errors in ota1's rows, up to 330 um long with taps only at the
    ends. Fix: a tap column every few units (at most 30 um apart), placed symmetrically.
  - p/n parasitic imbalance in the first extraction: outp-sumn 125 fF in sc1, fn-fp 321 fF and gn
    149 fF against gp 41 fF in ota1. Cause: the tracks' order and every track running from the
    cell's left edge. Fix: mirrored track orders, tracks only as long as their connections, the
    boosters' loads side by side; sc1's wiring fell from 2432 to 1243 fF, bootsw's from 176 to 124 fF.
  - The extracted first integrator stops integ1_step at ss_cold and ff_hot ('timestep too small' at
    the first clock edge, at vrn#branch; tt passes, 143.1 ns; clean-clone CI run of 05295b7). It still stops with only ota1 extracted, and with the junction areas
    or the coupling capacitors removed; with ota1's 420 single-finger devices merged back per net (as
    the schematic's ng does) it passes that edge (private runs). Open (pending): drawing the arrays
    from 2-finger devices, or bench-side step control at the clock edges as in mod_dc.
- **The third landing's record of the stopped whole runs was wrong.** It said they cost about 5000
  iterations and 6.3 to 6.7 s a clock, twice the tt run. Counted again from their run.log (iterations
  over the clocks reached, not over 577): 2634 to 2737 iterations and 3.4 to 3.5 s a clock, the same
  as the tt whole run's 2602 and 3.3 s. There was no second cost to explain.
- **Why a failed step is fatal.** After a failed Newton iteration ngspice cuts the step by 8 and
  starts again from the failed iterate; the kit's PSP devices (OSDI) read that iterate as their start
  (they take no predicted start, as the built-in models do) and have no voltage limiting. A retry
  from a wild iterate fails again down to the smallest step. With `set ngdebug`, some stops show every
  node NaN ('non-convergence, node vinp is nan'), others none (a stop at 0.28 us in the supply ramp,
  a 2-second reproduction, where 30 ns steps met the logic waking up). A test deck showed that
  ngspice's B-source exp does not overflow (it returned 1e-99 at an argument of -27000), so the
  limiters' sigmoids were not the NaN's source; which device gives it was not found. Any small change
  to the deck moves every later step, so a single stop that a change removes proves nothing: a
  change was judged only over whole runs.
- **Where the whole runs stopped with the third landing's windows.** ss_cold at 128.0 us (26.3 ns
  after clk's rise) and ff_hot at 120.6 us (19.5 ns): p1's rise, which no window covered; with the
  same windows in tanh form, ss_cold at 16.6 us and mismatch sample 1 at 28.3 us, both at p1's rise
  too. With a 0.15 ns band window added over the delay nodes of p1, p2 and p2d (s2, s5, s6) and the
  ramp covered, four of five whole runs (tt, ff_hot, mismatch samples 1 and 2; a trial ota1 then)
  still stopped, at p1d's edges (the bootstrapped switches' turn-on and turn-off), with 0.15 to 0.2 ns
  steps there.
- **Fix: every clock-generator edge inside a window, p1d's at the fine step.** mod_dc's windows: fine
  (4 GHz, about 25 ps) from p1's fall until 1.4 ns after it (the decision) and while p1d's delay node
  s3 lies within 0.38 to 0.62 VDD plus about 1 ns; medium (0.5 GHz, about 0.15 ns) 0.8 to 6 ns after
  each p1 edge and while s2, s5 or s6 lies within 0.38 to 0.62 VDD; 50 MHz through the supply ramp.
  The windows are zero outside their bands (a tanh window's tail of 2e-4 had held the step at 0.6 ns
  through every quiet phase). Result: ten private whole runs with the committed cells (tt, ss_cold, ff_hot and mismatch
  samples 1 to 7; the first five with a copy of the deck whose window lines were not yet split
  across continuation lines) all ended: ones density 0.7500 at the three corners and 0.7480 to 0.7520
  over the samples, no decision against the summer, x1 and x2 equation errors at most 0.0017 and
  0.0350, y against the summer's measured attenuation at most 0.0071, summing-node CM at most
  13.7 mV from vcmx, power 0.243 mW at tt. Cost: 3062 to 3165 iterations, 653 to 663 points a clock,
  about 40 minutes a run with five to eight runs on the machine. The rows stay pending: 33 such runs do not fit CI.
- **ss_cold's loop states depended on the step control before ota1's settling fix.** With the old
  ota1 (integ1_settling 216.5 ns), 100-clock runs at ss_cold gave x2 peaks of 0.33 to 1.05 V and y up
  to 0.7 V depending on the windows, where tt and ff_hot agreed within 10 %. With the fixed ota1 the
  whole ss_cold run's x2 peak is 0.081 V (tt 0.101, ff_hot 0.115). The slow first integrator, not the
  simulator, had put the loop into large states.
- **comp_timing decided under a 1 ns step (first-landing review L8).** Symptom: decision_ns 1.521 ns
  at ss_cold. Cause: the comparator's regeneration is invisible to the charge-based step control.
  Fix: a windowed-sine step limiter 5 to 23 ns after clk's fall and 12 to 36 ns after its rise:
  1.602 ns (1.603 with a 4 GHz limiter, so the figure no longer depends on the step).
- **clkgen_timing carried guessed loads (L8).** Symptom: 150 fF on every phase (and the review's 0.55
  to 0.6 pF for p2). Fix: kit-device copies of every gate on each phase at its node's DC level: p2
  196 fF at tt (170 ss_cold, 225 ff_hot), p1 86 fF. Checked against the whole circuit (mod_dc cut to
  14 clocks with a 4 GHz limiter after each clk edge, private runs at tt and ss_cold): the slowest
  edge agrees (p2b's rise, 0.419 against 0.410 ns at tt, 0.527 against 0.519 ns at ss_cold); p1's and
  p2's own edges are slower in the bench (p2's rise at ss_cold 0.471 ns against 0.340 ns).
- **The summer equation counted the attenuation as error (L8).** Symptom: a right summer read 0.0556
  against the ideal (60 u + 480 x1 + 600 x2)/1140, and a 10 % weight error would have passed the 0.15
  row. Cause: the comparator's inputs and the wire on the tops (about 67 fF a top plate, worked out
  from a) lower the summer's gain to a = 0.944 (tt), 0.950 (ss_cold), 0.938 (ff_hot), measured by
  benches/summer_gain.sp; its weights are 7.999 and 9.999 against 8 and 10. Fix: y against a times
  the ideal, with a 0.015 limit; the whole runs read at most 0.0038, single 5 % weight errors at +0.5
  FS at least 0.0196 (tests/test_mod_dc_post.tcl).
- **The planted fault 'one delay unit dropped from the non-overlap path' is not caught.** tno was
  still 3.108 ns at ff_hot (row: at least 3 ns): the path has about one delay unit of margin. The
  planted fault is branch 2's delay-unit slow inverters at minimum length instead (tno 1.656 ns at
  ss_cold, 0.681 ns at ff_hot), tests/cases/faults/clkgen_short_delay_units.patch.

## Issue 7: the SNDR script and its tests

- **Test noise from Tcl's rand().** The first cut of tests/test_sndr.tcl drew its Gaussian noise from
  Tcl's `srand`/`rand` with seeds 1 to 8. The eight records' SNDR figures moved together: Tcl's
  generator is a linear congruential one, and the streams from small seeds are multiples of each
  other, so the eight records were not independent and the mean over seeds did not shrink the spread.
  Fix: the test draws from splitmix64 (64-bit integer arithmetic in Tcl, one stream a seed) through
  Box-Muller; the eight seeds then gave 70.40, 70.23, 70.31, 69.45, 70.14, 69.38, 70.72 and 69.37 dB
  for a 70 dB record, mean 70.00 (`tclsh tests/test_sndr.tcl known`, 2026-12-24).

## Issue 7: the sinc3 and its flow

- **Timing that could pass on nothing.** The first flow/sta.tcl took an `inf` slack (no path timed)
  for a number, so a run that timed no path would have met both slack rows. Fix: `check_setup` must
  be clean, every wired driver must have parasitics, and both slacks must be finite, or the bench fails.
- **rst_n without an input delay.** `check_setup` reported the unconstrained input. Fix: flow/sinc3.sdc
  gives it an input delay of 0; it stays a false path (it is synchronised in the block).
- **Area estimate.** flow/config.mk's first comment said about 1,900 um2 of cells; synthesis gives
  12,865 um2 (120 flip-flops at about 49 um2 each, 46 % of it) and the routed block 14,248.5 um2
  (`signoff sim signoff/gridsense.toml flow --corner tt`, 2026-12-24). Fix: the comment gives the
  synthesis figure and its run.
- **Faults check cost.** `signoff run --only faults` runs the rows clean first, mod_dc's whole runs
  among them, so the three sinc3 faults could not be checked alone that way; each patch was also
  applied to a copy of the tree and its bench run with `signoff sim` (sinc3_comb_every_clock: nulls
  63487 LSB; sinc3_word_not_reset: unknown_outputs 1808; sinc3_no_saturation was caught by signoff's
  faults check: decimator_dc_gain 65536 LSB).

## Issue 12: a whole run in 10 minutes (rounds of 2026-12-24)

Runs of the committed deck benches/mod_dc.sp or a variant, `ngspice -b` on a deck built as signoff
builds it (the corner's .lib lines, .temp, the corner's parameters, every cell of cells/, the deck),
one thread each, up to eleven processes on the 8 cores (so the seconds below are loaded; iterations
are not). Where a round changed the cells: "TG" = integ1's two bootstrapped switches replaced by
long-channel transmission gates (NMOS 12u/0.5u, PMOS 12u/0.3u, two fingers each, on p1d and p1db;
the architecture's section 2 allows one shown to settle at ss_cold); "Cin" = 250 fF cap_cmim from
each input leg to vss; "Rg" = the gates driven through rppd (about 5 and 8 kOhm) for slow edges.

- **Cost, 16 clocks after the ramp, tt, +0.5 FS.** Committed deck and cells: 72407 iterations,
  24251 points, 26.8 % rejected (3017 iterations a clock with the ramp). TG: 71821 iterations (the
  windows set the count) in 8 % less time (36 fewer devices). No fine or medium window (ramp window
  kept): 34220 iterations, 21 % rejected (1426 a clock); the same with `itl4=50`: identical counts, so
  no point there failed Newton's iteration limit. Points of that run, per clock: 223, most of them in
  the 2 ns after each clk edge and 20 to 27 ns and 252 to 270 ns into the clock (the clock
  generator's chains, the decision).
- **Round 1 (no windows; TG and Cin; five whole runs):** every run stopped with 'timestep too small'
  at vinp: ss_cold -0.5 FS at 60.1 us, -0.25 at 60.6 us, +0.1 at 5.6 us, tt +0.5 at 81.6 us, ff_hot
  +0.5 at 66.9 us; each 19 to 27 ns after clk's rise (p1 and p1d rising: the input switch turns on) or
  12 ns after its fall (p1d falling).
- **Short runs at the first stop (ss_cold, +0.1 FS, 16 clocks, no windows, TG and Cin):** as it is,
  stopped at 5.63 us; with `rshunt=1e9`, `cshunt=1e-15` or both, each ended (31344 to 32143
  iterations, 1306 to 1339 a clock).
- **Round 2 (the fine window at 1 GHz without its tail, after M1; TG and Cin; six whole runs at the
  five DC inputs at ss_cold, tt and ff_hot):** stopped by hand at 19.6 to 20.5 us (about 32 clocks)
  to free the cores for round 3; none had stopped by then.
- **Round 3 (no windows, `cshunt=1e-15`; TG and Cin):** ff_hot +0.5 FS stopped at 36.6 us, ss_cold
  -0.25 at 79.6 us, +0.1 at 108.9 us, +0.25 at 116.2 us (each 20 to 28 ns after clk's rise), again at
  vinp. The same with bootsw (two runs) stopped by hand.
- **Short runs of cost (tt, 12 clocks, TG and Cin, cshunt):** no windows 25116 iterations; clk as a
  smooth tanh source in place of the PULSE (no breakpoints): stopped at 5.11 us, so the PULSE's
  breakpoints at clk's edges were holding the step small there; `method=trap`: 15235 iterations (760
  a clock with the ramp), 123.5 points a clock.
- **Round 4 (trap, no windows, cshunt; TG and Cin; three whole runs):** ss_cold -0.5 FS stopped at
  28.6 us, tt +0.5 at 64.0 us, ff_hot +0.5 at 162.9 us.
- **Round 5 (Rg added to TG and Cin; trap at the five inputs and tt, ff_hot; gear with cshunt at three
  of them):** trap at ss_cold -0.5 FS stopped at 4.91 us, in clock 2. Every node saved there: the last
  twelve accepted steps were 1.3 to 2.8 ns long while p2d fell, p1's chain fired and the summer's
  switches turned, so trapezoidal integration's error estimate let the step stay coarse across the
  clock generator's edges. Gear with cshunt at -0.25 FS stopped at 12.7 us. The rest stopped by hand.

- **Round 6 (the committed deck's windows; bootsw with Cin, and TG with Cin; ss_cold at -0.5 and
  -0.25 FS, where design review M5 saw the committed deck stop at 110.9 and 116.5 us):** stopped by
  hand at 14.9 to 17.1 us to free the cores for the datasheet's runs; no result.
- **The committed deck and cells at tt, the five DC inputs of model_match (five whole runs at once):**
  each ended: ones densities 0.248047, 0.376953, 0.548828, 0.625000, 0.750000 at -0.5, -0.25, +0.1,
  +0.25, +0.5 FS, no decision error, 0.243 mW; 3123 to 3136 iterations a clock, rejected_share 0.299,
  3409 to 3523 s of CPU each on a loaded machine. The model at the same inputs differs by at most one
  decision in 512 (0.00195).

- **What the stops are (2026-12-24, evening).** A stop reproduced in 15 seconds (ss_cold, +0.1 FS,
  no fine or medium window, committed cells, 4 clocks; it stops at 4.17006 us every time) prints, with
  `set ngdebug`, "non-convergence, node vinp is nan" ten times: the whole solution is NaN, and every
  retry starts from it. vinp is named because it is the first node of the deck that no source
  fixes (vdd, vrefp, vrefn, sigp and sign come before it), so the name says nothing about where the
  trouble starts. Removing any one of the windows' B sources (each set to 0 in turn) let that
  4-clock run end; a removal moves every later step, so this does not locate the NaN's source.
- **Round 7 (no fine or medium window, the direct solver in place of KLU; committed cells):** in
  the 40-second reproduction of round 1's first stop, the same deck without KLU ended. Six whole
  runs: gear at ss_cold -0.5 FS (stopped at 27.6 us), +0.1 (4.17 us), tt +0.5 (50.1 us), ff_hot
  +0.5 (58.4 us); trap at ss_cold -0.5 (37.6 us), tt +0.5 (50.6 us). KLU is not the cause. Cost
  before the stops, over the clock periods reached with the ramp: gear 1600 iterations a clock
  (163770 to 50.1 us at tt), trap 810 (83836 to 50.6 us).
- **Round 8 (the committed windows with `method=trap`; committed cells).** Cost on 16 clocks at tt:
  23358 iterations against the committed deck's 72410 (under trap the windowed sines' truncation
  error lets the step grow about three times as far); trap with the fine window only and no medium
  window 20643; trap with the fine window at 1 GHz without its tail stopped at 5.88 us. Six whole
  runs at once: tt +0.5 FS stopped at 25.6 us, ss_cold -0.25 at 47.9 us, trap with the fine window
  only at ss_cold -0.5 at 50.1 us; the other three (ss_cold -0.5 and +0.1, ff_hot +0.5) were
  stopped by hand near 50 us once the variant had failed.
- **Where a whole run's time goes (committed deck, tt, +0.5 FS, 577 clocks, from its `rusage all`):**
  1827539 iterations, 548537 time points of which 164153 rejected; 3500 s, of which the devices'
  load 3144 s (90 %), factoring 150 s, solving 44 s. A load costs 1.72 ms for the circuit's about
  290 PSP devices. So a whole run in 10 minutes needs about 800 iterations a clock, and even the
  variants without windows, which stop, cost 810 (trap) to 1600 (gear): the step control alone
  cannot reach it; fewer devices (the clock generator holds 76 of the 290) and fewer events a clock
  are the levers left.

So far: without a bench-side limiter no variant ends everywhere, whatever the input switch (bootsw
or a transmission gate, with or without an input capacitor or slow gate edges); the stop always
names the input node vinp, at the input switch's edges or the clock chain's. The committed deck's
windows stay; the cells are unchanged (no variant earned its change over whole runs). Open for the
next round: a limiter opened only over each edge's few hundred picoseconds, from the slow nodes
that precede it; the remaining design lever is the input switch's turn-on, where every stop fell.

## Issue 7: the real-number model

- **The model's clip level.** The first cut took each OTA's output range where its incremental gain
  falls 6 dB below the centre value. A trial ota1 (vbp2's diode at l = 8u) had 83.7 dB at the centre
  and so a range of only 0.16 V, yet still 60 dB at 0.46 V: the model would have clipped an OTA that
  was still sound. Fix: ota1_dc and ota2_dc print the range where the gain falls to 40 dB (100 V/V),
  and the model clips there.
- **A gain fault that does not move the model.** The suggested planted fault, a cascode bias that
  costs ota1 its gain, could not be made to matter: the model's SNDR stays within 1 dB with either
  OTA's gain lowered to 30 dB (a second-order loop's in-band noise rises little with leaky
  integrators at that gain), and the cascode-bias trials on ota1's vbp2 diode (w=4u/l=2u, w=40u/l=0.5u)
  only brought the gain down to 62 dB. Fix: the planted fault halves the summer's x1 branch (4 of its 8
  units a side), which the model takes from summer_gain: 43.1 dB at tt, 39.0 at ss_cold, 42.9 at
  ff_hot on a patched copy (`signoff sim signoff/gridsense.toml model --corner C`).

## Issue 12 item 3: the drawn first-integrator leaves, extracted with merged devices

Runs here are `signoff sim signoff/integ1.toml integ1_step --corner C` and `signoff run -j 1
signoff/integ1.toml` on branch `drawn` (2026-12-24), with build/extracted_merged from
`make -f layout/integ1.mk integ1-extract`.
- **Merged junction areas 40 to 75 times too large.** The first merged netlist (Magic's flat
  junction mode, `ext2spice merge aggressive`) gave ota1's fold node fn 15243 um2 of source/drain
  area and the tail 47893, against 384 and 639 drawn (summed as area x M). Cause: in that mode Magic
  puts a node's whole diffusion area on the node's first device and zero on the others, and a merged
  device's M multiplies it again. Magic's per-device mode (`ext2spice -J hier`) aborts in this Magic
  (8.3.629, 'double free or corruption') and writes garbled parameter names. Fix: layout/extract.tcl
  drops as, ad, ps and pd, and the kit's model computes them from w (w x 0.34 um a side for each of
  M fingers: exactly the generator's one-finger device; the few multi-finger switches of bootsw and
  sc1 count each shared inner strip as two ends).
- **Inner nets named after device terminals.** The merged netlist named ota1's gp 'XRzp/R1' and fp
  'XM2_9/D', so benches that probe v(x3.gp), v(x1.fp), v(xsc.tpp) or v(xb1.g) would have failed on
  it. Fix: layout/integ1.tcl labels every inner net on its track (no port). Magic reads those labels
  back from the GDS as ports; layout/extract.tcl turns them back into labels and numbers the ports
  in the schematic's order (and stops if they differ). signoff's own extraction and match were
  unchanged by the labels (`signoff extract signoff/integ1.toml`).
- **A singular operating point on the merged netlist.** The first runs on it (integ1_step at tt,
  ss_cold and ff_hot, and a private 12-clock mod_dc copy) ended, but ngspice's operating point failed
  ('singular matrix: check node xi1.xota.xrzp/a_n100_n2300#', gmin and source stepping failed) and
  fell back to a transient start; signoff noted 'an operating point converged only by ngspice's
  transient fallback'. Cause: Magic gives each rppd's body a node of its own, which only capacitors
  touch (no DC path). Fix: layout/extract.tcl drops the capacitors to nodes that no device or port
  touches (14 in ota1, 9.0 fF of its 4580 fF) and prints what it dropped.
- **A failed extraction did not stop make.** An error inside a Magic script ends the script, not
  Magic, which then exits 0. Fix: layout/extract.tcl ends Magic with exit 1 on any failure.

## Issue 13: the first integrator drawn whole (the integ1 top cell)
Checks: `signoff extract signoff/integ1.toml integ1`, `signoff run signoff/integ1.toml` and
`signoff sim signoff/integ1.toml integ1_step --corner C` (2026-12-24).
- **The top cell's LVS found no rppd** ("rppd: 0 in the layout, 2 in the schematic"; ota1 alone
  matched). Cause: in one Magic session only the first `gds write` that holds the kit's rppd cell
  gives it its pSD (14/0); integ1.gds, written after ota1.gds, had none there, and without pSD
  Magic extracts no rppd (writing ota1 twice in one run shows it: the second GDS has no pSD in
  rppd_Y22449). Fix: the top cell is drawn in a second Magic run (INTEG1_CELLS=integ1) that reads
  the leaves' GDS as written (`gds readonly true`); layout/integ1.mk runs both.
- **LVS of the top cell: "the schematic holds ideal elements, which can't be drawn: cwsp, cwsn,
  cwop, cwon, cwsump and 1 more".** Cause: cells/integ1.spice still carries the parent's estimated
  wire loads, which a drawn parent loses (architecture section 3). Fix: cells/integ1.spice holds no
  wire loads; the top cell matched (119 devices and 25 ports), and both configurations list integ1
  as a drawn cell, so the benches that hold it (mod_dc, startup, model_match, integ1_top_step)
  simulate its merged extraction (layout/extract.tcl, `make -f layout/integ1.mk integ1-extract`).
  The drawn wiring between the leaves is far above the 20 fF estimates: the top cell adds about
  190 fF to sump and 179 fF to sumn, 87 fF of sump-outp coupling (pex, build/signoff/integ1/netlists/
  integ1.spice against the leaves').
- **The settling row is not measured on the top cell.** `signoff sim signoff/integ1.toml integ1_step
  --corner tt` prints settle_ns and then "row integ1_settling_extracted, not measured: the row is
  about sc1, and bench integ1_step holds only integ1". Cause: the locked row names cell = "sc1";
  with the top cell listed, the bench holds the extracted integ1 (flat), not sc1. The same holds in
  signoff/gridsense.toml for the locked row integ1_settling. Way round it, without touching the
  locked rows: the benches of the two locked rows (integ1_step in each configuration) hold the drawn
  leaves wired as cells/integ1.spice wires them, with the architecture's 20 fF estimates between
  them (benches/integ1_step_leaves.sp, benches/integ1_step.sp); the top cell whole has its own bench
  and project row (integ1_top_step, integ1_settling_top, cell integ1, the same 200 ns) in
  signoff/integ1.toml; the locked row stays listed as pending with a reason starting 'tool:'.
  `signoff sim signoff/integ1.toml integ1_step integ1_top_step --corner tt`: 145.41 ns on the leaves,
  147.21 ns on the top cell; `signoff sim signoff/integ1.toml integ1_top_step --corner C`: 181.36 ns at
  ss_cold, 132.13 ns at ff_hot (2026-12-24, with the 0.2 pF refresh caps below).
- **A bench could not reach a leaf's inner net in the top cell.** The merged flat extraction names
  ota1's booster gate in the top cell 'xota/gp', so the startup bench's `.ic v(xa.xi1.xota.gp)` was a
  syntax error (`signoff sim signoff/gridsense.toml startup --corner tt`). Fix: layout/extract.tcl
  writes '/' as '.', the schematic's hierarchical name (xota.gp), so v(xi1.xota.gp) reaches it on
  either netlist.
- **bootsw: every device within 1.32 V (design review M4), attempt 1.** sw_ron's
  boot_stress_max_v is 1.411 V at tt (1.382 at ss_cold, 1.451 at ff_hot), between ctl and Cb's
  bottom plate bb at Xpgon: at turn-on bb dips below vss when Xbb lets it go before the boosted gate
  opens Xbin. Tried: a second NMOS Xbon (1u/0.13u) from bb to the input, gated by ctl itself, so bb
  follows the input before the boosted gate rises. `signoff sim signoff/gridsense.toml sw_ron --corner
  tt` on a scratch copy: 1.339 V, the worst moved to the NOR's xb2 (cdl-cd); flatness 4.56 %,
  settling 105.5 ns, the other sw rows still met. Still above 1.32 V, and bootsw is drawn: not taken
  (layout, LVS and whole runs again for a change that does not meet the row). The row stays pending.
- **What the drawn integrator costs a whole run.** `signoff sim signoff/gridsense.toml mod_dc --corner
  tt --at nclk=16 --samples 0 -j 1`, with and without `--schematic` (both at once, 2026-12-24, 8
  clocks of ramp and 16 of conversion; too few clocks for the bench's figures, which it reports as not
  measured): the extracted integ1 72277 iterations, 24184 points, 1273 equations, 84.7 s; the
  schematic 72428 iterations, 24317 points, 1233 equations, 79.7 s. So the drawn cells cost about 6 %
  more a run, not more iterations; an earlier `make sim` that seemed three times slower ran beside
  other runs on a loaded machine (64 clocks in 13 minutes), so its seconds were not a measure.

## Issue 13: start-up of the SC-CMFB (design review M2)

- **Both integrators took 35 to 36 clocks to start at tt.** `signoff sim signoff/gridsense.toml
  startup --corner tt` (drawn integ1, the 0.2 pF refresh caps, 2026-12-24): startup1_clocks_1us = 36
  (ic1 36, ic2 32, benign 18), startup2_clocks_1us = 35, against the project rows' 32. Attempt 1 had
  been the refresh caps, 0.05 -> 0.2 pF in sc1 and sc2 (the fourth landing's review saw 35 to 40 clocks
  at ss_cold with 0.05 pF; with the outputs at a rail each p2 moved cmfb by 4 % of its error with
  0.05 pF, by 15 % with 0.2 pF); alone it was not enough. Cause, from a private copy of that run's deck
  holding only the ic1 chain (`ngspice -b` with the run's .spiceinit, 3.3 minutes): for the first 14
  clocks the outputs stay near 0 V while ota1's cmref (about 45 pF of main-sink gates on a 2.1 uA
  replica) falls from 0.636 V to within 20 mV of its 0.282 V; then x1's CM overshoots to 0.82 V, and the
  charge both integrators built meanwhile pushes vcmx to 0.49 V and vcmo to 0.74 V through the bias
  cell's divider (90 and 120 kOhm Thevenin, 5 pF each), which relaxes with a time constant of about 8
  clocks; x1's CM follows vcmo within 5 to 15 mV. The divider, not the OTA, set the last 15 clocks.
  Attempt 2, taken: the divider's twelve rppd units from l = 77u to 26u (30 and 40 kOhm Thevenin,
  about 7.4 uA at 1.2 V; a private run with 4x stiffer gave one or two clocks more). `signoff sim
  signoff/gridsense.toml startup --corner C -j 1` (2026-12-24, late): ota1 26 / 31 / 22 clocks and ota2
  24 / 29 / 23 at tt / ss_cold / ff_hot, all within 32; `bias_start --corner tt`: bias_current
  26.2 uA (at most 30; 21.3 before). ss_cold's 31 leaves one clock; the next lever is ota1's cmref
  replica (its 45 pF settles on 2.1 uA), not touched.

## Issue 13: the comparator's offset at every corner (design review M4)

- **comp_offset_budget_corners missed at ff_hot: 3 sigma 33.2 mV of 30 samples** (sigma 10.9 mV; 5.9 at
  tt, about 3.2 at ss_cold). The offset grows with the input pair's overdrive: at ff_hot and 1.32 V
  the pair sees about 1 V of VSG through the 8u tail switch and the latch regenerates sooner, so the
  pair integrates less before the cross-coupled devices take over. Three attempts on a scratch copy
  (2026-12-24, late; `signoff sim signoff/gridsense.toml comp_offset --corner ff_hot --samples 30` and
  `comp_timing --corner ss_cold`):
  1. Cross-coupled pairs at 4x the area (PMOS 4u/0.26u ng=2, NMOS 2u/0.26u): comp_decision 1.682 ns,
     kickback 4.37 mV at ss_cold, but the first eleven ff_hot samples spread as before (about 10 mV)
     and sample 9 ended with v and vb both near 0.63 V (the SR latch held at mid-rail): rejected,
     run stopped.
  2. Tail switch halved (8u ng=2 -> 4u ng=1): 3 sigma 28.3 mV at ff_hot (sigma 9.32 mV), decision
     1.648 ns and kickback 4.90 mV (at most 5) at ss_cold. Better, still missed, and the kickback
     dummies' timing is left with 0.1 mV: not taken.
  3. Tail switch at a quarter (2u ng=1): kickback 6.33 mV at ss_cold (at most 5), decision 1.755 ns:
     rejected before an offset run.
  The row stays pending. What is left: a wider or longer input pair (more input capacitance on the
  summer's tops, so the summer's attenuation, kickback and whole runs again), or a preamplifier.
- **The comparator benches at the summer's input CM (pending comp_bench_input_cm, 2026-12-25).**
  comp_offset and comp_timing had driven the comparator at a fixed 0.30 V at every corner, while the
  summer's top plates sit at the bias cell's vcmx = VDD/4 (0.27 V at 1.08 V, 0.33 V at 1.32 V). Both
  benches now take vcmx = VDD/4 from the corner's supply. `signoff sim signoff/gridsense.toml
  comp_offset --corner C --samples 30 -j 8`: 3 sigma 30.6 mV at ff_hot (33.2 at 0.30 V), 10.59 mV at
  ss_cold (9.53), 18.05 mV at tt (unchanged: VDD/4 is 0.30 V there); `comp_timing --corner C`:
  decision 0.792 / 1.598 / 0.553 ns, kickback 3.79 / 3.27 / 3.93 mV at tt / ss_cold / ff_hot, dout
  margin and DAC setup as before, every row met. comp_offset_budget_corners stays missed at ff_hot.

## Issue 13: whole runs on the drawn first integrator (design review M5)

- **Whole runs with the drawn, extracted integ1, the 0.2 pF refresh caps and the stiffer CM divider**
  (`signoff sim signoff/sim.toml mod_dc --corner C --samples 0 -j 1 [--at fs_in=X]`, six at once,
  2026-12-24 late). tt, +0.5 FS: ended, 0.751953, 0.254 mW, 3101.5 iterations a clock, rejected_share
  0.298, 3090 s. ss_cold at model_match's five inputs: -0.5, -0.25, +0.1 and +0.25 FS ended (0.250000,
  0.375000, 0.548828, 0.625000; 3077 to 3082 iterations a clock, rejected_share 0.299, about 3000 s
  each, no decision against the summer's sign), where the fourth landing's circuit stopped at all
  four; +0.5 FS, which ended before, stopped at 170.4 us ('timestep too small' at vinp, a bootstrapped
  switch's edge). So M5 stands: at ss_cold a whole run ends or stops by where the input puts the
  bootstrapped switches' edges, not by a margin the deck has. Not mended here (issue 12).

- **Where the ss_cold +0.5 FS run on the drawn integrator stops.** The run folder's deck, copied, with
  both bootstrapped switches' inner nodes saved (`ngspice -b` with the run's .spiceinit, 2026-12-25,
  about 26 minutes of one thread): the stop reproduced exactly ('timestep too small' at vinp, 170.438
  us). It falls on p1's rising edge (p1 at 0.97 V, p1d still low, sp moving from 0.757 to 0.781 V),
  with both bootstrapped switches off and quiet (bb 0, bt 1.08 V, g 0, pg 1.08 V, cd 1.08 V) and vinp
  at 0.665 to 0.670 V. So this stop is not on the switch's own transition but on
  the input leg's node behind its 5 kOhm; what p1's edge disturbs there is not yet known (not
  examined further). Not mended (issue 12); the next step is the Newton residual at vinp over that edge.
- **Two variants of that stopped run, one run each (not judged: a change is judged over whole runs).**
  The same copy with `rshunt=1e12` on the deck's last .option line, and the same copy with 100 fF from
  each input leg's node (vinp, vinn) to ground (2026-12-25, two at once, about 47 minutes each): both
  ran to the end (tran_end_us 285.645, 1795265 and 1796467 iterations, about 3111 a clock, power
  0.157 mW). Candidates for the next round of whole runs of issue 12 (a pin capacitance is what a
  real input leg has; rshunt was then taken for what let the top cell's settling run end at ss_cold,
  which it was not: "Issue 13: the settling runs at ss_cold in CI", below). One run of a variant
  that ends is not evidence: a stop of this kind can rest on the last bits of the arithmetic.

## Issue 13: the top cell's settling run at ss_cold (CI run of 4d96ec1)

- **integ1_settling_top not measured at ss_cold in CI.** The clean-clone CI run of 4d96ec1 (`bash
  .ci/run`, 2026-12-25: 54 passed, 1 failed, 97.4 minutes) stopped integ1_top_step at ss_cold with
  'timestep too small' at vrn#branch at 3.906 us, the first p1 edge, and `signoff sim
  signoff/integ1.toml integ1_top_step --corner ss_cold` stopped there too on a fresh extraction (the
  181.36 ns of the previous day was measured on an earlier extraction, before its inner nets were
  renamed; why it ended then was not examined. Two extractions list the same parasitic caps in a
  different order, so the matrix order moves between builds). Cause as then given (wrong, see the next
  section): before the first p1 edge every phase is low and sp, sn, the DAC and CMFB plates hang
  on capacitors and off devices only. Also found: the bench's CM divider still had the 40 kOhm units
  of the bias cell before its divider was made stiffer (M2). Fix: the divider's units at 13.5 kOhm
  (26u x 0.5u), and `rshunt=1e12` in benches/integ1_drive.inc. `signoff sim signoff/integ1.toml
  integ1_top_step --corner C -j 1`: 147.128 / 181.174 / 132.042 ns at tt / ss_cold / ff_hot (181.175
  at ss_cold on the CI run's own extraction); `integ1_step`: 145.34 / 177.399 / 131.064 ns. Not rerun
  as a whole CI within this session (a run costs 97 minutes).

## Issue 13: the settling runs at ss_cold in CI (CI run of 17aabf2)

- **Both settling rows not measured at ss_cold in CI after the fix above.** The CI run of 17aabf2
  (54 passed, 1 failed) stopped integ1_step and integ1_top_step at ss_cold with 'timestep too small'
  at 3.90625 us (timestep 6.25e-22, at vrn#branch), the first p1 edge, while `signoff sim
  signoff/integ1.toml integ1_step|integ1_top_step --corner ss_cold -j 1` here ended on the same commit
  (177.399 and 181.175 ns, on a fresh clone's extraction too). So rshunt had not been the fix.
- **Reproduced here by perturbing the run's deck.** Copies of the ss_cold decks cut at 4.5 us, with
  ru moved by k x 1e-7 (k = 0 to 15; `ngspice -b` with the run's .spiceinit, seven at once,
  2026-12-25): the leaves' deck stopped so in 5 of 16 (3 of 12 with rshunt 1 TOhm, 3 of 12 with
  itl4 = 100 too), the top cell's in 8 of 16. The stopped runs' last time points: 0.5 ns apart up to
  3.90575 us, then 3.90625 us twice. Cause: in the 2.9 us before the first edge nothing moves, ngspice
  steps at its 0.5 ns maximum, and the edge's breakpoint t0 = 8 tclk falls on that grid; a step ends
  within about 1e-21 s short of the breakpoint and the step to it is under ngspice's minimum. Whether
  it does rests on the last bits of the arithmetic, so it moved with the machine and the extraction.
- **Fix:** the first edge 1.3 ns later (t0 = 8 tclk + 1.3 ns, off the grid) in benches/integ1_drive.inc,
  and rshunt taken out again (it had no part in the stop). The same perturbed copies with the offset:
  0 of 16 stopped for each deck at ss_cold, 0 of 24 at tt and ff_hot (6 a deck and corner). `signoff
  sim signoff/integ1.toml integ1_step --corner C -j 1`: 145.34 / 177.399 / 130.87 ns at tt / ss_cold
  / ff_hot; `integ1_top_step`: 146.689 / 181.175 / 132.044 ns (2026-12-25).
- **The CI run after the fix.** The clean-clone CI run of e7b0556 (`bash .ci/run`, 2026-12-25): 55
  passed, 0 failed, 84.7 minutes; signoff/integ1.toml SIGNOFF PASS with integ1_settling_extracted
  145.34 / 177.399 / 130.867 ns and integ1_settling_top 147.189 / 181.175 / 132.043 ns. The clone
  had no ../shared beside it, so that run's lock check was not applicable; `signoff run
  signoff/gridsense.toml --only lock` and the same for signoff/integ1.toml from the project's own
  checkout: 2 of 2 each.
- **Seen in that run, not a failure:** with no change to the model, its benches or the cells since the
  CI run of 4d96ec1, the model's figures at ss_cold moved (SNDR 83.6 to 81.7 dB, x2's peak at 0.9 FS
  0.4597 to 0.4797 V, idle tone -99.2 to -97.3 dBFS), while integ1_step at ss_cold, one of its block
  runs, moved from 177.42 to 177.668 ns on a new build of the drawn integrator's extraction. How much
  of the move each block figure makes was not examined.

## Issue 12: rounds of 2026-12-25 (on the drawn first integrator)

Decks are the committed benches/mod_dc.sp of e7b0556 with one change each, in a scratch worktree,
through `signoff sim signoff/gridsense.toml mod_dc --corner C --samples 0 -j 1 --at nclk=N` (short
runs of cost; N + 8 clocks with the ramp) or `signoff sim signoff/sim.toml mod_dc ... --at fs_in=X`
(whole runs), one thread each, seven or eight at once.

- **Cost, 16 clocks after the ramp, tt, +0.5 FS** (iterations; accepted and rejected points):
  `rshunt=1e12` on the deck's .option line: 72089; 17720 and 6447 (the committed deck 72277 on the
  same cells, docs/failures.md "Issue 13"). The same with the fine window at 1 GHz without its tail
  (the 0.5 ns-filtered p1d band): 50245; 10694 and 4383 (-30 %). The committed windows with a cosine
  beside each limiter's sine (a second B source on its own 1 pF): 82380; 20816 and 8115. With four
  phases of each of the fine and medium limiters (0, 45, 90, 135 degrees): 76074; 21203 and 5127.
- **Where the rejected points are.** Every accepted time point of the rshunt run written out
  (`wrdata` after the run, a private copy of its deck): 654 accepted points a clock over clocks 5 to
  15, and about 156 places a clock where the step falls by more than 15 % from one point to the next
  (a rejected point or a breakpoint before it). Inside the fine window the step cycles 21, 21, 22,
  27, 36 ps and falls back to 21: the period is half the 4 GHz limiter's, so the step grows where the
  sine's third derivative is small and is cut where it is large. Quadrature and four phases level
  that out but hold the step near its smallest: more points, not fewer iterations. Not taken.
- **Round A (the committed windows with `rshunt=1e12`; seven whole runs at once, 2026-12-25):** every
  run ended. Ones densities at ss_cold: 0.251953, 0.375000, 0.548828, 0.625000, 0.751953 at -0.5,
  -0.25, +0.1, +0.25, +0.5 FS (the committed deck had stopped at +0.5 FS there, at 170.4 us); tt +0.5
  FS 0.751953, ff_hot +0.5 FS 0.750000; no decision against the summer's sign in any; 3071 to 3101
  iterations a clock, rejected_share 0.293 to 0.299, 2354 to 2385 s of CPU each; power 0.254 mW at
  tt, 0.157 at ss_cold, 0.441 at ff_hot (the row is judged at tt).
- **Round A completed (the same deck: tt at the other four inputs, and `--samples 3 -j 3` at tt,
  which ran the nominal tt again and mismatch samples 1 to 3):** tt -0.5, -0.25, +0.1, +0.25 FS
  ended (0.248047, 0.376953, 0.550781, 0.626953; 3101 to 3107 iterations a clock, rejected_share
  0.298, no decision against the summer's sign); the nominal tt again 0.751953 (3101.1 a clock, the
  same as before); samples 1 and 2 ended (0.751953 each, 3060 and 3066 a clock, 0.254 and 0.261 mW).
  Sample 3 ended (0.751953, 3088 a clock, 0.261 mW). Against the model (`tclsh
  scripts/model_run.tcl -params P -dc -0.5 -0.25 0.1 0.25 0.5`, P the model_match bench's
  params.txt of the CI run of e7b0556 at tt and at ss_cold: 0.250000,
  0.375000, 0.550781, 0.625000, 0.750000 at both): at most 0.00195 at tt and at ss_cold (one
  decision in 512), against the 0.01 of the row model_agreement. So with rshunt every whole run of
  the set that the issue names ended (five inputs at tt and at ss_cold, +0.5 FS at ff_hot, three
  mismatch samples), where the committed deck had stopped at ss_cold +0.5 FS; the cost is
  unchanged. Not on main then: a CI run to land it did not fit that session (branch i12, 33653c8);
  it landed later ("Round A landed" below).
- **Round E, one whole run (no fine or medium window, gear, committed cells; ss_cold +0.5 FS):**
  stopped at 10.51 us ('timestep too small' at vinp), 258 ns into clock 13: steps of 1.1 to 1.7 ns
  had crossed p1's fall, and the comparator's tail, cmpb and its outputs moved within one step (its
  inputs ysp, ysn at 0.662 and 0.047 V); the step fell to 0.2 ns and failed there. The same deck cut
  at 24 clocks (nclk = 24 in place of 577 and of the header's 4) ended at all five inputs at ss_cold
  (44232 to 44910 iterations), so a short run that ends says little. The stop reproduces with every
  node saved (47 s of one thread).
- **Round B (the fine window at 1 GHz without its tail, with `rshunt=1e12`; ss_cold at the five
  inputs, tt and ff_hot at +0.5 FS, at once):** ss_cold +0.25 FS stopped at 54.46 us ('timestep too
  small' at vinp), 259 ns into clock 103 (p1's fall and the decision), after 252566 iterations
  (about 2270 a clock with the ramp). The variant is out; the other six were stopped by hand after
  about ten minutes, none stopped by then.
- **Trapezoidal integration with round A's deck (`method=trap` on the same .option line).** Cost on 16
  clocks at tt: 32203 iterations (6679 accepted, 3351 rejected points), 55 % less than gear. One
  whole run at ss_cold +0.5 FS: stopped at 108.4 us ('timestep too small' at vinp), 26.6 ns after
  clk's rise in clock 214 (p1's and p1d's rise, the bootstrapped switches' turn-on), after 216677
  iterations (about 1000 a clock). Out, as in round 8 of 2026-12-24.
- **What each block brings to a load (MOS devices in the whole circuit's netlist as mod_dc simulates
  it, counted from a run folder's cells.spice, 2026-12-25):** integ1 95 (drawn, extracted with
  parallel devices merged: two bootsw, sc1, ota1), clkgen 76, comp 29, sc2 28, summer 26, ota2 20,
  bias 15: 289 in all. In round A the tt run took 2385 s of CPU for 1814139 iterations (1.3 ms an
  iteration, seven to eight runs at once). The clock generator is the largest block after the
  drawn integrator; whether it carries more than its function needs is not yet examined.
- **mod_dc at 1.08 V and 125 C (second review, case 2; pending mod_dc_lowv_hot), +0.5 FS:**
  `signoff sim signoff/sim.toml mod_dc --corner ss_cold,ff_hot --samples 0 -j 2 --at temp=125 --at
  vdd=1.08 --at vcm=0.54 --at vrefp=0.79 --at vrefn=0.29`, the committed deck (main) and round A's,
  2026-12-25. ff devices: the committed deck ended, 0.748047, 3167 iterations a clock, 0.350 mW;
  round A's ended, 0.750000, 3165 a clock. ss devices: the committed deck ended, 0.750000, 3380 a
  clock, 0.267 mW; round A's ended, 0.748047, 3378 a clock. No decision against the summer's sign in
  any. The pending row stays: these are private runs, not CI's.
- **Round A landed:** `rshunt=1e12` is on main's deck (benches/mod_dc.sp, the .option line), with the
  review's M5 row and the pending rows naming round A's figures. CI still cuts every whole run, so no
  CI run has shown a whole run end (pending mod_dc rows).
- **Trapezoidal integration with the limiters at three times their frequency (round T, 2026-12-25;
  round A's deck with `method=trap`, the fine limiter at 12 GHz and the medium at 1.5 GHz).** Cost on
  16 clocks at tt (a copy of the run folder of `signoff sim signoff/gridsense.toml mod_dc --corner tt
  --samples 0 -j 1 --at nclk=16`): 25691 iterations (4879 accepted, 1956 rejected points) against
  72170 for round A's deck in the same folder, -64 %; with the limiters at 8 and 1 GHz it stopped at
  4.65 us. Eight whole runs at once (ss_cold at the five inputs, tt at -0.5 and +0.5 FS, ff_hot at
  +0.5 FS): every one stopped ('timestep too small' at vinp), at 9.5 to 85.0 us, after 1100 to 1200
  iterations a clock: five of them 253 to 260 ns into a clock (p1's fall and the decision), three 28
  ns into it (p1's and p1d's rise, the bootstrapped switches' turn-on). Out, as rounds 4, 5 and 8.
- **Trapezoidal integration damped by xmu (round X, 2026-12-25; round A's deck with `method=trap
  xmu=0.3` and the limiters at 12 GHz and 1.5 GHz, or `method=trap xmu=0.2` and the committed 4 GHz
  and 0.5 GHz).** Eight whole runs at once, `signoff sim signoff/sim.toml mod_dc --corner C --samples
  0 -j 1 --at fs_in=X` (ss_cold at -0.25 and +0.25 FS, ff_hot at +0.5 FS, tt at -0.5 FS, for each
  variant), each capped at 45 minutes. xmu 0.2: all four stopped ('timestep too small' at vinp), at
  15.16 us (tt -0.5 FS, 19 ns into clock 24), 21.74 us (ss_cold -0.25, 255 ns into clock 37), 33.46 us
  (ff_hot +0.5, 253 ns into clock 61) and 70.87 us (ss_cold +0.25, 70 ns into clock 138), after 2210
  to 2980 iterations a clock after the ramp. xmu 0.3: ss_cold -0.25 FS stopped at 50.32 us (26 ns into
  clock 96, p1's and p1d's rise) after 2644 iterations a clock; the other three were stopped by hand
  after eight minutes, none stopped by then. The damping gives back most of trap's saving (gear's
  3100 a clock) and the stops stay at the same two events. Out.
- **No fine or medium window with rshunt (round N, 2026-12-25; main's deck of 16a070d with the
  fine and medium limiters set to zero, the ramp window kept; gear, or `method=trap`).** Whether
  rshunt, which let round A's windowed deck end everywhere, also lets the window-less deck end (rounds
  1, 3, 7 and E had stopped without it). Eight whole runs at once (ss_cold -0.5 and +0.1 FS, tt and
  ff_hot +0.5 FS, for each method), `signoff sim signoff/sim.toml mod_dc --corner C --samples 0 -j 1
  --at fs_in=X`: gear stopped at ss_cold -0.5 FS at 6.12 us (256 ns into clock 5, the decision) and
  at tt +0.5 at 47.38 us (20 ns into clock 90, p1's and p1d's rise), 1630 iterations a clock after the ramp there;
  trap stopped at ss_cold -0.5 at 9.53 us (257 ns into clock 12), ff_hot +0.5 at 60.57 us (22 ns into
  clock 117) and ss_cold +0.1 at 54.23 us (27 ns into clock 104), after 870 to 1590 a clock. The other
  three were stopped by hand after about four minutes. rshunt does not stand in for the windows: out.

## The model's figures from one record (CI run of 9c24cef, 2026-12-25)

- **The model's ss_cold figures moved again between CI runs:** in the clean-clone CI run of 9c24cef
  (55 passed, 0 failed, 93.4 minutes) SNDR at ss_cold is 83.7 dB and x2's peak at 0.9 FS 0.5165 V
  (81.7 dB and 0.4797 V in that of e7b0556, 83.6 dB and 0.4597 V in that of 4d96ec1), with no change
  to the model, its benches or the cells; integ1_step at ss_cold 177.413 ns (177.668 and 177.42).
  Examined on the model alone with that run's ss_cold params.txt (Verilator, model/gridsense_model.sv
  through scripts/model_sim.tcl, a private script; records of 2^16 clocks as the model bench runs
  them): tau_ns nudged by -0.004 % to +0.14 % (the last is 177.668 ns's tau) moves SNDR from 83.37 to
  83.91 dB; the noise seed 1 to 6 at the same params gives 83.72, 81.90, 82.50, 81.93, 82.62, 81.55
  dB. So one record's SNDR spreads by about 2 dB with the noise sequence, and any change that moves
  the bit pattern draws another sample from that spread: the moves between CI runs are that spread,
  not a change of the circuit (the next CI run, of c142deb, drew 81.6 dB and 0.5175 V). The row's margin (76 dB) is far larger; the figure in the docs is the
  CI run's record at seed 1, as the bench runs it.
- **x2's peak at 0.9 FS DC is a record's extreme, and at ss_cold it reaches ota2's clipping level.**
  The same records at 0.9 FS DC, seeds 1 to 8, each corner's params.txt of the CI run of 9c24cef: tt
  0.4454 to 0.5205 V, ss_cold 0.4482 to 0.5453 V, ff_hot 0.5129 to 0.5540 V; at ss_cold seeds 2, 4
  and 8 reach the model's clipping level (x2_lim_v 0.5453 V, where ota2's gain falls to 40 dB) for 2,
  2 and 4 clocks; the density is 0.949997 in every record. The pending row said x2 stays inside the
  40 dB range; for ss_cold that holds only for some records. The row stays missed (R9); the lever is
  the loop's scaling (k2 or the summer's x2 weight), not tried.
