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
| SNDR, -6 dBFS 2.094 kHz sine, 8 kHz band | 82.2 dB | 82.7 dB | 80.8 dB | model with each corner's block figures and .noise estimate (`signoff sim ... model --corner C`) |
| Largest in-band tone, 0.004 FS DC | -100.4 dBFS | -100.1 dBFS | -98.0 dBFS | model (same runs) |
| In-band input noise, .noise estimate | 10.1 uVrms (27 C) | 8.6 uVrms (-40 C) | 13.5 uVrms (125 C) | noise bench on the schematic (the model's runs) |
| Ones density at +0.5 FS DC (ideal 0.75) | 0.7500 | 0.7500 | 0.7500 | transistors, private whole runs of mod_dc (fourth landing); not measured in CI |
| Power from VDD, clock generator included | 0.243 mW | 0.149 mW | 0.428 mW | transistors, the same private whole runs; the row (<= 0.4 mW) is judged at tt |
| ota1 DC gain / ota2 DC gain | 76.8 / 72.2 dB | 78.1 / 71.9 dB | 70.3 / 57.9 dB | ota1_dc, ota2_dc on the schematic (the model's runs) |
| First integrator settling to 0.05 % | 122.5 ns | 149.5 ns | 105.5 ns | integ1_step on the schematic (the CI run of 4f2e236) |

The decimator (rtl/sinc3.sv through the kit's OpenROAD flow, `signoff sim signoff/gridsense.toml
flow --corner tt`, 2026-12-24): 14,248.5 um2 of standard cells (1010 instances, 120 flip-flops) on a
214.34 x 214.34 um die; setup slack 211.163 ns at the slow corner (1.08 V, 125 C) and hold slack
0.122 ns at the fast corner (1.32 V, -40 C), both with a 5 % derate; no routing violation. Its DC
gain is exact except at full scale (+32768 saturates to +32767: 1 LSB), and tones at multiples of
64 kHz leave no residue (`sinc3_tb`). Latency: the newest sample is 3 clocks before the clock edge
that loads the word, plus the filter's group delay of 46.5 input samples.

Not yet met or not yet measured (each on `signoff/pending` with its figure): the whole modulator's
rows in CI (a whole run costs about 40 minutes), the model's agreement with the transistors in CI,
x2's swing at 0.9 FS DC (0.51 to 0.55 V against ota2's +-0.45 V linear range, model), ota1's gain at
+-0.3 V at 1.08 V and 125 C, and the extracted first integrator's settling at ss_cold and ff_hot.

## Specification

The rows of the specification (locked limits) with the figure at each corner or sample and the
netlist it was measured on, then the project's own rows that answer the design review. The tables
are written by `scripts/datasheet_table.tcl` from the values that a `signoff run` wrote (generated;
the run is named under each table). A row with no figure is not measured in that run; its reason is
its line on `signoff/pending`.

<!-- spec:begin -->
| Row | Limit | Figures (corner or sample: value) | Source | Status |
|---|---|---|---|---|
| Ones density, +0.5 FS DC through 5 kOhm legs, 512 clocks (typical first) | 0.74 to 0.76 | - | transistors | not measured: not measured in CI (cut at 6 min; a whole run takes about 40 min); best 0.7500 at tt in a private whole run (fourth landing) |
| Ones density, +0.5 FS DC through 5 kOhm legs, 512 clocks | 0.74 to 0.76 | - | transistors | not measured: not measured in CI, as ones_density_tt; best 0.7500 at tt, ss_cold and ff_hot in private whole runs (fourth landing) |
| Ones density under mismatch, 30 samples at typical | 0.74 to 0.76 | - | transistors | not measured: not measured in CI: 30 whole runs of about 40 minutes each; samples 1 to 7 in private whole runs (fourth landing) 0.7480 (sample 6) to 0.7520 (sample 5), the other 23 not run |
| First OTA DC gain | >= 62 dB | ss_cold: 78.1208 | transistors, schematic | met |
| First OTA phase margin with its integrator load | >= 60 deg | tt: 75.65; ss_cold: 76.0297; ff_hot: 70.0641 | transistors, schematic | met |
| First integrator settles to 0.05 % of its own final value | <= 200 ns | tt: 122.453; ss_cold: 149.483; ff_hot: 105.524 | transistors, schematic | met |
| Second OTA phase margin with its integrator load (stability of each feedback amplifier) | >= 60 deg | tt: 83.7431; ss_cold: 83.9759; ff_hot: 74.7546 | transistors, schematic | met |
| Bias reaches its currents within 1 us after a 1 us supply ramp | <= 1 us | tt: 0.11027; ss_cold: 0.308805; ff_hot: 0.0 | transistors, schematic | met |
| Bias reaches its currents within 1 us after a 1 ms supply ramp | <= 1 us | tt: 0.0; ss_cold: 0.0; ff_hot: 0.0 | transistors, schematic | met |
| Input-referred in-band noise, 1 Hz to 8 kHz, .noise estimate at 125 C | <= 20 uV | tt temp=125: 11.9591; ss_cold temp=125: 11.4471; ff_hot temp=125: 13.5012 | transistors, schematic | met |
| Power from VDD, clock generator included | <= 0.4 mW | - | transistors | not measured: not measured in CI; 0.243 mW at tt in the private whole run (fourth landing; 0.234 to 0.251 in mismatch samples 1 to 7; 0.149 at ss_cold, 0.428 at ff_hot, not judged there) |
| Model against transistors, ones density at five DC inputs | <= 0.01 | - | transistors | not measured: not measured in CI: model_match's five whole runs of mod_dc's deck are cut with the bench at 10 minutes (a whole run costs about 40 minutes; issue 12); the model's part runs (scripts/model_run.tcl). At ss_cold the committed deck stops at the other four inputs (design review M5). Best figure: 0.00195 at tt (one decision in 512, at -0.5, -0.25 and +0.1 FS; 0 at +0.25 and +0.5) from five private whole runs of the committed deck at tt (`ngspice -b` under signoff's corner header, 2026-12-24: densities 0.248047, 0.376953, 0.548828, 0.625000, 0.750000, each ended, no decision error) against `scripts/model_run.tcl -params` with the model bench's tt parameters (0.250000, 0.375000, 0.550781, 0.625000, 0.750000) |
| Model SNDR, -6 dBFS 2 kHz sine, noise estimate injected | >= 76 dB | tt: 82.157; ss_cold: 82.662; ff_hot: 80.806 | model, block runs on the schematic | met |
| Comparator input offset, untrimmed (reported) (stretch) | reported | tt, sigma of 30 samples: 5.909804827864307 | transistors, schematic | met |
| sinc3 DC gain error, self-checking bench | <= 1 LSB | tt: 1.0 | logic (Verilator) | met |
| sinc3 residue for inputs at multiples of 64 kHz | <= 1 LSB | tt: 0.0 | logic (Verilator) | met |
| Model SNDR at typical (stretch) | >= 80 dB | tt: 82.157 | model, block runs on the schematic | met |
| Largest in-band tone at 0.004 FS DC (stretch) | <= -90 dBFS | tt: -100.419; ss_cold: -100.135; ff_hot: -98.009 | model, block runs on the schematic | met |
| sinc3 self-checking bench, failed checks | <= 0 | tt: 0.0 | logic (Verilator) | met |
| sinc3 reset test in Icarus, unknown output bits after reset | <= 0 | tt: 0.0 | logic (Icarus) | met |
| sinc3 through the kit's OpenROAD flow, routing violations | <= 0 | tt: 0.0 | routed block (OpenROAD) | met |
| sinc3 worst setup slack of the slow and fast corners, 5 % derate | >= 0 ns | tt: 211.163 | routed block (OpenROAD) | met |
| sinc3 worst hold slack of the slow and fast corners, 5 % derate | >= 0 ns | tt: 0.122 | routed block (OpenROAD) | met |
| Drawn first integrator settles to 0.05 % of its own final value (extracted) | <= 200 ns | - | transistors | not measured: not measured extracted: the settling bench also simulates bias and clkgen, which have no layout yet; the drawn, extracted bootsw, sc1 and ota1 inside it give 143.1 ns at tt (clean-clone CI run of 05295b7, item integ1_settling_extracted/schematic); attempt 1 of 3 |

Figures from the clean-clone CI run of 4f2e236 (`bash .ci/run`, 2026-12-24: 55 passed, 0 failed, 75.3 minutes; values from build/signoff/gridsense/spec/values.csv and build/signoff/integ1/spec/values.csv).
<!-- spec:end -->

### The project's own rows

<!-- own:begin -->
| Row | Limit | Figures (corner or sample: value) | Source | Status |
|---|---|---|---|---|
| x1 step against k1 (u - v), rms error over 512 clocks, relative | <= 0.15 | - | transistors | not measured: not measured in CI; worst 0.0017 (mismatch samples 3 to 5) in the ten private whole runs (fourth landing) |
| x2 step against k2 x1, rms error over 512 clocks, relative | <= 0.15 | - | transistors | not measured: not measured in CI; worst 0.0350 (mismatch sample 7) in the ten private whole runs (fourth landing) |
| summer output against a (60 u + 480 x1 + 600 x2) / 1140, a the summer's measured attenuation (summer_gain), rms error, relative | <= 0.015 | - | transistors | not measured: not measured in CI; worst 0.0071 (mismatch sample 6, which takes tt's attenuation) against the summer's measured attenuation in the ten private whole runs (fourth landing; 0.0502 to 0.0624 against the ideal scale) |
| input at the modulator's pins, vinp - vinn averaged over the 512 clocks | 0.2475 to 0.2525 V | - | transistors | not measured: not measured in CI; worst 0.2494 V (ss_cold) in the ten private whole runs (fourth landing; first-landing review L1) |
| Newton iterations a clock of the whole run (5 minutes of one thread at 1.3 ms an iteration) | <= 395 | - | transistors | not measured: missed: 3062 to 3165 iterations a clock in the fourth landing's ten whole runs (every one ended), 2602 over the third landing's whole tt run, 1029 to 1061 at reltol 1e-3 with runs that stopped or decided wrong, against 395; the windows that keep every step from crossing a clock-generator edge cost the difference; attempts in docs/failures.md ("mod_dc's cost", "Third landing", "Fourth landing") |
| ota1 summing-node CM minus vcmx, last 10 clocks | -30 to 30 mV | - | transistors | not measured: not measured in CI; worst 13.7 mV (ff_hot) in the ten private whole runs (fourth landing; design review R7) |
| ota1 DC gain, the budget at every corner (the locked row is 62 dB at ss_cold) | >= 66 dB | tt: 76.7658; ss_cold: 78.1208; ff_hot: 70.3201 | transistors, schematic | met |
| ota1 gain at +-0.3 V differential output, within 6 dB of the 66 dB budget | >= 60 dB | tt: 75.3754; ss_cold: 76.0204; ff_hot: 68.5468 | transistors, schematic | met |
| ota1 supply current at typical | <= 160 uA | tt: 156.458 | transistors, schematic | met |
| ota1 phase margin in p1 (hold), design review R3 | >= 65 deg | tt: 75.65; ss_cold: 76.0297; ff_hot: 70.0641 | transistors, schematic | met |
| ota1 phase margin in p2 (transfer), design review R3 | >= 65 deg | tt: 76.3127; ss_cold: 76.8417; ff_hot: 70.9133 | transistors, schematic | met |
| ota1 p2 closed-loop bandwidth, design review R1 | >= 12 MHz | tt: 17.1777; ss_cold: 15.7461; ff_hot: 37.425 | transistors, schematic | met |
| ota1 baseband noise, 1 Hz to 8 kHz, 1/f included, at 125 C (.noise estimate) | <= 5 uV | tt temp=125: 4.2672; ss_cold temp=125: 4.3481; ff_hot temp=125: 4.3062 | transistors, schematic | met |
| ota2 DC gain | >= 50 dB | tt: 72.1577; ss_cold: 71.8988; ff_hot: 57.9239 | transistors, schematic | met |
| ota2 gain at +-0.45 V differential output at the slow corner, within 6 dB (design review R9) | >= 44 dB | ss_cold: 65.4137 | transistors, schematic | met |
| largest x2 at 0.9 FS DC, model, within ota2's +-0.45 V linear range (design review R9) | <= 0.45 V | tt: 0.51207; ss_cold: 0.51393; ff_hot: 0.5511 | model, block runs on the schematic | pending: missed: the model's x2 at 0.9 FS DC peaks at 0.5121 V at tt, 0.5139 at ss_cold, 0.5511 at ff_hot (`signoff sim signoff/gridsense.toml model --corner C`, 2026-12-24) against ota2's +-0.45 V linear range; still inside the range where ota2's gain stays above 40 dB (0.545 V at ss_cold, 6 % margin), and the model's density there is 0.9500 at each corner; no design change tried yet (design review R9) |
| largest x2 for the -6 dBFS sine, model, within ota2's +-0.45 V linear range (design review R9) | <= 0.45 V | tt: 0.18868; ss_cold: 0.19659; ff_hot: 0.19858 | model, block runs on the schematic | met |
| largest x1 for the -6 dBFS sine, model, within ota1's +-0.3 V (row ota1_gain_swing; design review R9) | <= 0.3 V | tt: 0.22451; ss_cold: 0.22448; ff_hot: 0.22738 | model, block runs on the schematic | met |
| ota2 supply current at typical | <= 40 uA | tt: 27.8152 | transistors, schematic | met |
| bias cell supply current at typical | <= 30 uA | tt: 21.2567 | transistors, schematic | met |
| comparator decision time for 1 mV (design review R6) | <= 2 ns | tt: 0.792; ss_cold: 1.602; ff_hot: 0.553 | transistors, schematic | met |
| v and vb held through the next reset, both decisions (design review R6) | >= 1 | tt: 1.0; ss_cold: 1.0; ff_hot: 1.0 | transistors, schematic | met |
| from dout's change to clk's next rising edge (design review R6) | >= 10 ns | tt: 232.573; ss_cold: 228.417; ff_hot: 233.819 | transistors, schematic | met |
| v valid before the DAC phase rises (architecture section 2: tno + td - 1 ns after p1 falls) | >= 1 ns | tt: 12.074; ss_cold: 14.477; ff_hot: 12.155 | transistors, schematic | met |
| kickback on a 1.14 pF floating summer node, larger of CM and differential peaks | <= 5 mV | tt: 3.79005; ss_cold: 3.8008; ff_hot: 3.66965 | transistors, schematic | met |
| comparator offset, 3 sigma of 30 mismatch samples, the architecture's 20 mV budget | <= 20 mV | tt, 3sigma of 30 samples: -17.409414483592922; tt, 3sigma of 30 samples: 18.049414483592923 | transistors, schematic | met |
| non-overlap between p1d fall and p2 rise and between p2d fall and p1 rise (design review R10) | >= 3 ns | tt: 5.631; ss_cold: 6.973; ff_hot: 5.689 | transistors, schematic | met |
| non-overlap counted on the complements too | >= 3 ns | tt: 5.483; ss_cold: 6.765; ff_hot: 5.572 | transistors, schematic | met |
| delay of p1d and p2d after p1 and p2, both edges | >= 1.5 ns | tt: 2.316; ss_cold: 2.775; ff_hot: 2.458 | transistors, schematic | met |
| p1 and p2 each high | >= 225 ns | tt: 233.683; ss_cold: 230.969; ff_hot: 233.955 | transistors, schematic | met |
| gap between dacp and dacn as v changes (design review R10) | >= 0 ns | tt: 251.972; ss_cold: 253.707; ff_hot: 252.206 | transistors, schematic | met |
| clock generator average current with the switch gate loads, at typical | <= 15 uA | tt: 3.41865 | transistors, schematic | met |
| sc1 p2 top-plate switch on-resistance over 0 to 0.7 V (design review R2) | <= 1500 ohm | tt: 266.624; ss_cold: 1097.55; ff_hot: 195.19 | transistors, schematic | met |
| bootsw on-resistance flatness over the input range, +-% | <= 20 % | tt: 4.52446; ss_cold: 5.96215; ff_hot: 10.4783 | transistors, schematic | met |
| bootsw settles 2.1 pF through 5 kOhm to 0.01 % | <= 220 ns | tt: 105.445; ss_cold: 104.716; ff_hot: 107.402 | transistors, schematic | met |
| largest gate-source or gate-drain voltage on the bootstrapped switch | <= 1.32 V | tt: 1.10153; ss_cold: 1.01071; ff_hot: 1.18936 | transistors, schematic | met |
| integ2's x1 sampling gate settles 0.43 pF to 0.01 % (architecture section 3: shown to settle at ss_cold) | <= 220 ns | tt: 15.4257; ss_cold: 36.6509; ff_hot: 9.7449 | transistors, schematic | met |
| summer output settled to 1 % in p1 | <= 200 ns | tt: 0.199; ss_cold: 0.938; ff_hot: 0.168 | transistors, schematic | met |
| ota1 gain at +-0.3 V differential output at 1.08 V, 125 C | >= 60 dB | ss_cold temp=125 vcm=0.54 vdd=1.08 vrefn=0.29 vrefp=0.79: 60.3781; ff_hot temp=125 vcm=0.54 vdd=1.08 vrefn=0.29 vrefp=0.79: 55.2355 | transistors, schematic | pending: 55.2 dB at ff devices, 1.08 V, 125 C (ss devices 60.4) with the fourth landing's ota1 (57.1 before it, when integ1_settling missed): the top PMOS source and cascode need more than the 0.39 V left above the output; attempts recorded in docs/failures.md (vbp2's diode at 1.6u: 56.5 dB, but the gain at zero output fell from 67 to 62 dB; wider NMOS cascodes: no effect; PMOS units 1.5x wider: 61.3 dB, but cmfb moved by up to -339 mV and ss_cold found a second DC state) |
| ota2 gain at +-0.45 V differential output at 1.08 V, 125 C | >= 44 dB | ss_cold temp=125 vcm=0.54 vdd=1.08: 54.9885; ff_hot temp=125 vcm=0.54 vdd=1.08: 48.7899 | transistors, schematic | met |
| bias start-up after a 1 us ramp at 1.08 V, 125 C | <= 1 us | ss_cold temp=125 vdd=1.08: 0.108146; ff_hot temp=125 vdd=1.08: 0.0 | transistors, schematic | met |
| phase margin of ota1's gain-boost loop, the lower of p1 and p2 | >= 60 deg | tt: 74.2247; ss_cold: 77.4927; ff_hot: 61.3224 | transistors, schematic | met |
| phase margin of ota2's gain-boost loop in p1 | >= 60 deg | tt: 74.7448; ss_cold: 78.8308; ff_hot: 72.4186 | transistors, schematic | met |
| ota1 gain-boost node, peak to peak over the last 100 ns of a 300 ns hold after a 0.25 V step | <= 1 mV | tt: 0.2017; ss_cold: 0.1984; ff_hot: 0.2725 | transistors, schematic | met |
| ota2 gain-boost node, peak to peak over the last 100 ns of a 300 ns hold after a step | <= 1 mV | tt: 0.0132; ss_cold: 0.1325; ff_hot: 0.0103 | transistors, schematic | met |
| clocks whose decision disagrees with a summer output beyond +-30 mV, of 512 | <= 0 | - | transistors | not measured: not measured in CI; 0 in each of the ten private whole runs (fourth landing) |
| summer gain from x1 over its gain from u, with the comparator's load (architecture section 1: 8) | 7.92 to 8.08 | tt: 7.99903; ss_cold: 7.99947; ff_hot: 7.99925 | transistors, schematic | met |
| summer gain from x2 over its gain from u, with the comparator's load (architecture section 1: 10) | 9.9 to 10.1 | tt: 9.99879; ss_cold: 9.99938; ff_hot: 9.99924 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at tt (0.94442), within 0.001 | 0.9434 to 0.9454 | tt: 0.944418 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at ss_cold (0.94982), within 0.001 | 0.94882 to 0.95082 | ss_cold: 0.949818 | transistors, schematic | met |
| the summer's attenuation that mod_dc_post.tcl takes at ff_hot (0.93763), within 0.001 | 0.93663 to 0.93863 | ff_hot: 0.937635 | transistors, schematic | met |

Figures from the clean-clone CI run of 4f2e236 (`bash .ci/run`, 2026-12-24: 55 passed, 0 failed, 75.3 minutes; values from build/signoff/gridsense/spec/values.csv and build/signoff/integ1/spec/values.csv).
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
