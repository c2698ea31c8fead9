# gridsense_modulator

The measurement channel of an industrial and automotive sensor chip: a second-order, single-bit,
switched-capacitor CIFF delta-sigma modulator on the IHP SG13G2 kit (sg13_lv devices), at 2.048 MHz,
OSR 128, for an 8 kHz band, with a +-0.5 V differential full scale from a 0.5 V reference, VDD 1.08 to
1.32 V and -40 to 125 C. Every analog block is a hand-written transistor-level SPICE subcircuit
(`cells/`); the benches are plain ngspice decks (`benches/`). Still to come: the sinc3 decimate-by-32
in SystemVerilog, the real-number SystemVerilog model that predicts SNDR, and the drawn and extracted
first integrator (all on `signoff/pending`).

```
 vinp/vinn --5k--> [bootsw x2] --sp/sn--+--> [sc1: Cs1 2p, Ci1 8p, DAC, SC-CMFB] <==> [ota1] --x1--+
                                        |                                                            |
                     x1 --> [TG x2] ----|---> [sc2: Cs2 0.4p, Ci2 1p, SC-CMFB] <==> [ota2] --x2--+   |
                                        |                                                        |   |
                                        +-- u --> [summer: 1 u + 8 x1 + 10 x2, passive] <--------+---+
                                                | ysp/ysn
 clk --> [clkgen: p1 p1d p2 p2d, cmp, dacp/dacn] <-- v -- [comp: StrongARM + NAND SR latch] --> dout
 [bias: constant-gm on rppd, start-up; ib1 ib2 vcmx = VDD/4, vcmo = VDD/2]
```

Loop (per clock, Vref = 0.5 V): x1 += k1 (u - v), x2 += k2 x1, y = u + 8 x1 + 10 x2, v = sign(y),
with k1 = Cs1/Ci1 = 1/4 and k2 = Cs2/Ci2 = 0.4: STF = 1, NTF = (1 - z^-1)^2.

## Results

<!-- results:begin -->
Schematic netlists with estimated wire loads; nothing is drawn yet. The block figures are the worst
of tt, ss_cold and ff_hot from the clean-clone CI run of commit 83c1e68 (`bash .ci/run`, that is
`signoff run signoff/gridsense.toml`, 2026-12-23: SIGNOFF OPEN, 40 of 63 specification items passed,
every failure on signoff/pending). The whole modulator
(mod_dc) is not measured in CI: a whole run takes 32 minutes of one thread at tt, and the runs at
ss_cold, ff_hot and under mismatch still stop with 'timestep too small' before their end, so each is
cut at 6 minutes (signoff/pending, docs/failures.md). Its figures below come from one private whole
run of the committed deck at tt (`ngspice -b` with signoff's corner header, 2026-12-23) and are not
signed off.

| Row (specification) | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Ones density, +0.5 FS through 5 kOhm legs (mod_dc) | 0.74 to 0.76 | 0.7520 | tt | private whole run only; not measured in CI |
| Ones density at every corner and under mismatch (30 samples) | 0.74 to 0.76 | 0.748 at ff_hot (second landing, reltol 1e-3) | tt, ff_hot | ss_cold and the samples never reached their end |
| Power, clock generator included (mod_dc) | <= 0.4 mW | 0.222 mW | tt | private whole run only |
| First OTA DC gain (ota1_dc) | >= 62 dB | 79.8 dB | ss_cold | met on the schematic |
| First OTA phase margin, integrator load (ota1_loop) | >= 60 deg | 70.8 deg | ff_hot | met on the schematic |
| Second OTA phase margin, integrator load (ota2_loop) | >= 60 deg | 74.8 deg | ff_hot | met on the schematic |
| First integrator settling to 0.05 % (integ1_step) | <= 200 ns | 216.3 ns | ss_cold | missed (least 119.6 ns, ff_hot) |
| Bias start-up after a 1 us / 1 ms supply ramp (bias_start) | <= 1 us | 0.31 / 0 us | ss_cold | met |
| In-band input noise at 125 C, .noise estimate (noise) | <= 20 uVrms | 13.2 uVrms | ff_hot | met on the schematic |
| Comparator offset, sigma of 30 samples (comp_offset) | reported | 5.98 mV | tt | reported |
| Model, SNDR, sinc3 and its flow | | | | not built yet (pending) |
<!-- results:end -->

## Use

Set-up and the main job, on a fresh machine (the EDA tools and the kit come with it; `.ci/run` shows
the Debian packages the project adds):

    make sim            # the whole modulator at tt, DC input +0.5 FS (make sim FS=0.25 for another):
                        # ones density over 512 clocks, the input it decodes to beside the one
                        # measured at the pins, power. Not working yet: a whole run needs about
                        # 32 minutes and the bench cuts it at 6 like CI's runs (signoff/pending,
                        # docs/failures.md)
    make test           # the project's tests, the whole sign-off run, the pending list;
                        # ends with 'N passed, N failed'
    make bench B=ota1_loop C=ss_cold   # one bench at one corner, while designing

The project needs `signoff`, the sign-off tool on the machine: `make test` runs
`signoff run signoff/gridsense.toml`, which judges every row of the specification (locked in
`signoff/gridsense.limits.toml`) and the project's own rows. Only its last line `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which CI prints.

## Files

- `cells/`: one subcircuit a file. Leaves (kit devices only): ota1, ota2, sc1, sc2, bootsw, summer,
  comp, clkgen, bias. Parents with estimated wire loads: integ1, integ2, gridsense_mod.
- `benches/`: the decks and the Tcl command and post scripts that print the figures.
- `signoff/`: the configuration, the locked limits' copy, the pending list.
- `docs/review.md`: the design review's findings and the runs that answer them.
  `docs/failures.md`: each design failure met, with its cause and fix.
- `tests/`: the project's own tests (`tests/run.tcl` is `make test`), their inputs in `tests/cases/`.
