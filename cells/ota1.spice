* ota1: fully differential folded-cascode OTA with regulated (gain-boosted) NMOS cascodes, PMOS input;
* the first integrator's OTA of gridsense_modulator.
* outp - outn = +A (inp - inn). cmfb drives a 1/4 share of the NMOS folding sinks (raising it lowers the
* output CM); the other 3/4 are gated by cmref, the diode-connected replica of both sink parts at their
* nominal density (its noise is common to both sides). cmfb's load is the two share gates, 1.6 pF with 30
* fingers (an .ac at tt), about 1.8 pF with the 34 of now (scaled, not re-run); the share gives the CM loop a
* range of about +-25 % of the sink current. cmref: about 33 kOhm at
* 1 kHz, decoupled by the main sinks' gates (tens of pF).
* ib: the bias cell sinks 4.5 uA at tt out of this pin into a diode-connected PMOS (one unit at 20u/8u).
* Currents at tt (ib1 4.52 uA): tail 14 units 63, top sources 2 x 9 units 81, boosters 2 x 2.7, replicas
* 1.9 + 1.75, ib 4.5: 156.5 uA (ota1_dc at tt). The current follows the bias: 106.1 uA at ss_cold (ib1
* 3.08 uA), 250.6 uA at ff_hot (ib1 7.23 uA).
* Large steps (the transfer's input jump, integ1_step): the pair is fully steered for about 20 ns. Two
* things keep the NMOS cascode on there, and with it the booster out of its rail: the top sources carry
* 2 units more than the tail's half (the cascode keeps 2 units), and the pair's bulk is on vdd, so the
* off device's gate capacitance no longer pumps charge through the tail into the fold node. Before, the
* booster drove its gate to 0 V and recovered at 1.7 uA into its 0.3 pF in about 120 ns at ss_cold
* (integ1_step 216.5 ns, ota1_dc ring 1.21 mV); now 149.5 ns and 0.20 mV there.
* The input pair's gate capacitance, about 11 pF a side, sits on the summing nodes: beta is about 0.38 in p2
* (loop gain over A0 in ota1_loop), the price of a 1/f noise of about 4 uVrms in the band.
* Why boosted: the kit's sg13_lv NMOS reaches gm/gds of only 25 to 45, so a plain NMOS cascode over the
* sinks gives about 52 dB; a one-transistor booster per side adds about 25x.
* Noise (1/f dominates the 8 kHz band; the kit's PMOS 1/f is about twice the NMOS's per area): large
* gate areas and low gm in the sinks and top sources, whose noise reaches the input as (gm/gm_pair)^2.
.subckt ota1 inp inn outp outn cmfb cmref ib vdd vss
* ---- PMOS current sources, all L = 8u at one density (4.5 uA per 20u/8u at tt, Vov about 0.25 V) ----
XMb   ib   ib   vdd vdd sg13_lv_pmos w=20u l=8u           ; diode of the ib input, 1 unit (4.5 uA at tt)
XMt   tail ib   vdd vdd sg13_lv_pmos w=280u l=8u ng=14    ; tail 14 units = 63 uA at tt: slew current 32 uA a side at tt, 21.5 at ss_cold; the architecture's 30 would take about 20 units, past the 160 uA budget
XMtp  ap   ib   vdd vdd sg13_lv_pmos w=180u l=8u ng=9     ; top source outp side, 9 units: 2 units above the tail's half, so a fully
*                                                           steered pair leaves the NMOS cascode on (slow booster recovery below); 1440 um2 for 1/f noise
XMtn  an   ib   vdd vdd sg13_lv_pmos w=180u l=8u ng=9     ; matched to XMtp
* ---- input pair: 1600 um2 each for 1/f noise, weak inversion for headroom at vcmx = 0.3 V ----
XM1   fn   inp  tail vdd sg13_lv_pmos w=800u l=2u ng=80   ; inp side, drains into the outn fold (inp up lowers outn); bulk on vdd, not the tail:
*                                                           with the bulk on the tail, the off device's gate-bulk capacitance (most of its 11 pF in weak inversion)
*                                                           was charged through the on device into the fold node at each transfer's input jump
XM2   fp   inn  tail vdd sg13_lv_pmos w=800u l=2u ng=80   ; inn side, matched to XM1
* ---- NMOS folding sinks, 16 units a side (7 of the pair, 9 of the top source): 3/4 on cmref (long, 1/f), 1/4 on cmfb ----
XMsp  fp   cmref vss vss sg13_lv_nmos w=272u l=12u ng=34  ; main sink part, Vov about 0.15 V, 3264 um2 for 1/f noise; 8u fingers like its replica;
*                                                           34 fingers for 16 units: the finger current of the former 30 for 14 units, within 1 %
XMsn  fn   cmref vss vss sg13_lv_nmos w=272u l=12u ng=34  ; matched to XMsp
XMfp  fp   cmfb vss vss sg13_lv_nmos w=36.27u l=4u ng=34  ; CMFB share of the sink, about 1/4 of its current; fingers like its replica
XMfn  fn   cmfb vss vss sg13_lv_nmos w=36.27u l=4u ng=34  ; matched
* ---- regulated NMOS cascodes ----
XMcnp outp gp   fp  vss sg13_lv_nmos w=20u l=0.5u ng=4    ; NMOS cascode 9 units, 2 with the pair fully steered; short and narrow: small gate load for its booster, Vdsat about 0.1 V
XMcnn outn gn   fn  vss sg13_lv_nmos w=20u l=0.5u ng=4    ; matched
XMgp  gp   fp   vss vss sg13_lv_nmos w=8u l=4u            ; booster, 3 uA: holds fp at its Vgs; sized between sink saturation at ff_hot and output swing at ss_cold
XMgn  gn   fn   vss vss sg13_lv_nmos w=8u l=4u            ; matched
XMlp  gp   ib   vdd vdd sg13_lv_pmos w=12u l=8u            ; booster load 0.6 unit = 2.7 uA at tt
XMln  gn   ib   vdd vdd sg13_lv_pmos w=12u l=8u            ; matched
* booster compensation (uncompensated, the booster loop crossed near 117 MHz with -6 deg at tt and oscillated
* near 85 MHz in the modulator: gp's pole alone was far too high): 0.2 pF in series with 6 kOhm from gp to vss.
* The cap puts the booster loop's crossover at 20 to 25 MHz over the corners (above p2's closed-loop bandwidth,
* 15 to 18 MHz at tt and ss_cold, and below fp's pole near 130 MHz); the resistor's zero (130 MHz) gives back
* phase, and its plateau (gm_booster x 6 kOhm, about 0.5 at tt by hand) keeps the loop gain below 1 above it.
* Margin 74.2 deg at tt, 77.5 at ss_cold, 61.3 at ff_hot (ota1_loop, this sizing). No DC path: the gain figures are unchanged.
XRzp  gp   zp   vss rppd w=1u l=23u                        ; 6 kOhm lead zero in series with XCgp; 1u wide for matching
XRzn  gn   zn   vss rppd w=1u l=23u                        ; matched
XCgp  zp   vss  cap_cmim w=11.5u l=11.5u                   ; 0.2 pF booster compensation; bottom plate (MINUS) on vss, top plate on zp
XCgn  zn   vss  cap_cmim w=11.5u l=11.5u                   ; matched
XMcpp outp vbp2 ap  vdd sg13_lv_pmos w=210u l=0.5u ng=21  ; PMOS cascode, 9 units, wide for a low Vdsat (swing at ff_hot); 10u fingers at the
*                                                           former density (16 for 7 units), so vbp2's diode still fits; gm/gds about 100: no boost
XMcpn outn vbp2 an  vdd sg13_lv_pmos w=210u l=0.5u ng=21  ; matched
* ---- cmref: diode-connected replica of both sink parts (one finger each, 1/30) ----
XMb2  cmref ib  vdd vdd sg13_lv_pmos w=8.5u l=8u          ; 2.1 uA: the sink current over 30, trimmed 9 % low so cmfb sits within 7 to 27 mV of cmref
XMr1  cmref cmref vss vss sg13_lv_nmos w=8u l=12u         ; replica of XMsp: one of its 30 fingers
XMr2  cmref cmref vss vss sg13_lv_nmos w=1.067u l=4u     ; replica of XMfp: one of its 30 fingers
* ---- vbp2 (PMOS cascode gate) ----
XMr3  vbp2 cmref vss vss sg13_lv_nmos w=8u l=12u          ; about 1.75 uA sink at the main sink density
XMd3  vbp2 vbp2 vdd vdd sg13_lv_pmos w=1u l=2u            ; PMOS diode: Vsg = cascode Vsg + the top sources' Vsd (0.17 V at ss_cold, 0.3 V at ff_hot)
.ends ota1
