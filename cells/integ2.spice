* integ2: the second integrator (parent) = ota2 + sc2 + two bootstrapped switches sampling x1.
* Ports: x1p x1n = ota1's outputs; outp outn = x2.
* Wire loads are estimates until drawn: 20 fF on each inter-block net, 2 % of each MIM on its
* bottom plate (Cs2 0.4 pF on sp/sn: 8 fF; Ci2 1.0 pF on the outputs: 20 fF; CMFB 0.2 pF: 4 fF).
.subckt integ2 x1p x1n vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db outp outn vdd vss
xbsp x1p sp p1d p1db vdd vss bootsw
xbsn x1n sn p1d p1db vdd vss bootsw
xsc sp sn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db sump sumn outp outn cmfb vdd vss sc2
xota sumn sump outp outn cmfb cmref ib vdd vss ota2
cwsp sp vss 28f
cwsn sn vss 28f
cwop outp vss 44f
cwon outn vss 44f
cwsump sump vss 20f
cwsumn sumn vss 20f
.ends integ2
