* first integrator
*
* ota1 + sc1 + two bootstrapped input switches. Ports: vinp vinn = the input legs after the 5 kOhm
* source resistors; sp sn = the sampled input, Cs1's bottom plates (the summer takes u there);
* outp outn = x1. Drawn whole (layout/integ1.tcl, top cell integ1): the wiring between the leaves
* comes from its extraction, so this netlist holds no wire loads.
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
