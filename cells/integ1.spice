* integ1: the first integrator (parent) = ota1 + sc1 + two bootstrapped input switches.
* Ports: vinp vinn = the input legs after the bench's 5 kOhm source resistors; sp sn = the sampled
* input, the bottom plates of Cs1 (the summer takes u there); outp outn = x1.
* Wire loads are estimates until the block is drawn (architecture section 3): 20 fF on each
* inter-block net and 2 % of each MIM to substrate on its bottom plate (Cs1 2 pF on sp/sn: 40 fF;
* Ci1 8 pF on the outputs: 160 fF; CMFB sense caps 0.2 pF on the outputs: 4 fF).
.subckt integ1 vinp vinn sp sn vrefp vrefn vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db
+ dacp dacpb dacn dacnb outp outn vdd vss
* input sampling: bottom plates of Cs1 follow the input in p1d (bottom-plate sampling)
xbsp vinp sp p1d p1db vdd vss bootsw
xbsn vinn sn p1d p1db vdd vss bootsw
xsc sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sump sumn outp outn cmfb vdd vss sc1
* OTA: inn is sump, inp is sumn, so Ci1 from sump to outp closes a negative loop
xota sumn sump outp outn cmfb cmref ib vdd vss ota1
.ends integ1
