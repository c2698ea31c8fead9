integ1_step_drawn: the drawn first integrator's largest step, charge-counted, after 32 ordinary clocks
* What is drawn, alone: the integ1 top cell (layout/integ1.tcl: two bootsw, sc1 and ota1 placed and
* wired), which signoff/integ1.toml extracts (the leaves and the wiring between them). The drive, the
* loads and the figures are in benches/integ1_drive.inc: clkgen's phases and bias as they present them.
.include $ROOT/cells/integ1.spice

xi1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n vdd vss integ1
.include $ROOT/benches/integ1_drive.inc
.end
