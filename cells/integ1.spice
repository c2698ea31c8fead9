* integ1: the first integrator (parent) = ota1 + sc1 + two bootstrapped input switches.
* Ports: vinp vinn = the input legs after the bench's 5 kOhm source resistors; sp sn = the sampled
* input, the bottom plates of Cs1 (the summer takes u there); outp outn = x1.
* Wire loads: the leaves bootsw, sc1 and ota1 are drawn (layout/integ1.tcl), and both configurations
* simulate them extracted (signoff/integ1.toml, signoff/gridsense.toml): each carries its own wiring and
* its MIMs' bottom plates. The former estimates of those (2 % of each MIM to substrate: Cs1 2 pF on
* sp/sn 40 fF, Ci1 8 pF and the CMFB sense caps on the outputs 164 fF) are gone; the extraction found
* more (sump about 700 fF, outp 390, sp 134). What is left is the wiring between the leaves, which is
* not drawn (this parent has no layout): the estimate of 20 fF on each inter-block net (architecture
* section 3).
.subckt integ1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb outp outn vdd vss
* input sampling: bottom plates of Cs1 follow the input in p1d (bottom-plate sampling)
xbsp vinp sp p1d p1db vdd vss bootsw
xbsn vinn sn p1d p1db vdd vss bootsw
xsc sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sump sumn outp outn cmfb vdd vss sc1
* OTA: inn is sump, inp is sumn, so Ci1 from sump to outp closes a negative loop
xota sumn sump outp outn cmfb cmref ib vdd vss ota1
* estimated wiring between the drawn leaves (not drawn), 20 fF on each inter-block net
cwsp sp vss 20f
cwsn sn vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwsump sump vss 20f
cwsumn sumn vss 20f
.ends integ1
