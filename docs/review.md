# Review table

Each finding of the design review of the plan (R1 to R10), of the second review (S1, S2) and of the
review of the first landing (L1 to L8), the test
or run that answers it, its result, and the run that made the figure. "signoff run" is
`signoff run signoff/gridsense.toml` (make test); "signoff sim B C" is
`signoff sim signoff/gridsense.toml B --corner C`. The figures below are from `signoff sim` runs of
each bench at tt, ss_cold and ff_hot on 2026-12-23 (first cut, schematic netlists), which the sign-off
run repeats; the second review's cases S1 and S2 are the two cases of that review.

| # | Finding | Test or run | Result | Run |
|---|---|---|---|---|
| R1 | Settling budget does not close | `integ1_step` at every corner, largest step after 32 ordinary clocks, charge-counted; slew and linear parts printed beside settle_ns (rows integ1_settling, ota1_closed_loop_bw) | missed at ss_cold: settle_ns 216.3 with the cascoded bias (225.1 in the first landing); least 119.6 (ff_hot); fcl_mhz >= 15.8 at every corner (pending: integ1_settling) | CI run of 83c1e68 (signoff run, 2026-12-23) |
| R2 | Summing-node switch cuts off in the jump | `sw_ron`: p2 top-plate transmission gate over 0 to 0.7 V (row sw_p2_top_plate, max 1.5 kOhm); `integ1_step` at ss_cold | met: 1097.5 ohm at ss_cold (max over 0 to 0.7 V; tt 266.6, ff_hot 195.2); integ1_step at ss_cold as R1 | signoff sim, every corner |
| R3 | Phase margin only in p2 | `ota1_loop` runs p1 (hold) and p2 (transfer) with their loads, prints each margin; rows ota1_phase_margin (locked, the lower), ota1_pm_hold, ota1_pm_transfer | met: pm_p1_deg 70.9 to 76.2, pm_p2_deg 71.7 to 76.9 (lowest at ff_hot); booster loops 60.6 deg (ota1) and 72.2 deg (ota2) at ff_hot | signoff sim, every corner |
| R4 | No DC operating point in the loop bench | `ota1_loop`: bench-side 1 GOhm paths to vcmx and an ideal CM loop through 1 GOhm; prints out_cm_v and sum_cm_v; `integ1_step` starts from 0 V with a supply ramp and 32 clocks, prints out_cm_v and sum_cm_v before the step | ota1_loop and integ1_step find an operating point at every corner; integ1_step before the step: out_cm_v 0.548 (ss_cold), 0.701 (ff_hot), sum_cm_v 0.264 and 0.350 | signoff sim, every corner |
| R5 | Bias spread | `bias_start` at every corner: ib1, ib2, start-up after 1 us and 1 ms ramps (locked rows bias_startup_fast_ramp, bias_startup_slow_ramp; bias_current) | met: start-up <= 0.309 us after a 1 us ramp (ss_cold) and 0 after a 1 ms ramp (the first landing's 1 ms figure came from a run that repeated the 1 us ramp, L7); ib1 4.52 / 3.08 / 7.23 uA (tt / ss_cold / ff_hot) with the cascoded bias; bias 21.3 uA at tt. Without its start-up devices the cascoded bias starts 10.3 us late after a 1 us ramp at ss_cold (a private run), so the row sees the start-up device | CI run of 83c1e68; ib1 from signoff sim bias_start, every corner |
| R6 | Comparator latch polarity | `comp` is a StrongARM into inverters and a NAND latch (both inputs high hold); `comp_timing`: decision at 1 mV, v held through the reset, dout margin to clk's rise (rows comp_decision, comp_holds, comp_dout_margin) | met: decision 0.56 to 1.57 ns (ss_cold worst), v held 1, dout margin >= 228.3 ns, v valid 12.1 ns before the DAC phase | signoff sim, every corner |
| R7 | Summing nodes "reset in p1" | sc1 resets only the Cs top plates; `mod_dc` prints ota1's summing-node CM minus vcmx (row summing_node_cm) | not measured: mod_dc gives no figure yet (pending); integ1_step shows the summing nodes 0.26 to 0.35 V before the step | signoff sim, every corner |
| R8 | SNDR band counts the window's DC leakage | not built yet: scripts/sndr.tcl and its tests (pending: sndr_script) | open | - |
| R9 | x2 swing has no margin | k2 = 0.4 (Ci2 = 1.0 pF), summer 1 : 8 : 10; `ota2_dc` at ss_cold (row ota2_swing); `mod_dc` prints x1_peak_v and x2_peak_v at +0.5 FS; the model's largest x1 and x2 for the sine and 0.9 FS are not built yet (pending: model) | ota2 gain at +-0.45 V 66.6 dB at ss_cold (met); x1/x2 peaks not measured (mod_dc, pending) | signoff sim, every corner |
| R10 | Missing complements and references | clkgen exports every complement (dacpb, dacnb among them), ota exports cmref; `clkgen_timing` (rows clk_nonoverlap, clk_nonoverlap_complements, clk_delay, clk_dac_break_before_make). The summer's p-to-n short of the plan is gone: first-landing review L2 corrected it (bottom plates to vcmo, top plates to vcmx in p2) | met: tno 5.7 to 7.1 ns, td 2.3 to 2.8 ns, p1 and p2 high >= 230.8 ns, DAC phases break before make; the bench still loads each phase with 150 fF, not the modulator's 0.25 to 0.6 pF (L8, open) | signoff sim, every corner (first landing) |
| S1 | No transistor-level check would notice a dead second integrator (second review, case 1) | `mod_dc` samples u, x1, x2, y and v every clock and checks them against the loop equations (rows loop_x1_equation, loop_x2_equation, loop_summer_equation); tests/test_mod_dc_post.tcl shows that a first-order loop (x2 dead) still gives 0.75 but an x2 error of 1.0 | held for the plan (a first-order loop gives exactly 0.75 at +0.5 FS: shown by tests/test_mod_dc_post.tcl, x2dead_half); the rows exist, mod_dc gives no figure yet (pending) | signoff run; make test |
| S2 | OTA headroom never checked at 1.08 V and 125 C (second review, case 2) | rows ota1_swing_lowv_hot, ota2_swing_lowv_hot, bias_start_lowv_hot at ss and ff devices, 1.08 V, 125 C; mod_dc at that point is not run yet (pending) | held: ota1's gain at +-0.3 V falls to 57.0 dB with ff devices at 1.08 V, 125 C (63.7 with ss); ota2 48.9 dB (met); bias starts (met); mod_dc there not run (pending) | signoff sim, every corner |
| L1 | mod_dc applied half the input | each leg moves fs_in x 0.25 V; the post script prints input_v, the input at the pins averaged over the window (row mod_dc_input, 0.2475 to 0.2525 V); tests/test_mod_dc_deck.tcl evaluates the deck's sources (+0.5 FS gives 0.25 V) and rejects a copy with the old factor (tests/cases/mod_dc_old_input_scale.patch, a deliberate test bug); sim_summary prints both inputs | deck and tests fixed (make test: deck_input_half, deck_old_scale_rejected); input_v not measured in a whole run yet (pending) | make test |
| L2 | The summer's island; the stop at vinp | summer: bottoms to vcmo on p2d, tops to vcmx on p2, inputs while p2d is low, no p-to-n short, no CM hold; u taken from Cs1's bottom plates, not the 5 kOhm node; bootsw held off from ctl alone in the supply ramp, and (third landing) its bottom plate never grounded while the gate is up (the input was shorted to vss at each p1d edge); mod_dc prints y_cm_v (the tops' CM late in p1) | the redesign is in; the stops were located at clock-generator edges crossed by 0.5 to 1.5 ns steps (p1d's fall most often), where ngspice retries from a diverged iterate; 'vinp' is only the first unconverged node of the list. One whole tt run reached its end (second landing); with the third landing's limiters and KLU, 100 clocks ran at tt, ss_cold and ff_hot, but whole runs still stop (ss_cold 128 us, ff_hot 121 us): open, every attempt in docs/failures.md | private `ngspice -b` runs of mod_dc with signoff's corner headers, 2026-12-23 |
| L3 | The comparator decides while the summer's switches open | the summer's input switches open at p2d's rise, long after the decision at p1's fall | in the netlist; decision_errors 1 in the one whole tt run (reltol 1e-4), 11 at reltol 1e-3: not measured in CI (pending: loop_decisions) | private whole run at tt, 2026-12-23 |
| L4 | A run costs 16 to 18 minutes | mod_dc prints cpu_s, points_per_clock, iters_per_point, iters_per_clock from ngspice's rusage; row mod_dc_iterations (395 a clock: 5 minutes at 1.3 ms an iteration); the second integrator's input switches are transmission gates; (third landing) breakpoint-free step limiters in place of the XSPICE guard, whose breakpoints held 240 of 420 points a clock | missed: 2347 iterations a clock at tt (27 minutes; reltol 1e-4), 1029 to 1061 at reltol 1e-3, 2467 to 2569 over 100 clocks with the limiters, 2602 over the whole tt run and about 5000 in the whole runs that stopped; the bench is cut at 6 minutes so CI fits; attempts in docs/failures.md | private whole runs, 2026-12-23 |
| L5 | Small record errors | R10's row corrected; mod_dc's time limit set from the measured cost and CI's 120 minutes (6 minutes, every mod_dc row pending) | done | docs/review.md, signoff/gridsense.toml |
| L6 | The summer's p2 gates load both integrators | the summer's p2 path is gone (L2); ota1_dc and ota2_dc load each OTA with its next stages as gridsense_mod connects them (sc1 or sc2 with its CMFB, integ2's x1 gates and Cs2, the summer's input gates and capacitors, the wires), held in p1, and print loaded_gain_loss_db against a copy without them | no resistive path left: the loads cost ota1 at most 0.16 dB and ota2 0.12 dB (ff_hot); every gain row keeps its verdict; p1 gave the lower gain beside p2 in a trial deck (not kept), so p2's state is not in the benches | signoff sim ota1_dc and ota2_dc at tt, ss_cold, ff_hot, third landing |
| L7 | bias_start never ran its 1 ms ramp | two bias copies on parameter-written supplies, no alter; vdd_500us_v and vdd_end_v printed, 1e6 if either is off; locked rows bias_startup_fast_ramp and bias_startup_slow_ramp | the 1 ms ramp then failed (20 to 53 us: supply sensitivity); with the bias cascoded, start_1us_us <= 0.31 us and start_1ms_us 0 at tt, ss_cold, ff_hot and 1.08 V, 125 C; without the start-up devices a 1 us ramp at ss_cold starts 10.3 us late (a private run) | signoff sim bias_start, every corner |
| L8 | Bench loads differ from the circuit's | not answered in this landing (clkgen_timing, comp_timing, comp_offset, loop_summer_equation) | open (the next issue) | - |

