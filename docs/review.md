# Review table

Each finding of the design review of the plan (R1 to R10) and of the second review (S1, S2), the test
or run that answers it, its result, and the run that made the figure. "signoff run" is
`signoff run signoff/gridsense.toml` (make test); "signoff sim B C" is
`signoff sim signoff/gridsense.toml B --corner C`. Figures below are filled from the runs named.

| # | Finding | Test or run | Result | Run |
|---|---|---|---|---|
| R1 | Settling budget does not close | `integ1_step` at every corner, largest step after 32 ordinary clocks, charge-counted; slew and linear parts printed beside settle_ns (rows integ1_settling, ota1_closed_loop_bw) | RESULT_R1 | signoff run |
| R2 | Summing-node switch cuts off in the jump | `sw_ron`: p2 top-plate transmission gate over 0 to 0.7 V (row sw_p2_top_plate, max 1.5 kOhm); `integ1_step` at ss_cold | RESULT_R2 | signoff run |
| R3 | Phase margin only in p2 | `ota1_loop` runs p1 (hold) and p2 (transfer) with their loads, prints each margin; rows ota1_phase_margin (locked, the lower), ota1_pm_hold, ota1_pm_transfer | RESULT_R3 | signoff run |
| R4 | No DC operating point in the loop bench | `ota1_loop`: bench-side 1 GOhm paths to vcmx and an ideal CM loop through 1 GOhm; prints out_cm_v and sum_cm_v; `integ1_step` starts from 0 V with a supply ramp and 32 clocks, prints out_cm_v and sum_cm_v before the step | RESULT_R4 | signoff run |
| R5 | Bias spread | `bias_start` at every corner: ib1, ib2, start-up after 1 us and 1 ms ramps (rows bias_start_1us, bias_start_1ms, bias_current) | RESULT_R5 | signoff run |
| R6 | Comparator latch polarity | `comp` is a StrongARM into inverters and a NAND latch (both inputs high hold); `comp_timing`: decision at 1 mV, v held through the reset, dout margin to clk's rise (rows comp_decision, comp_holds, comp_dout_margin) | RESULT_R6 | signoff run |
| R7 | Summing nodes "reset in p1" | sc1 resets only the Cs top plates; `mod_dc` prints ota1's summing-node CM minus vcmx (row summing_node_cm) | RESULT_R7 | signoff run |
| R8 | SNDR band counts the window's DC leakage | not built yet: scripts/sndr.tcl and its tests (pending: sndr_script) | open | - |
| R9 | x2 swing has no margin | k2 = 0.4 (Ci2 = 1.0 pF), summer 1 : 8 : 10; `ota2_dc` at ss_cold (row ota2_swing); `mod_dc` prints x1_peak_v and x2_peak_v at +0.5 FS; the model's largest x1 and x2 for the sine and 0.9 FS are not built yet (pending: model) | RESULT_R9 | signoff run |
| R10 | Missing complements and references | clkgen exports every complement (dacpb, dacnb among them), ota exports cmref, the summer shorts its bottom plates p to n in p2; `clkgen_timing` (rows clk_nonoverlap, clk_delay, clk_dac_break_before_make) | RESULT_R10 | signoff run |
| S1 | No transistor-level check would notice a dead second integrator (second review, case 1) | `mod_dc` samples u, x1, x2, y and v every clock and checks them against the loop equations (rows loop_x1_equation, loop_x2_equation, loop_summer_equation); tests/test_mod_dc_post.tcl shows that a first-order loop (x2 dead) still gives 0.75 but an x2 error of 1.0 | RESULT_S1 | signoff run; make test |
| S2 | OTA headroom never checked at 1.08 V and 125 C (second review, case 2) | rows ota1_swing_lowv_hot, ota2_swing_lowv_hot, bias_start_lowv_hot at ss and ff devices, 1.08 V, 125 C; mod_dc at that point is not run yet (pending) | RESULT_S2 | signoff run |
