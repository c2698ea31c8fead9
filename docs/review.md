# Review table

Each finding of the design review of the plan (R1 to R10), of the second review (S1, S2) and of the
review of the first landing (L1 to L8), the test
or run that answers it, its result, and the run that made the figure. "signoff run" is
`signoff run signoff/gridsense.toml` (make test); "signoff sim B C" is
`signoff sim signoff/gridsense.toml B --corner C`. The figures below are from `signoff sim` runs of
each bench at tt, ss_cold and ff_hot on 2026-12-23 and 2026-12-24 (schematic netlists unless a row
says extracted), which the sign-off run repeats, and from private whole runs of mod_dc where a row
says so; the second review's cases S1 and S2 are the two cases of that review.

| # | Finding | Test or run | Result | Run |
|---|---|---|---|---|
| R1 | Settling budget does not close | `integ1_step` at every corner, largest step after 32 ordinary clocks, charge-counted; slew and linear parts printed beside settle_ns (rows integ1_settling, ota1_closed_loop_bw) | met on the schematic: settle_ns 122.5 (tt), 149.5 (ss_cold), 105.5 (ff_hot) with the fourth landing's ota1 (top sources 9 units against the tail's 7 a side, input pair's bulk on vdd: the steered side's cascode no longer cuts off; 216.5 before); fcl_mhz >= 15.75; on the drawn, extracted first integrator 143.1 ns at tt, while the ss_cold and ff_hot runs stop at the first clock edge (pending: integ1_settling_extracted) | signoff sim integ1_step and ota1_loop, every corner, fourth landing; signoff sim signoff/integ1.toml integ1_step --corner tt |
| R2 | Summing-node switch cuts off in the jump | `sw_ron`: p2 top-plate transmission gate over 0 to 0.7 V (row sw_p2_top_plate, max 1.5 kOhm); `integ1_step` at ss_cold | met: 1097.5 ohm at ss_cold (max over 0 to 0.7 V; tt 266.6, ff_hot 195.2); integ1_step at ss_cold as R1 | signoff sim, every corner |
| R3 | Phase margin only in p2 | `ota1_loop` runs p1 (hold) and p2 (transfer) with their loads, prints each margin; rows ota1_phase_margin (locked, the lower), ota1_pm_hold, ota1_pm_transfer | met: pm_p1_deg 70.9 to 76.2, pm_p2_deg 71.7 to 76.9 (lowest at ff_hot); booster loops 60.6 deg (ota1) and 72.2 deg (ota2) at ff_hot | signoff sim, every corner |
| R4 | No DC operating point in the loop bench | `ota1_loop`: bench-side 1 GOhm paths to vcmx and an ideal CM loop through 1 GOhm; prints out_cm_v and sum_cm_v; `integ1_step` starts from 0 V with a supply ramp and 32 clocks, prints out_cm_v and sum_cm_v before the step | ota1_loop and integ1_step find an operating point at every corner; integ1_step before the step: out_cm_v 0.548 (ss_cold), 0.701 (ff_hot), sum_cm_v 0.264 and 0.350 | signoff sim, every corner |
| R5 | Bias spread | `bias_start` at every corner: ib1, ib2, start-up after 1 us and 1 ms ramps (locked rows bias_startup_fast_ramp, bias_startup_slow_ramp; bias_current) | met: start-up <= 0.309 us after a 1 us ramp (ss_cold) and 0 after a 1 ms ramp (the first landing's 1 ms figure came from a run that repeated the 1 us ramp, L7); ib1 4.52 / 3.08 / 7.23 uA (tt / ss_cold / ff_hot) with the cascoded bias; bias 21.3 uA at tt (CI run of 83c1e68), 26.2 uA with the stiffer CM divider of issue 13 (`signoff sim signoff/gridsense.toml bias_start --corner tt`, 2026-12-24 late). Without its start-up devices the cascoded bias starts 10.3 us late after a 1 us ramp at ss_cold (a private run), so the row sees the start-up device | CI run of 83c1e68; ib1 from signoff sim bias_start, every corner |
| R6 | Comparator latch polarity | `comp` is a StrongARM into inverters and a NAND latch (both inputs high hold); `comp_timing`: decision at 1 mV, v held through the reset, dout margin to clk's rise (rows comp_decision, comp_holds, comp_dout_margin) | met: decision 0.56 to 1.57 ns (ss_cold worst), v held 1, dout margin >= 228.3 ns, v valid 12.1 ns before the DAC phase | signoff sim, every corner |
| R7 | Summing nodes "reset in p1" | sc1 resets only the Cs top plates; `mod_dc` prints ota1's summing-node CM minus vcmx (row summing_node_cm) | within the row in ten whole runs: 7.2 mV (tt), 3.9 (ss_cold), 13.7 (ff_hot), 6.9 to 7.3 (mismatch samples 1 to 7) against +-30 mV; not measured in CI (pending) | private whole runs of mod_dc, fourth landing |
| R8 | SNDR band counts the window's DC leakage | scripts/sndr.tcl counts noise and tones from bin 4 (bins 0 to 3 hold the 4-term Blackman-Harris window's DC leakage) to 8 kHz, signal +-3 bins; tests/test_sndr.tcl group known: a sine with a DC offset of 0.2 FS reads the SNDR of the same record without it within 0.01 dB (four seeds); group comb: tones centred on every bin from 4 to 259, seven offsets, idle and with a signal, each summed noise equal to the bins its noise set holds within 1e-4 dB; planted faults sndr_doubled_bin and sndr_missing_bin are caught by the comb group | closed | `tclsh tests/test_sndr.tcl` (2026-12-24, all groups pass) |
| R9 | x2 swing has no margin | k2 = 0.4 (Ci2 = 1.0 pF), summer 1 : 8 : 10; `ota2_dc` at ss_cold (row ota2_swing); `mod_dc` prints x1_peak_v and x2_peak_v at +0.5 FS; the model (bench model) prints the largest x1 and x2 for the -6 dBFS sine and at 0.9 FS DC (rows x1_swing_sine, x2_swing_sine, x2_swing_0p9fs) | ota2 gain at +-0.45 V 65.4 dB at ss_cold (met); at +0.5 FS x2 peaks at 0.081 to 0.139 V differential in ten whole runs (fourth landing); model, -6 dBFS sine: x1 0.2245 to 0.2274 V, x2 0.1887 to 0.1986 V (met); model, 0.9 FS DC: x2 0.5121 V at tt, 0.5139 at ss_cold, 0.5511 at ff_hot, past +-0.45 V (open: x2_swing_0p9fs pending), inside the 40 dB range (0.545 V at ss_cold), density 0.9500; later (CI run of 9c24cef) x2 0.4826 / 0.5165 / 0.5129 V, and at ss_cold three of eight noise seeds reach the 40 dB limit for 2 to 4 clocks (docs/failures.md, "The model's figures from one record") | signoff sim ota2_dc and model, every corner, 2026-12-24 |
| R10 | Missing complements and references | clkgen exports every complement (dacpb, dacnb among them), ota exports cmref; `clkgen_timing` (rows clk_nonoverlap, clk_nonoverlap_complements, clk_delay, clk_dac_break_before_make), with the modulator's gate loads on each phase since L8. The summer's p-to-n short of the plan is gone: first-landing review L2 corrected it (bottom plates to vcmo, top plates to vcmx in p2) | met: tno 5.63 to 6.97 ns, complements 5.48 to 6.77 ns, td 2.32 to 2.78 ns, p1 and p2 high >= 230.97 ns, DAC phases break before make (251.97 ns gap) | signoff sim clkgen_timing, every corner, fourth landing |
| S1 | No transistor-level check would notice a dead second integrator (second review, case 1) | `mod_dc` samples u, x1, x2, y and v every clock and checks them against the loop equations (rows loop_x1_equation, loop_x2_equation, loop_summer_equation); tests/test_mod_dc_post.tcl shows that a first-order loop (x2 dead) still gives 0.75 but an x2 error of 1.0 | held for the plan (a first-order loop gives exactly 0.75 at +0.5 FS: shown by tests/test_mod_dc_post.tcl, x2dead_half); the rows exist, mod_dc gives no figure yet (pending) | signoff run; make test |
| S2 | OTA headroom never checked at 1.08 V and 125 C (second review, case 2) | rows ota1_swing_lowv_hot, ota2_swing_lowv_hot, bias_start_lowv_hot at ss and ff devices, 1.08 V, 125 C; mod_dc at that point runs privately only (pending mod_dc_lowv_hot) | held: ota1's gain at +-0.3 V falls to 57.0 dB with ff devices at 1.08 V, 125 C (63.7 with ss); ota2 48.9 dB (met); bias starts (met); mod_dc there, +0.5 FS, committed deck: 0.750000 with ss and 0.748047 with ff devices, both ended (private whole runs, `signoff sim signoff/sim.toml mod_dc --corner ss_cold,ff_hot --at temp=125 --at vdd=1.08 ...`, 2026-12-25; not in CI, pending) | signoff sim, every corner |
| L1 | mod_dc applied half the input | each leg moves fs_in x 0.25 V; the post script prints input_v, the input at the pins averaged over the window (row mod_dc_input, 0.2475 to 0.2525 V); tests/test_mod_dc_deck.tcl evaluates the deck's sources (+0.5 FS gives 0.25 V) and rejects a copy with the old factor (tests/cases/mod_dc_old_input_scale.patch, a deliberate test bug); sim_summary prints both inputs | deck and tests fixed (make test: deck_input_half, deck_old_scale_rejected); input_v not measured in a whole run yet (pending) | make test |
| L2 | The summer's island; the stop at vinp | summer: bottoms to vcmo on p2d, tops to vcmx on p2, inputs while p2d is low, no p-to-n short, no CM hold; u taken from Cs1's bottom plates; bootsw held off from ctl alone in the supply ramp and its bottom plate never grounded while the gate is up (third landing); (fourth landing) mod_dc's step windows keep every step from crossing a clock-generator edge: fine over the decision and p1d's edges, medium over p1's, p2's and p2d's delay nodes and after each p1 edge, and through the supply ramp | designed out in ten whole runs: tt, ss_cold, ff_hot and mismatch samples 1 to 7 all reached their end (ones density 0.7480 to 0.7520) (the third landing's stopped at p1's rise, which no window covered, and with 0.15 ns steps over p1d's edges four of five still stopped); each failed step is fatal because ngspice restarts the PSP devices from the failed iterate (docs/failures.md, "Fourth landing") | private `ngspice -b` whole runs of mod_dc with signoff's corner headers, fourth landing |
| L3 | The comparator decides while the summer's switches open | the summer's input switches open at p2d's rise, long after the decision at p1's fall | 0 decisions against the summer (beyond +-30 mV) in each of the ten whole runs; not measured in CI (pending: loop_decisions) | private whole runs of mod_dc, fourth landing |
| L4 | A run costs 16 to 18 minutes | mod_dc prints cpu_s, points_per_clock, iters_per_point, iters_per_clock from ngspice's rusage; row mod_dc_iterations (395 a clock: 5 minutes at 1.3 ms an iteration); the second integrator's input switches are transmission gates; breakpoint-free step limiters in place of the XSPICE guard (third landing) | missed after the recorded attempts (docs/failures.md: "mod_dc's cost", "Third landing", "Fourth landing"): the runs that end cost 3062 to 3165 iterations and 653 to 663 points a clock, about 40 minutes each on a loaded machine; the cheaper settings stopped or decided wrong. 33 runs cannot fit CI's 120 minutes on 8 cores, so the bench is cut at 6 minutes and every mod_dc row is pending. (The third landing's 'about 5000 in the runs that stopped' was a miscount: 2634 to 2737.) | private whole runs, fourth landing |
| L5 | Small record errors | R10's row corrected; mod_dc's time limit set from the measured cost and CI's 120 minutes (6 minutes, every mod_dc row pending) | done | docs/review.md, signoff/gridsense.toml |
| L6 | The summer's p2 gates load both integrators | the summer's p2 path is gone (L2); ota1_dc and ota2_dc load each OTA with its next stages as gridsense_mod connects them (sc1 or sc2 with its CMFB, integ2's x1 gates and Cs2, the summer's input gates and capacitors, the wires), held in p1, and print loaded_gain_loss_db against a copy without them | no resistive path left: the loads cost ota1 at most 0.16 dB and ota2 0.12 dB (ff_hot); every gain row keeps its verdict; p1 gave the lower gain beside p2 in a trial deck (not kept), so p2's state is not in the benches | signoff sim ota1_dc and ota2_dc at tt, ss_cold, ff_hot, third landing |
| L7 | bias_start never ran its 1 ms ramp | two bias copies on parameter-written supplies, no alter; vdd_500us_v and vdd_end_v printed, 1e6 if either is off; locked rows bias_startup_fast_ramp and bias_startup_slow_ramp | the 1 ms ramp then failed (20 to 53 us: supply sensitivity); with the bias cascoded, start_1us_us <= 0.31 us and start_1ms_us 0 at tt, ss_cold, ff_hot and 1.08 V, 125 C; without the start-up devices a 1 us ramp at ss_cold starts 10.3 us late (a private run) | signoff sim bias_start, every corner |
| L8 | Bench loads differ from the circuit's | `clkgen_timing` carries kit-device copies of every gate on each phase (p2 170 to 225 fF, p1 86 fF; the review's 0.55 to 0.6 pF was about three times high) and prints each edge; `comp_timing` counts the kick at reset (kickback_reset_mv) and steps finely over the decision and reset; `comp_offset` decides under a fine step; `summer_gain` measures the summer's attenuation and weights with the comparator's load, and loop_summer_equation compares y with that attenuation (max 0.015) | met: slowest edge 0.52 ns (p2b, ss_cold), within 10 % of the whole circuit's; kickback 3.67 to 3.80 mV (reset part 2.39 to 2.42); comparator sigma 5.91 mV at tt; summer a = 0.944 / 0.950 / 0.938, weights 7.999 and 9.999; y against a at most 0.0071 in the ten whole runs, a 5 % weight error reads at least 0.0196 (tests). comp_offset_budget misses at ff_hot, 3 sigma 33.2 mV (pending: comp_offset_ff_hot) | signoff sim clkgen_timing, comp_timing, comp_offset, summer_gain, every corner, fourth landing; make test |

## Issue 6: crossings, planted faults, the drawn first integrator

**Crossings (issue 6 item 10)**, once, outside CI, each block's shortest bench in four cases:
(A) ss_cold as it is (ss, 1.08 V, -40 C, wcs passives); (B) ff devices at 1.08 V, 125 C, bcs passives,
with vcm, vrefp, vrefn following the supply; (C) ss devices with bcs resistors and capacitors, 1.08 V,
-40 C; (D) ff devices with wcs resistors and capacitors, 1.32 V, 125 C. A and B are `signoff sim
signoff/gridsense.toml BENCH --corner ss_cold` and `--corner ff_hot --at vdd=1.08 --at temp=125` (with
the parameters the deck reads); C and D are the decks signoff wrote for ss_cold and ff_hot with the
kit's res and cap .lib lines changed, run by `ngspice -b` with signoff's start-up file. The commands:
`tclsh scripts/crossings.tcl /tmp/h8 ota1_dc ota2_dc integ1_step sw_ron comp_timing clkgen_timing
bias_start` (2026-12-24, fourth landing's cells; helper-run, one ngspice at a time, about 45 minutes).

| Block (bench) | A | B | C | D | Verdict |
|---|---|---|---|---|---|
| ota1 (ota1_dc): gain, gain at +-0.3 V, ring | 78.1 dB, 76.0 dB, 0.20 mV | 66.9 dB, **55.2 dB**, 0.24 mV | 77.2, 74.3 dB, 0.20 mV | 70.1, 69.0 dB, 0.27 mV | B misses ota1_swing_lowv_hot and ota1_gain_swing there (pending) |
| ota2 (ota2_dc): gain, gain at +-0.45 V, booster margin | 71.9 dB, 65.4 dB, 78.8 deg | 56.2, 48.8 dB, 72.7 deg | 71.2, 62.8 dB, 73.1 deg | 57.3, 56.3 dB, 74.9 deg | met; ring2_mv about 0.01 mV at ff devices, now as_printed |
| sc1/integ1 (integ1_step): settle_ns | 149.5 | 109.5 | 117.4 | 129.1 | met |
| switches (sw_ron): p2 top plate, boot flatness, boot settling, boot VGS | 1097.6 ohm, 5.96 %, 104.7 ns, 1.011 V | 271.3, 12.77 %, 109.3 ns, 0.991 V | 1097.6, 6.24 %, 104.9 ns, 0.993 V | 195.2, 9.06 %, 107.1 ns, 1.215 V | met (D raises the main switch's stress: 1.215 V against 1.189 at ff_hot) |
| comp (comp_timing): decision, dout margin, kickback | 1.602 ns, 228.4 ns, 3.80 mV | 0.796, 230.9 ns, 3.53 mV | 1.598, 229.9 ns, 3.81 mV | 0.554, 232.7 ns, 3.67 mV | met |
| clkgen (clkgen_timing): tno, td, phase width | 6.97, 2.78, 231.0 ns | 7.00, 2.97, 231.5 ns | 6.34, 2.49, 232.3 ns | 6.22, 2.71, 232.9 ns | met |
| bias (bias_start): start-up 1 us / 1 ms ramp, ib1 | 0.309 / 0 us, 3.08 uA | 0 / 0 us, 7.13 uA | 0.301 / 0 us, 3.85 uA | 0 / 0 us, 5.82 uA | met |

Every run converged, with sane operating points. Kept from the crossings: the project's low-supply hot
rows now set vcm (and vrefp, vrefn where the deck reads them) with the supply; the passive crossings
met every row and stay in this table, not as corners (a corner would apply to every row, mod_dc too).

**Planted faults.** Issue 6 item 11: `tests/cases/faults/clkgen_short_delay_units.patch` (branch 2's
delay-unit slow inverters at minimum length), aimed at clk_nonoverlap (tno 1.656 ns at ss_cold, 0.681
at ff_hot in runs of a patched copy); the suggested fault, one delay unit dropped, was not caught (tno
3.108 ns at ff_hot against 3 ns) and is recorded in docs/failures.md. Item 14:
`tests/cases/faults/integ1_mim_missing_topvia.patch` (a MIM top plate's TopVia1 left out in
layout/integ1.tcl), caught by lvs:bootsw (`signoff run signoff/integ1.toml --only faults`, helper run).

**The drawn first integrator (items 12 to 15).** layout/integ1.tcl draws bootsw, sc1 and ota1 from the
kit's generators: ota1's input pair ABBA/BAAB in two rows with dummies, the sinks in palindromic rows on
one centroid, the cascodes and sources interdigitated; Cs1 and Ci1 as 1 pF units in a 7 x 6 common-centroid
array with a ring of 22 dummies. `signoff run signoff/integ1.toml --only lock,drc,lvs,pex`: zero DRC
errors, LVS match for all three (bootsw 21 devices, sc1 50, ota1 27), extracted wiring 124.1, 1243.5
and 4671.6 fF. integ1_settling_extracted: 143.1 ns at tt (`signoff sim signoff/integ1.toml integ1_step
--corner tt`, and the clean-clone CI run of 05295b7); at ss_cold and ff_hot the extracted run stops at the
first clock edge, and the row counts as held on the schematic while bias and clkgen have no layout
(pending). gridsense.toml still
judges these cells on their schematics (pending: gridsense_extracted_leaves).


## Issue 7 and the review of the fourth landing (M1 to M5)

**Issue 7.** The real-number model (model/gridsense_model.sv) takes every parameter from the block
benches at its corner (scripts/model_params.tcl: ota1_dc, ota2_dc, integ1_step, clkgen_timing,
summer_gain, noise); `signoff sim signoff/gridsense.toml model --corner C` (2026-12-24): SNDR 82.2 dB
at tt, 82.7 at ss_cold, 80.8 at ff_hot; idle tone -100.4, -100.1, -98.0 dBFS. Its planted fault
(model_summer_x1_half) reads 43.1, 39.0, 42.9 dB on a patched copy. The sinc3: `signoff sim
signoff/gridsense.toml sinc3_tb|sinc3_reset|flow --corner tt` (2026-12-24): DC gain error 1 LSB (the
saturation at full scale), null residue 0 LSB, 0 failures, 0 unknown outputs, 0 routing violations,
setup slack 211.163 ns (slow), hold slack 0.122 ns (fast), 5 % derate. model_match is built; in CI
it is cut with mod_dc's whole runs (M1).

| # | Finding | Test or run | Result | Run |
|---|---|---|---|---|
| M1 | A whole run costs about 40 minutes | mod_dc prints iters_per_clock and rejected_share; rounds of whole runs of step-control and design variants (docs/failures.md, "Issue 12", rounds 1 to 8); the run's time measured by part (`rusage all`) | open: the committed deck stays at 3123 to 3136 iterations a clock, rejected_share 0.299 (five whole runs at tt). 90 % of a run's time is the devices' load, 1.72 ms an iteration, so 10 minutes needs about 800 iterations a clock; every variant below 3000 a clock stopped (no windows with gear, about 1600 a clock; trap with or without the windows, 810 to 970); each stop is a NaN solution from which every retry starts (round 7). The step control alone does not reach the target; fewer devices and events a clock are the levers left. On the drawn first integrator (issue 13): 3101.5 iterations a clock at tt and 3077 to 3082 at ss_cold, rejected_share 0.298 to 0.299, about 3000 s of CPU a run (`signoff sim signoff/sim.toml mod_dc --corner C --samples 0 -j 1`, 2026-12-24 late) | private whole runs, `ngspice -b` under signoff's corner header, 2026-12-24 (rounds 7 and 8 in the evening) |
| M2 | ota1's SC-CMFB start-up | benches/startup.sp: bias, clkgen, the drawn integ1 and integ2 in three copies (benign; outputs at 0 V with cmfb and the booster gates at VDD; the reverse), the clock running through a 1 us supply ramp; project rows ota1_startup and ota2_startup (at most 32 clocks until the output CM stays within 20 mV of the benign level). Fixes: SC-CMFB refresh caps 0.05 -> 0.2 pF, and the bias cell's CM divider 3x stiffer, whose vcmx and vcmo the start-up charge had pushed away (docs/failures.md, "Issue 13: start-up") | answered for the 1 us ramp: ota1 26 / 31 / 22 clocks, ota2 24 / 29 / 23 at tt / ss_cold / ff_hot (36 and 35 at tt before the divider); the 1 ms ramp is not run (pending startup_1ms_ramp: 2048 clocks a start). The ic1 start is the second DC state found in the fourth landing with wider PMOS units (booster off, gp at VDD, outputs near 0 V): the committed ota1, drawn, leaves it within the same clocks | `signoff sim signoff/gridsense.toml startup --corner C -j 1`, 2026-12-24 (late); the same figures in the clean-clone CI run of e7b0556 |
| M3 | The extracted settling row is not the drawn integrator | layout/integ1.tcl draws the integ1 top cell (two bootsw, sc1, ota1 placed and wired, a second Magic run on the leaves' GDS); signoff/integ1.toml judges it whole (DRC, LVS, pex) and simulates every drawn cell from Magic's extraction with parallel devices merged (layout/extract.tcl); the settling benches hold only drawn cells and drive the phases and the bias as clkgen and bias present them (benches/integ1_drive.inc): integ1_top_step holds the top cell (project row integ1_settling_top), integ1_step the drawn leaves with the 20 fF wiring estimates (the locked row names cell sc1, which a bench with the flat top cell does not hold: pending 'tool:' row integ1_settling_whole_locked); a planted assembly fault (ota1's inputs crossed in the top cell) for LVS; signoff/gridsense.toml simulates the drawn integ1 in every bench that holds it | answered: zero DRC errors and an LVS match for bootsw, sc1, ota1 and integ1 (0.227 mm2); settling on the top cell 147.189 ns at tt, 181.175 at ss_cold, 132.043 at ff_hot, on the leaves 145.34, 177.399, 130.867 (the bench's divider at the bias cell's new 13.5 kOhm units, and its first p1 edge 1.3 ns off ngspice's grid of maximum steps, after CI runs of 4d96ec1 and 17aabf2 stopped the runs at ss_cold on that edge: docs/failures.md, "Issue 13: the settling runs at ss_cold in CI") | DRC, LVS, pex, the planted faults and both settling rows from the clean-clone CI run of e7b0556 (2026-12-25: 55 passed, 0 failed; signoff/integ1.toml SIGNOFF PASS) |
| M4 | Records and misses kept as notes | the model's R9 figures are rows (x1_swing_sine, x2_swing_sine, x2_swing_0p9fs); bootsw's stress is the row sw_boot_stress_all (every device's largest gate-source and gate-drain voltage in sw_ron); the comparator's budget at every corner is the row comp_offset_budget_corners | partly answered: sw_boot_stress_all on the drawn bootsw's extraction missed at tt (1.359 V) and ff_hot (1.465), met at ss_cold (1.265), worst at the delay chain's cdl (CI run of e7b0556); on the schematic 1.411, 1.382, 1.451 V at Xpgon, where Cb's bottom plate dips below vss at turn-on (2026-12-24 evening); comp_offset_budget_corners met at ss_cold (9.53 mV), missed at ff_hot (33.2 mV, fourth landing), both at a fixed 0.30 V input CM; at the summer's CM (vcmx = VDD/4, the benches since 2026-12-25) 10.59 mV at ss_cold, 18.05 at tt, 30.6 at ff_hot, still missed; both pending. Tried: bootsw with a second NMOS from bb to the input (1.339 V at tt, worst moved to the NOR; not taken, bootsw is drawn); the comparator's cross-coupled pairs at 4x area (an SR latch held at mid-rail, rejected), its tail switch halved (28.3 mV at ff_hot, kickback 4.90 of 5 mV at ss_cold; still missed, not taken) and quartered (kickback 6.33 mV, rejected), docs/failures.md "Issue 13" | `signoff sim signoff/gridsense.toml sw_ron --corner C` and `comp_offset --corner ss_cold --samples 30`, 2026-12-24 evening; the attempts on scratch copies with `comp_offset --corner ff_hot --samples 30` and `comp_timing --corner ss_cold`, 2026-12-24 late; at the summer's CM `comp_offset --corner C --samples 30 -j 8` and `comp_timing --corner C`, 2026-12-25, and the clean-clone CI run of c142deb (the same figures) |
| M5 | The whole run ends only where it was tuned | the committed deck at tt at model_match's five inputs: every run ended (0.248047 to 0.750000, no decision error; the model within 0.00195); on the drawn first integrator (issue 13) at ss_cold: -0.5, -0.25, +0.1, +0.25 FS ended (0.250000, 0.375000, 0.548828, 0.625000), +0.5 FS stopped at 170.4 us at vinp; tt +0.5 FS ended (0.751953). Then round A (issue 12): the same deck with rshunt 1 TOhm on its .option line, fifteen whole runs: the five inputs at tt and at ss_cold, +0.5 FS at ff_hot, the nominal tt again and mismatch samples 1 to 3 at tt | answered for that set, not in CI: with rshunt every one of the fifteen ended (ss_cold 0.251953, 0.375000, 0.548828, 0.625000, 0.751953; tt 0.248047, 0.376953, 0.550781, 0.626953, 0.751953; ff_hot 0.750000; samples 0.751953 each), no decision against the summer's sign, the model within 0.00195 at tt and ss_cold; rshunt is on main's deck. CI still cuts every whole run (M1), so no CI run has shown it; why rshunt helps is not shown | private whole runs, 2026-12-24; on the drawn integrator `signoff sim signoff/sim.toml mod_dc --corner C --samples 0 -j 1 --at fs_in=X`, 2026-12-24 late; round A the same command on the deck with rshunt, 2026-12-25 (docs/failures.md, "Issue 12: rounds of 2026-12-25") |
