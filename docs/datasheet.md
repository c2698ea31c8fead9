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
| First integrator settling to 0.05 % | 122.5 ns | 149.5 ns | - | integ1_step on the schematic (`make plots`) |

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
<!-- spec:end -->

### The project's own rows

<!-- own:begin -->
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
