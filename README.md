# gridsense_modulator

The measurement channel of an industrial and automotive sensor chip: a second-order, single-bit,
switched-capacitor CIFF delta-sigma modulator on the IHP SG13G2 kit (sg13_lv devices), at 2.048 MHz,
OSR 128, for an 8 kHz band, with a +-0.5 V differential full scale from a 0.5 V reference, VDD 1.08 to
1.32 V and -40 to 125 C. Every analog block is a hand-written transistor-level SPICE subcircuit
(`cells/`); the benches are plain ngspice decks (`benches/`). Still to come: the sinc3 decimate-by-32
in SystemVerilog and the real-number SystemVerilog model that predicts SNDR (on `signoff/pending`).
The first integrator's leaves are drawn in Magic (`layout/integ1.tcl`) and signed off extracted by
`signoff/integ1.toml`.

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
Schematic netlists with estimated wire loads, except where a row says extracted: the first
integrator's leaves (bootsw, sc1, ota1) are drawn (layout/integ1.tcl, `signoff/integ1.toml`: zero DRC
errors and an LVS match for each). The block figures are the worst of tt, ss_cold and ff_hot from
`signoff sim signoff/gridsense.toml BENCH --corner C` runs of 2026-12-24 (fourth landing), which the
CI run (`bash .ci/run`) repeats. The whole modulator (mod_dc) is not measured in CI: every private
whole run now ends, but each costs about 40 minutes of one thread and the locked rows need 33 of
them, so CI cuts each at 6 minutes (signoff/pending, docs/failures.md). Its figures below come from
ten private whole runs of the committed deck at tt, ss_cold, ff_hot and mismatch samples 1 to 7
(`ngspice -b` with signoff's corner headers, 2026-12-24) and are not signed off.

| Row (specification) | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Ones density, +0.5 FS through 5 kOhm legs (mod_dc) | 0.74 to 0.76 | 0.7500 | tt | private whole run only; not measured in CI |
| Ones density at every corner and under mismatch (30 samples) | 0.74 to 0.76 | 0.7480 | sample 6 (corners 0.7500) | private whole runs of the corners and samples 1 to 7 only; 23 samples not run |
| Power, clock generator included (mod_dc) | <= 0.4 mW | 0.243 mW | tt | private whole run only |
| First OTA DC gain (ota1_dc) | >= 62 dB | 70.3 dB | ff_hot | met on the schematic |
| First OTA phase margin, integrator load (ota1_loop) | >= 60 deg | 70.1 deg | ff_hot | met on the schematic |
| Second OTA phase margin, integrator load (ota2_loop) | >= 60 deg | 74.8 deg | ff_hot | met on the schematic |
| First integrator settling to 0.05 % (integ1_step) | <= 200 ns | 149.5 ns | ss_cold | met on the schematic |
| The same, drawn and extracted (signoff/integ1.toml) | <= 200 ns | 143.1 ns at tt | tt | ss_cold and ff_hot stop at the first clock edge; bias and clkgen not drawn (pending) |
| Bias start-up after a 1 us / 1 ms supply ramp (bias_start) | <= 1 us | 0.31 / 0 us | ss_cold | met |
| In-band input noise at 125 C, .noise estimate (noise) | <= 20 uVrms | 13.5 uVrms | ff_hot | met on the schematic |
| Comparator offset, sigma of 30 samples (comp_offset) | reported | 5.91 mV | tt | reported (10.9 mV at ff_hot) |
| Model, SNDR, sinc3 and its flow | | | | not built yet (pending) |
<!-- results:end -->

## Use

Set-up and the main job, on a fresh machine (the EDA tools and the kit come with it; `.ci/run` shows
the Debian packages the project adds):

    make sim            # the whole modulator at tt, DC input +0.5 FS (make sim FS=0.25 for another):
                        # ones density over 512 clocks, the input it decodes to beside the one
                        # measured at the pins, power. Not working yet: a whole run needs about
                        # 40 minutes and the bench cuts it at 6 like CI's runs (signoff/pending,
                        # docs/failures.md)
    make test           # the project's tests, the first integrator's layout, the whole sign-off
                        # run of both configurations, the pending list; ends with 'N passed, N failed'
    make integ1-layout  # the drawn first integrator's cells into build/layout (Magic)
    make bench B=ota1_loop C=ss_cold   # one bench at one corner, while designing

The project needs `signoff`, the sign-off tool on the machine: `make test` runs
`signoff run signoff/gridsense.toml` and `signoff run signoff/integ1.toml`, which judge every row of
the specification (locked in `signoff/gridsense.limits.toml` and `signoff/integ1.limits.toml`) and
the project's own rows. Only a run's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints.

## Files

- `cells/`: one subcircuit a file. Leaves (kit devices only): ota1, ota2, sc1, sc2, bootsw, summer,
  comp, clkgen, bias. Parents with estimated wire loads: integ1, integ2, gridsense_mod.
- `benches/`: the decks and the Tcl command and post scripts that print the figures.
- `signoff/`: the two configurations (gridsense: the whole modulator; integ1: the drawn first
  integrator), the locked limits' copies, the pending list.
- `layout/`: the Magic Tcl script of the first integrator's leaves and its make file; the GDS is built,
  never committed. `docs/integ1_layout.png` is drawn from it by layout/png.py.
- `docs/review.md`: the design review's findings and the runs that answer them.
  `docs/failures.md`: each design failure met, with its cause and fix.
- `tests/`: the project's own tests (`tests/run.tcl` is `make test`), their inputs in `tests/cases/`.
