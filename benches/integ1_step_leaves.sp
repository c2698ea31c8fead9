integ1_step_leaves: the first integrator's largest step on its drawn leaves, charge-counted, after 32 ordinary clocks
* The drawn leaves (two bootsw, sc1, ota1, each extracted) wired as cells/integ1.spice wires them,
* with the architecture's estimate of the wiring between them (20 fF on each inter-block net,
* architecture section 3) in place of the top cell's drawn wiring. This is the bench of the row
* that names sc1 (integ1_settling_extracted); the top cell is judged whole by integ1_step_drawn.
* The drive, the loads and the figures: benches/integ1_drive.inc.
.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/sc1.spice
.include $ROOT/cells/ota1.spice
.subckt integ1_leaves vinp vinn sp sn vrefp vrefn vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb outp outn vdd vss
xbsp vinp sp p1d p1db vdd vss bootsw
xbsn vinn sn p1d p1db vdd vss bootsw
xsc sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sump sumn outp outn cmfb vdd vss sc1
xota sumn sump outp outn cmfb cmref ib vdd vss ota1
* estimated wiring between the leaves, 20 fF on each inter-block net
cwsp sp vss 20f
cwsn sn vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwsump sump vss 20f
cwsumn sumn vss 20f
.ends integ1_leaves

xi1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n vdd vss integ1_leaves
.include $ROOT/benches/integ1_drive.inc
.end
