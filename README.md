# gridsense_modulator

The measurement channel of an industrial and automotive sensor chip: a second-order, single-bit,
switched-capacitor CIFF delta-sigma modulator on the IHP SG13G2 kit (sg13_lv devices), at 2.048 MHz,
OSR 128, for an 8 kHz band, with a +-0.5 V differential full scale from a 0.5 V reference, VDD 1.08 to
1.32 V and -40 to 125 C. Every analog block is a hand-written transistor-level SPICE subcircuit
(`cells/`); the benches are plain ngspice decks (`benches/`). The sinc3 decimate-by-32 is synthesisable
SystemVerilog (`rtl/sinc3.sv`), taken through the kit's OpenROAD flow (`flow/`); a real-number
SystemVerilog model of the loop (`model/gridsense_model.sv`), with its parameters from the block
benches at each corner, predicts the SNDR (`scripts/sndr.tcl`). The first integrator is drawn whole
in Magic (`layout/integ1.tcl`: bootsw, sc1 and ota1, and the top cell that places and wires them) and
signed off extracted by `signoff/integ1.toml`. The datasheet is
`docs/datasheet.md`.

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

Loop (per clock, Vref = 0.5 V): x1 += k1 (u - v), x2 += k2 x1, y = u + 8 x1 + 10 x2, v = sign(y),
with k1 = Cs1/Ci1 = 1/4 and k2 = Cs2/Ci2 = 0.4: STF = 1, NTF = (1 - z^-1)^2.

## Results

<!-- results:begin -->
Schematic netlists with estimated wire loads, except the first integrator, which is drawn whole
(layout/integ1.tcl: bootsw, sc1, ota1 and the top cell; zero DRC errors and an LVS match for each)
and simulated from its extraction in every bench that holds it. The figures are the worst of tt,
ss_cold and ff_hot from the clean-clone CI run of c142deb (`bash .ci/run`, 2026-12-25: 55 passed, 0
failed, 103.6 minutes; signoff/integ1.toml SIGNOFF PASS, signoff/gridsense.toml SIGNOFF OPEN with the
rows on signoff/pending). The whole modulator (mod_dc) is not measured in CI: a whole run
costs about 40 minutes of one thread (round A, 2026-12-25) and the locked rows need 43 of them, so
CI cuts mod_dc at 6 minutes and model_match at 10 (signoff/pending; docs/failures.md, "Issue 12"). Its figures
below come from private whole runs of the committed circuit and are not signed off. The datasheet
(docs/datasheet.md) has every row at every corner.

| Row (specification) | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Ones density, +0.5 FS through 5 kOhm legs (mod_dc) | 0.74 to 0.76 | 0.7520 | tt | private whole run on the drawn first integrator (round A, 2026-12-25); not measured in CI |
| Ones density at every corner and under mismatch (30 samples) | 0.74 to 0.76 | - | - | not measured in CI; private whole runs with rshunt (round A, 2026-12-25): 0.7520 at tt and ss_cold, 0.7500 at ff_hot, 0.7520 in mismatch samples 1 to 3; the other 27 samples not run |
| Power, clock generator included (mod_dc) | <= 0.4 mW | 0.254 mW | tt | private whole run only (round A, 2026-12-25) |
| First OTA DC gain (ota1_dc) | >= 62 dB | 70.3 dB | ff_hot | met on the schematic |
| First OTA phase margin, integrator load (ota1_loop) | >= 60 deg | 66.5 deg | ff_hot | met on the schematic |
| Second OTA phase margin, integrator load (ota2_loop) | >= 60 deg | 77.0 deg | ff_hot | met on the schematic |
| First integrator settling to 0.05 % (integ1_step) | <= 200 ns | 177.7 ns | ss_cold | met: drawn leaves extracted, bias and clkgen on their schematics |
| The same, drawn and extracted (signoff/integ1.toml) | <= 200 ns | 177.4 ns | ss_cold | met on the drawn leaves; the top cell whole 181.2 ns (project row) |
| Start-up of both CMFB loops after a 1 us ramp, adverse starts (startup) | <= 32 clocks | 31 | ss_cold | met (project rows); the 1 ms ramp not run |
| Bias start-up after a 1 us / 1 ms supply ramp (bias_start) | <= 1 us | 0.32 / 0 us | ss_cold | met |
| In-band input noise at 125 C, .noise estimate (noise) | <= 20 uVrms | 12.9 uVrms | ff_hot | met on the schematic |
| Model SNDR, -6 dBFS 2.094 kHz sine, noise estimate injected (model) | >= 76 dB | 81.3 dB | ff_hot | met (model; 82.3 dB at tt, 81.6 at ss_cold; one record, which spreads by about 2 dB with the noise seed) |
| Model SNDR at typical, stretch (model) | >= 80 dB | 82.3 dB | tt | met (model) |
| Largest in-band tone at 0.004 FS DC, stretch (model) | <= -90 dBFS | -97.1 dBFS | tt | met (model) |
| Model against transistors, five DC inputs (model_match) | <= 0.01 | 0.00195 | tt, ss_cold | not measured in CI (whole runs; pending); private whole runs of round A (2026-12-25) against the model |
| Comparator offset, sigma of 30 samples (comp_offset) | reported | 5.91 mV | tt | reported; the 20 mV budget (3 sigma) missed at ff_hot, 30.6 mV at the summer's CM (project row, pending) |
| Bootstrapped switch, every device's largest gate voltage (sw_ron) | <= 1.32 V | 1.465 V | ff_hot | missed at tt and ff_hot (project row, pending) |
| sinc3 DC gain error; residue at 64 kHz multiples (sinc3_tb) | <= 1 LSB; <= 1 LSB | 1 LSB; 0 LSB | - | met (logic, Verilator) |
| sinc3 bench failures; unknown outputs after reset (sinc3_tb, sinc3_reset) | 0; 0 | 0; 0 | - | met (logic, Verilator and Icarus) |
| sinc3 routed: violations; setup, hold slack with 5 % derate (flow) | 0; >= 0; >= 0 | 0; 211.163 ns; 0.122 ns | slow; fast | met (OpenROAD flow, ihp-sg13g2; 14248.5 um2 of cells) |
<!-- results:end -->

## Use

Set-up and the main job, on a fresh machine (the EDA tools and the kit come with it; `.ci/run` shows
the Debian packages the project adds):

    make sim            # the whole modulator at tt, DC input +0.5 FS (make sim FS=0.25 for another):
                        # prints the minutes elapsed while it runs, then the ones density over 512
                        # clocks, the input it decodes to beside the one measured at the pins, power.
                        # Slow: a whole run takes about 40 minutes of one thread (signoff/sim.toml
                        # gives it 72), not yet the 10 minutes aimed at; CI cuts its own mod_dc runs
                        # at 6 (signoff/pending, docs/failures.md, "Issue 12")
    make test           # the project's tests, the first integrator's layout, the whole sign-off
                        # run of both configurations, the pending list; ends with 'N passed, N failed'
    make integ1-layout  # the drawn first integrator's cells into build/layout (Magic)
    make integ1-extract # those cells extracted, parallel devices merged, into build/extracted_merged:
                        # what both configurations simulate for bootsw, sc1 and ota1
    make model C=tt     # the real-number model at one corner: its block runs, SNDR, idle tone, peaks
    make sinc3          # the decimator's self-checking bench (also sinc3-reset, sinc3-flow)
    make plots          # the datasheet's plots (docs/plots), from the runs they name
    make bench B=ota1_loop C=ss_cold   # one bench at one corner, while designing

The project needs `signoff`, the sign-off tool on the machine: `make test` runs
`signoff run signoff/gridsense.toml` and `signoff run signoff/integ1.toml`, which judge every row of
the specification (locked in `signoff/gridsense.limits.toml` and `signoff/integ1.limits.toml`) and
the project's own rows. Only a run's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints.

## Files

- `rtl/`, `tb/`, `flow/`: the sinc3 decimator, its Verilator and Icarus benches, its OpenROAD flow.
- `model/`: the real-number model and its testbench; `scripts/model_*.tcl` run it with parameters from
  the block benches; `scripts/sndr.tcl` measures SNDR and in-band tones.
- `cells/`: one subcircuit a file. Leaves (kit devices only): ota1, ota2, sc1, sc2, bootsw, summer,
  comp, clkgen, bias. Parents with estimated wire loads: integ1, integ2, gridsense_mod.
- `benches/`: the decks and the Tcl command and post scripts that print the figures.
- `signoff/`: the two configurations (gridsense: the whole modulator; integ1: the drawn first
  integrator), the locked limits' copies, the pending list.
- `layout/`: the Magic Tcl script of the first integrator (its leaves and the top cell), the merged
  extraction script and the make file; the GDS is built, never committed. `docs/integ1_layout.png` is drawn from it by layout/png.py.
- `docs/review.md`: the design review's findings and the runs that answer them.
  `docs/failures.md`: each design failure met, with its cause and fix.
- `tests/`: the project's own tests (`tests/run.tcl` is `make test`), their inputs in `tests/cases/`.
