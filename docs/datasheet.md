# gridsense_modulator datasheet

The measurement channel of an industrial and automotive sensor chip: a second-order, single-bit,
switched-capacitor delta-sigma modulator in the low-distortion feedforward (CIFF) form, with a sinc3
decimate-by-32, on the IHP SG13G2 kit (sg13_lv devices). It digitises an 8 kHz band at 2.048 MHz
(OSR 128) from a bridge or temperature sensor, with a +-0.5 V differential full scale from a 0.5 V
differential reference, at VDD 1.08 to 1.32 V and -40 to 125 C.

Every figure below names the run that made it, and says whether it comes from the real-number
model, the schematic (transistor netlists with estimated wire loads) or the extracted layout. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off; the project's runs end SIGNOFF OPEN,
with every open row on `signoff/pending`.

## Block diagram

```
 vinp/vinn --5k--> [bootsw x2] --sp/sn--+--> [sc1: Cs1 2p, Ci1 8p, DAC, SC-CMFB] <==> [ota1] --x1--+
                                        |                                                            |
                     x1 --> [TG x2] ----|---> [sc2: Cs2 0.4p, Ci2 1p, SC-CMFB] <==> [ota2] --x2--+   |
                                        |                                                        |   |
                                        +-- u --> [summer: 1 u + 8 x1 + 10 x2, passive] <--------+---+
                                                | ysp/ysn
 clk --> [clkgen: p1 p1d p2 p2d, cmp, dacp/dacn] <-- v -- [comp: StrongARM + NAND SR latch] --> dout
 [bias: constant-gm on rppd, start-up; ib1 ib2 vcmx = VDD/4, vcmo = VDD/2]

 dout --> [sinc3: three integrators, decimate by 32, three combs] --> word[15:0], valid (64 kS/s)
```

Loop, once a clock (Vref = 0.5 V): x1 += k1 (u - v), x2 += k2 x1, y = u + 8 x1 + 10 x2, v = sign(y),
with k1 = Cs1/Ci1 = 1/4 and k2 = Cs2/Ci2 = 0.4: STF = 1 and NTF = (1 - z^-1)^2 (architecture,
section 1).

## Pins

The modulator, `gridsense_mod` (cells/gridsense_mod.spice):

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply of every block |
| vss | supply | 0 V | ground, substrate |
| clk | input | 0 / VDD, 2.048 MHz, 50 % | high: sample (p1); low: transfer (p2) |
| vinp, vinn | input | vcm = VDD/2, +-0.25 V each leg at full scale | differential input, +-0.5 V full scale; characterised through 5 kOhm in each leg (a 10 kOhm bridge) |
| vrefp, vrefn | input | vcm +- 0.25 V | differential reference, 0.5 V (ratiometric with the input) |
| dout | output | 0 / VDD | the decision v: changes just after clk falls, steady through clk's rise, where the decimator samples it |

The decimator, `sinc3` (rtl/sinc3.sv, synthesisable SystemVerilog):

| Pin | Direction | Function |
|---|---|---|
| clk | input | the modulator's clock, 2.048 MHz |
| rst_n | input | active-low reset: asserted asynchronously, released through a two-stage synchroniser |
| din | input | the modulator's dout, sampled on clk's rise |
| word[15:0] | output | signed output word, 2 S - 32768 for S ones-weighted sum of the sinc3 (0 to 32768), +32768 saturated to +32767 |
| valid | output | high for one clk in 32: a new word (64 kS/s) |

## At a glance

| Quantity | tt | ss_cold | ff_hot | Source (run) |
|---|---|---|---|---|
| Corner: process, VDD, temperature | tt, 1.20 V, 27 C | ss (wcs passives), 1.08 V, -40 C | ff (bcs passives), 1.32 V, 125 C | the specification's corners |
| SNDR, -6 dBFS 2.094 kHz sine, 8 kHz band | 82.3 dB | 81.6 dB | 81.3 dB | model with each corner's block figures and .noise estimate (the clean-clone CI run of c142deb; one record of 2^16 clocks, which spreads by about 2 dB with the noise seed) |
| Largest in-band tone, 0.004 FS DC | -97.1 dBFS | -97.3 dBFS | -98.7 dBFS | model (the same run) |
| In-band input noise at 125 C, .noise estimate | 12.1 uVrms | 11.5 uVrms | 12.9 uVrms | noise bench on the schematic (the same run) |
| Ones density at +0.5 FS DC (ideal 0.75) | 0.7520 | 0.7520 | 0.7500 | transistors, drawn first integrator, private whole runs of mod_dc with rshunt (round A, 2026-12-25); at -0.5 to +0.25 FS 0.2480 to 0.6270 at tt and 0.2520 to 0.6250 at ss_cold; not measured in CI |
| Power from VDD, clock generator included | 0.254 mW | 0.157 mW | 0.441 mW | the same private whole runs; the row (<= 0.4 mW) is judged at tt |
| ota1 DC gain / ota2 DC gain | 76.8 / 72.2 dB | 78.1 / 71.9 dB | 70.3 / 57.9 dB | ota1_dc, ota2_dc on the schematic (the CI run of c142deb) |
| First integrator settling to 0.05 %, drawn and extracted | 145.3 ns | 177.4 ns | 130.9 ns | integ1_step on the drawn leaves (signoff/integ1.toml, the CI run of c142deb); the top cell 147.1 / 181.1 / 132.0 ns |
| Start-up of both integrators' CMFB, clocks after a 1 us ramp | 26 / 24 | 31 / 29 | 22 / 23 | startup bench, ota1 / ota2, drawn first integrator (the CI run of c142deb) |

The decimator (rtl/sinc3.sv through the kit's OpenROAD flow, `signoff sim signoff/gridsense.toml
flow --corner tt`, 2026-12-24): 14,248.5 um2 of standard cells (1010 instances, 120 flip-flops) on a
214.34 x 214.34 um die; setup slack 211.163 ns at the slow corner (1.08 V, 125 C) and hold slack
0.122 ns at the fast corner (1.32 V, -40 C), both with a 5 % derate; no routing violation. Its DC
gain is exact except at full scale (+32768 saturates to +32767: 1 LSB), and tones at multiples of
64 kHz leave no residue (`sinc3_tb`). Latency: the newest sample is 3 clocks before the clock edge
that loads the word, plus the filter's group delay of 46.5 input samples.

Not yet met or not yet measured (each on `signoff/pending` with its figure): the whole modulator's
rows in CI (a whole run costs about 40 minutes of one thread), the model's agreement with the
transistors in CI, x2's swing at 0.9 FS DC (0.48 to 0.52 V against ota2's +-0.45 V linear range,
model; up to 0.545 V at ss_cold in other noise seeds), ota1's gain at +-0.3 V at 1.08 V and 125 C, the bootstrapped switch's device voltages at tt
and ff_hot (1.36 and 1.46 V against 1.32 V), the comparator's offset budget at ff_hot (3 sigma
30.6 mV at the summer's input CM against 20 mV), and the start-up through a 1 ms supply ramp.

## Specification

The rows of the specification (locked limits) with the figure at each corner or sample and the
netlist it was measured on, then the project's own rows that answer the design review. The tables
are written by `scripts/datasheet_table.tcl` from the values that a `signoff run` wrote (generated;
the run is named under each table). A row with no figure is not measured in that run; its reason is
its line on `signoff/pending`.

<!-- spec:begin -->
| Row | Limit | Figures (corner or sample: value) | Source | Status |
|---|---|---|---|---|
| Ones density, +0.5 FS DC through 5 kOhm legs, 512 clocks (typical first) | 0.74 to 0.76 | - | transistors | not measured: not measured in CI (cut at 6 min; a whole run takes about 40 min); 0.751953 at tt on the drawn first integrator with rshunt (round A, 2026-12-25, above); 0.7500 at tt in a private whole run (fourth landing) |
| Ones density, +0.5 FS DC through 5 kOhm legs, 512 clocks | 0.74 to 0.76 | - | transistors | not measured: not measured in CI, as ones_density_tt; round A (2026-12-25, above) at +0.5 FS: 0.751953 at tt and ss_cold, 0.750000 at ff_hot |
| Ones density under mismatch, 30 samples at typical | 0.74 to 0.76 | - | transistors | not measured: not measured in CI: 30 whole runs of about 40 minutes each; on the drawn first integrator with rshunt samples 1 to 3 at 0.751953 each (round A, 2026-12-25); before it samples 1 to 7 in private whole runs (fourth landing) 0.7480 (sample 6) to 0.7520 (sample 5); the other samples not run |
| First OTA DC gain | >= 62 dB | ss_cold: 78.1145 | transistors, schematic | met |
| First OTA phase margin with its integrator load | >= 60 deg | tt: 72.8975; ss_cold: 73.144; ff_hot: 66.482 | transistors, schematic | met |
| First integrator settles to 0.05 % of its own final value | <= 200 ns | tt: 144.696; ss_cold: 177.667; ff_hot: 130.598 | transistors, schematic | met |
| Second OTA phase margin with its integrator load (stability of each feedback amplifier) | >= 60 deg | tt: 84.8785; ss_cold: 85.0539; ff_hot: 76.9929 | transistors, schematic | met |
| Bias reaches its currents within 1 us after a 1 us supply ramp | <= 1 us | tt: 0.110252; ss_cold: 0.321688; ff_hot: 0.0 | transistors, schematic | met |
| Bias reaches its currents within 1 us after a 1 ms supply ramp | <= 1 us | tt: 0.0; ss_cold: 0.0; ff_hot: 0.0 | transistors, schematic | met |
| Input-referred in-band noise, 1 Hz to 8 kHz, .noise estimate at 125 C | <= 20 uV | tt temp=125: 12.1386; ss_cold temp=125: 11.5073; ff_hot temp=125: 12.903 | transistors, configured | met |
| Power from VDD, clock generator included | <= 0.4 mW | - | transistors | not measured: not measured in CI; 0.254 mW at tt on the drawn first integrator with rshunt (round A, 2026-12-25; 0.254 to 0.261 mW in samples 1 to 3; 0.157 at ss_cold, 0.441 at ff_hot, not judged there); 0.243 mW at tt in the private whole run (fourth landing) |
| Model against transistors, ones density at five DC inputs | <= 0.01 | - | transistors | not measured: not measured in CI: model_match's five whole runs of mod_dc's deck are cut with the bench at 10 minutes (a whole run costs about 40 minutes; issue 12); the model's part runs (scripts/model_run.tcl). Best figure, on the drawn first integrator with rshunt (round A, 2026-12-25, `signoff sim signoff/sim.toml mod_dc --corner C --samples 0 -j 1 --at fs_in=X`): at most 0.00195 (one decision in 512) at tt and at ss_cold, every run ended, no decision error: tt 0.248047, 0.376953, 0.550781, 0.626953, 0.751953 and ss_cold 0.251953, 0.375000, 0.548828, 0.625000, 0.751953 at -0.5, -0.25, +0.1, +0.25, +0.5 FS, against `tclsh scripts/model_run.tcl -params P -dc ...` with the model_match bench's parameters of the clean-clone CI run of e7b0556 (0.250000, 0.375000, 0.550781, 0.625000, 0.750000 at both corners). Before rshunt the deck stopped at ss_cold +0.5 FS (170.4 us; design review M5) |
| Model SNDR, -6 dBFS 2 kHz sine, noise estimate injected | >= 76 dB | tt: 82.279; ss_cold: 81.632; ff_hot: 81.287 | model, block runs on the schematic | met |
| Comparator input offset, untrimmed (reported) (stretch) | reported | tt, sigma of 30 samples: 5.909804827864307 | transistors, schematic | met |
| sinc3 DC gain error, self-checking bench | <= 1 LSB | tt: 1.0 | logic (Verilator) | met |
| sinc3 residue for inputs at multiples of 64 kHz | <= 1 LSB | tt: 0.0 | logic (Verilator) | met |
| Model SNDR at typical (stretch) | >= 80 dB | tt: 82.279 | model, block runs on the schematic | met |
| Largest in-band tone at 0.004 FS DC (stretch) | <= -90 dBFS | tt: -97.136; ss_cold: -97.217; ff_hot: -98.652 | model, block runs on the schematic | met |
| sinc3 self-checking bench, failed checks | <= 0 | tt: 0.0 | logic (Verilator) | met |
| sinc3 reset test in Icarus, unknown output bits after reset | <= 0 | tt: 0.0 | logic (Icarus) | met |
| sinc3 through the kit's OpenROAD flow, routing violations | <= 0 | tt: 0.0 | routed block (OpenROAD) | met |
| sinc3 worst setup slack of the slow and fast corners, 5 % derate | >= 0 ns | tt: 211.163 | routed block (OpenROAD) | met |
| sinc3 worst hold slack of the slow and fast corners, 5 % derate | >= 0 ns | tt: 0.122 | routed block (OpenROAD) | met |
| Drawn first integrator settles to 0.05 % of its own final value (extracted) | <= 200 ns | tt: 145.34; ss_cold: 177.399; ff_hot: 130.864 | transistors, layout | met |

Figures from the clean-clone CI run of c142deb (2026-12-25: 55 passed, 0 failed).
<!-- spec:end -->

### The project's own rows

<!-- own:begin -->
| Row | Limit | Figures (corner or sample: value) | Source | Status |
|---|---|---|---|---|
| x1 step against k1 (u - v), rms error over 512 clocks, relative | <= 0.15 | - | transistors | not measured: not measured in CI; worst 0.0017 (mismatch samples 3 to 5) in the ten private whole runs (fourth landing) |
| x2 step against k2 x1, rms error over 512 clocks, relative | <= 0.15 | - | transistors | not measured: not measured in CI; worst 0.0350 (mismatch sample 7) in the ten private whole runs (fourth landing) |
| summer output against a (60 u + 480 x1 + 600 x2) / 1140, a the summer's measured attenuation (summer_gain), rms error, relative | <= 0.015 | - | transistors | not measured: not measured in CI; worst 0.0071 (mismatch sample 6, which takes tt's attenuation) against the summer's measured attenuation in the ten private whole runs (fourth landing; 0.0502 to 0.0624 against the ideal scale) |
| input at the modulator's pins, vinp - vinn averaged over the 512 clocks | 0.2475 to 0.2525 V | - | transistors | not measured: not measured in CI; worst 0.2494 V (ss_cold) in the ten private whole runs (fourth landing; first-landing review L1) |
| Newton iterations a clock of the whole run (5 minutes of one thread at 1.3 ms an iteration) | <= 395 | - | transistors | not measured: missed: 3062 to 3165 iterations a clock in the fourth landing's ten whole runs (every one ended; 3123 to 3136 in five more at tt, 2026-12-24), against 395; 90 % of a run's time is the devices' load (1.72 ms an iteration for about 290 PSP devices). Every cheaper step control stopped in whole runs with a NaN solution: no windows (gear, about 1600 a clock), trapezoidal integration with or without the windows (810 to 970), the fine window at 1 GHz, trapezoidal integration on round A's deck with rshunt (1000 a clock, stopped at 108.4 us) and with the limiters at three times their frequency (round T of 2026-12-25: 1100 to 1200 a clock, eight whole runs stopped at 9.5 to 85.0 us) and damped by xmu 0.2 or 0.3 (round X of 2026-12-25: 2210 to 2980 a clock, five of eight whole runs stopped at 15.2 to 70.9 us, the rest stopped by hand), and without the fine and medium windows with rshunt (round N of 2026-12-25: gear and trap, five of eight whole runs stopped at 6.1 to 60.6 us); the rounds in docs/failures.md ("mod_dc's cost", "Third landing", "Fourth landing", "Issue 12", "Issue 12: rounds of 2026-12-25"). Left: fewer devices and events a clock |
| ota1 summing-node CM minus vcmx, last 10 clocks | -30 to 30 mV | - | transistors | not measured: not measured in CI; worst 13.7 mV (ff_hot) in the ten private whole runs (fourth landing; design review R7) |
| ota1 DC gain, the budget at every corner (the locked row is 62 dB at ss_cold) | >= 66 dB | tt: 76.7572; ss_cold: 78.1145; ff_hot: 70.3273 | transistors, schematic | met |
| ota1 gain at +-0.3 V differential output, within 6 dB of the 66 dB budget | >= 60 dB | tt: 75.3679; ss_cold: 76.0152; ff_hot: 68.5718 | transistors, schematic | met |
| ota1 supply current at typical | <= 160 uA | tt: 156.456 | transistors, schematic | met |
| ota1 phase margin in p1 (hold), design review R3 | >= 65 deg | tt: 72.8975; ss_cold: 73.144; ff_hot: 66.482 | transistors, schematic | met |
| ota1 phase margin in p2 (transfer), design review R3 | >= 65 deg | tt: 74.2371; ss_cold: 74.5897; ff_hot: 68.3829 | transistors, schematic | met |
| ota1 p2 closed-loop bandwidth, design review R1 | >= 12 MHz | tt: 18.6241; ss_cold: 16.8974; ff_hot: 31.727 | transistors, schematic | met |
| ota1 baseband noise, 1 Hz to 8 kHz, 1/f included, at 125 C (.noise estimate) | <= 5 uV | tt temp=125: 4.2676; ss_cold temp=125: 4.3486; ff_hot temp=125: 4.3062 | transistors, configured | met |
| ota2 DC gain | >= 50 dB | tt: 72.1578; ss_cold: 71.9007; ff_hot: 57.9228 | transistors, schematic | met |
| ota2 gain at +-0.45 V differential output at the slow corner, within 6 dB (design review R9) | >= 44 dB | ss_cold: 65.4135 | transistors, schematic | met |
| largest x2 at 0.9 FS DC, model, within ota2's +-0.45 V linear range (design review R9) | <= 0.45 V | tt: 0.48264; ss_cold: 0.5175; ff_hot: 0.51287 | model, block runs on the schematic | pending: missed: the model's x2 at 0.9 FS DC peaks at 0.4826 V at tt, 0.5175 at ss_cold, 0.5129 at ff_hot (clean-clone CI run of c142deb, 2026-12-25; 0.5165, 0.4797 and 0.4597 V at ss_cold in the CI runs of 9c24cef, e7b0556 and 4d96ec1, with the same model and cells) against ota2's +-0.45 V linear range. The figure is one record's extreme: seeds 1 to 8 of the model's noise at that run's parameters give 0.4454 to 0.5205 V at tt, 0.4482 to 0.5453 V at ss_cold, 0.5129 to 0.5540 V at ff_hot, and at ss_cold seeds 2, 4 and 8 reach the clipping level where ota2's gain falls to 40 dB (0.5453 V) for 2 to 4 clocks; the density stays 0.9500 (docs/failures.md, "The model's figures from one record"). No design change tried yet; the lever is the loop's scaling (k2 or the summer's x2 weight) (design review R9) |
| largest x2 for the -6 dBFS sine, model, within ota2's +-0.45 V linear range (design review R9) | <= 0.45 V | tt: 0.19505; ss_cold: 0.1916; ff_hot: 0.1934 | model, block runs on the schematic | met |
| largest x1 for the -6 dBFS sine, model, within ota1's +-0.3 V (row ota1_gain_swing; design review R9) | <= 0.3 V | tt: 0.21727; ss_cold: 0.21829; ff_hot: 0.21801 | model, block runs on the schematic | met |
| ota2 supply current at typical | <= 40 uA | tt: 27.8152 | transistors, schematic | met |
| bias cell supply current at typical | <= 30 uA | tt: 26.2029 | transistors, schematic | met |
| comparator decision time for 1 mV (design review R6) | <= 2 ns | tt: 0.792; ss_cold: 1.598; ff_hot: 0.553 | transistors, schematic | met |
| v and vb held through the next reset, both decisions (design review R6) | >= 1 | tt: 1.0; ss_cold: 1.0; ff_hot: 1.0 | transistors, schematic | met |
| from dout's change to clk's next rising edge (design review R6) | >= 10 ns | tt: 232.573; ss_cold: 228.421; ff_hot: 233.819 | transistors, schematic | met |
| v valid before the DAC phase rises (architecture section 2: tno + td - 1 ns after p1 falls) | >= 1 ns | tt: 12.074; ss_cold: 14.481; ff_hot: 12.155 | transistors, schematic | met |
| kickback on a 1.14 pF floating summer node, larger of CM and differential peaks | <= 5 mV | tt: 3.79005; ss_cold: 3.26955; ff_hot: 3.9318 | transistors, schematic | met |
| comparator offset, 3 sigma of 30 mismatch samples, the architecture's 20 mV budget | <= 20 mV | tt, 3sigma of 30 samples: -17.409414483592922; tt, 3sigma of 30 samples: 18.049414483592923 | transistors, schematic | met |
| comparator offset, 3 sigma of 30 mismatch samples at each corner, the architecture's 20 mV budget | <= 20 mV | tt, 3sigma of 30 samples: -17.409414483592922; tt, 3sigma of 30 samples: 18.049414483592923; ss_cold, 3sigma of 30 samples: -10.05411918953901; ss_cold, 3sigma of 30 samples: 10.587452522872345; ff_hot, 3sigma of 30 samples: -29.781632048404127; ff_hot, 3sigma of 30 samples: 30.59496538173746 | transistors, schematic | pending: missed at ff_hot: 3 sigma 30.6 mV of 30 samples (sigma 10.06 mV) at the input CM the summer gives it, vcmx = VDD/4 = 0.33 V (`signoff sim signoff/gridsense.toml comp_offset --corner ff_hot --samples 30`, 2026-12-25, and the clean-clone CI run of c142deb); 33.2 mV at the bench's earlier fixed 0.30 V (fourth landing) against the architecture's 20 mV budget; met at ss_cold (10.59 mV at 0.27 V) and tt (18.05 mV at 0.30 V) in the same runs; design review M4. Three attempts (docs/failures.md, "Issue 13: the comparator's offset"): 4x cross-coupled area (an SR latch held at mid-rail, rejected), tail switch halved (best, 28.3 mV at ff_hot at 0.30 V, kickback 4.90 of 5 mV at ss_cold; still missed, not taken), tail at a quarter (kickback 6.33 mV, rejected); left: a larger input pair or a preamplifier |
| non-overlap between p1d fall and p2 rise and between p2d fall and p1 rise (design review R10) | >= 3 ns | tt: 5.631; ss_cold: 6.973; ff_hot: 5.689 | transistors, schematic | met |
| non-overlap counted on the complements too | >= 3 ns | tt: 5.483; ss_cold: 6.765; ff_hot: 5.572 | transistors, schematic | met |
| delay of p1d and p2d after p1 and p2, both edges | >= 1.5 ns | tt: 2.316; ss_cold: 2.775; ff_hot: 2.458 | transistors, schematic | met |
| p1 and p2 each high | >= 225 ns | tt: 233.683; ss_cold: 230.969; ff_hot: 233.955 | transistors, schematic | met |
| gap between dacp and dacn as v changes (design review R10) | >= 0 ns | tt: 251.972; ss_cold: 253.707; ff_hot: 252.206 | transistors, schematic | met |
| clock generator average current with the switch gate loads, at typical | <= 15 uA | tt: 3.41865 | transistors, schematic | met |
| sc1 p2 top-plate switch on-resistance over 0 to 0.7 V (design review R2) | <= 1500 ohm | tt: 266.567; ss_cold: 1097.33; ff_hot: 195.143 | transistors, schematic | met |
| bootsw on-resistance flatness over the input range, +-% | <= 20 % | tt: 5.43485; ss_cold: 7.23799; ff_hot: 11.1844 | transistors, schematic | met |
| bootsw settles 2.1 pF through 5 kOhm to 0.01 % | <= 220 ns | tt: 108.813; ss_cold: 107.114; ff_hot: 109.823 | transistors, schematic | met |
| largest gate-source or gate-drain voltage on the bootstrapped switch | <= 1.32 V | tt: 1.06148; ss_cold: 0.977687; ff_hot: 1.13918 | transistors, schematic | met |
| largest gate-source or gate-drain voltage of any device of the bootstrapped switch | <= 1.32 V | tt: 1.3588; ss_cold: 1.26442; ff_hot: 1.4647 | transistors, schematic | pending: missed: 1.359 V at tt and 1.465 at ff_hot, met at ss_cold (1.265), on the drawn bootsw's extraction, worst at the delay chain's cdl against vss (clean-clone CI run of e7b0556, 2026-12-25), against 1.32 V; on the schematic 1.411 V at tt, 1.382 at ss_cold, 1.451 at ff_hot, between ctl and Cb's bottom plate bb (Xpgon), where bb dips below vss at turn-on (`signoff sim signoff/gridsense.toml sw_ron --corner C`, 2026-12-24 evening, before the drawn leaves were simulated extracted); design review M4; attempt 1 (a second NMOS from bb to the input on ctl: 1.339 V at tt on the schematic, worst moved to the NOR) recorded in docs/failures.md, "Issue 13", not taken: bootsw is drawn, and a change that still misses needs the layout and whole runs again |
| integ2's x1 sampling gate settles 0.43 pF to 0.01 % (architecture section 3: shown to settle at ss_cold) | <= 220 ns | tt: 15.4246; ss_cold: 36.6482; ff_hot: 9.7443 | transistors, schematic | met |
| summer output settled to 1 % in p1 | <= 200 ns | tt: 0.2; ss_cold: 0.938; ff_hot: 0.174 | transistors, schematic | met |
| ota1 gain at +-0.3 V differential output at 1.08 V, 125 C | >= 60 dB | ss_cold temp=125 vcm=0.54 vdd=1.08 vrefn=0.29 vrefp=0.79: 60.4514; ff_hot temp=125 vcm=0.54 vdd=1.08 vrefn=0.29 vrefp=0.79: 55.3413 | transistors, schematic | pending: 55.2 dB at ff devices, 1.08 V, 125 C (ss devices 60.4) with the fourth landing's ota1 (57.1 before it, when integ1_settling missed): the top PMOS source and cascode need more than the 0.39 V left above the output; attempts recorded in docs/failures.md (vbp2's diode at 1.6u: 56.5 dB, but the gain at zero output fell from 67 to 62 dB; wider NMOS cascodes: no effect; PMOS units 1.5x wider: 61.3 dB, but cmfb moved by up to -339 mV and ss_cold found a second DC state) |
| ota2 gain at +-0.45 V differential output at 1.08 V, 125 C | >= 44 dB | ss_cold temp=125 vcm=0.54 vdd=1.08: 55.0498; ff_hot temp=125 vcm=0.54 vdd=1.08: 48.8083 | transistors, schematic | met |
| bias start-up after a 1 us ramp at 1.08 V, 125 C | <= 1 us | ss_cold temp=125 vdd=1.08: 0.115475; ff_hot temp=125 vdd=1.08: 0.0 | transistors, schematic | met |
| phase margin of ota1's gain-boost loop, the lower of p1 and p2 | >= 60 deg | tt: 71.5618; ss_cold: 74.0072; ff_hot: 62.8507 | transistors, schematic | met |
| phase margin of ota2's gain-boost loop in p1 | >= 60 deg | tt: 74.7448; ss_cold: 78.8308; ff_hot: 72.4186 | transistors, schematic | met |
| ota1 gain-boost node, peak to peak over the last 100 ns of a 300 ns hold after a 0.25 V step | <= 1 mV | tt: 0.0662; ss_cold: 0.0738; ff_hot: 0.2015 | transistors, schematic | met |
| ota2 gain-boost node, peak to peak over the last 100 ns of a 300 ns hold after a step | <= 1 mV | tt: 0.0141; ss_cold: 0.134; ff_hot: 0.0107 | transistors, schematic | met |
| clocks from the end of a 1 us supply ramp until x1's CM stays within 20 mV of its level, longest of the benign, ic1 and ic2 starts | <= 32 | tt: 26.0; ss_cold: 31.0; ff_hot: 22.0 | transistors, schematic | met |
| clocks from the end of a 1 us supply ramp until x2's CM stays within 20 mV of its level, longest of the benign, ic1 and ic2 starts | <= 32 | tt: 24.0; ss_cold: 29.0; ff_hot: 23.0 | transistors, schematic | met |
| clocks whose decision disagrees with a summer output beyond +-30 mV, of 512 | <= 0 | - | transistors | not measured: not measured in CI; 0 in each of the ten private whole runs (fourth landing) |
| summer gain from x1 over its gain from u, with the comparator's load (architecture section 1: 8) | 7.92 to 8.08 | tt: 7.99903; ss_cold: 7.99947; ff_hot: 7.99925 | transistors, schematic | met |
| summer gain from x2 over its gain from u, with the comparator's load (architecture section 1: 10) | 9.9 to 10.1 | tt: 9.99879; ss_cold: 9.99938; ff_hot: 9.99924 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at tt (0.94442), within 0.001 | 0.9434 to 0.9454 | tt: 0.944418 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at ss_cold (0.94982), within 0.001 | 0.94882 to 0.95082 | ss_cold: 0.949818 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at ff_hot (0.93763), within 0.001 | 0.93663 to 0.93863 | ff_hot: 0.937635 | transistors, schematic | met |

Figures from the clean-clone CI run of c142deb (2026-12-25: 55 passed, 0 failed).
<!-- own:end -->

## Curves

The first OTA's loop gain in both phases of the clock, with the first integrator's capacitors
(`ota1_loop` at tt; `make plots`, 2026-12-24):

![ota1 loop gain and phase](plots/ota1_loop.png)

The first integrator's largest step in the transfer phase after 32 ordinary clocks (`integ1_step` at
tt and ss_cold, schematic; `make plots`, 2026-12-24):

![first integrator settling](plots/integ1_settling.png)

The model's output spectrum at tt, -6 dBFS on bin 67 (2.094 kHz), 2^16 clocks, 4-term
Blackman-Harris window: SNDR 82.2 dB in the 8 kHz band (`signoff sim signoff/gridsense.toml model
--corner tt`, then `scripts/sndr.tcl -spectrum` on its record; 2026-12-24):

![model output spectrum](plots/spectrum.png)

The ones density against the DC input, transistors (private whole runs of mod_dc's committed deck at
tt, `ngspice -b` under signoff's corner header, 2026-12-24) and the model at tt (`scripts/model_run.tcl
-params` with the parameters of the model bench's tt run), against the ideal 0.5 + fs_in/2:

![ones density against DC input](plots/density.png)

The first integrator's leaf cells as drawn (layout/integ1.tcl in Magic; `make integ1-png`):

![first integrator layout](integ1_layout.png)
