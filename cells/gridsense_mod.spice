* gridsense_mod: the whole second-order CIFF modulator (parent).
* Ports: vdd vss clk vinp vinn vrefp vrefn dout. vinp/vinn are the input legs (after the source
* impedance), vrefp/vrefn the 0.5 V differential reference, clk 2.048 MHz 0/VDD, dout = v.
* Loop (architecture section 1): x1 += k1 (u - v), x2 += k2 x1, y = u + 8 x1 + 10 x2, v = sign(y).
* The summer takes u from Cs1's bottom plates (usp/usn), which follow the input through the
* bootstrapped switches until p1d falls, after the decision; the 5 kOhm input node carries no summer
* switch (a 'timestep too small' at vinp: docs/failures.md).
* Wire loads are estimates until drawn: 20 fF on each inter-block net (below); the integrators
* carry their own bottom-plate loads and the 20 fF on x1 and x2. Decks .include integ1.spice and
* integ2.spice before this file.
.subckt gridsense_mod vdd vss clk vinp vinn vrefp vrefn dout
xbias ib1 ib2 vcmx vcmo vdd vss bias
xclk clk dout p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd vss clkgen
xi1 vinp vinn usp usn vrefp vrefn vcmx vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ x1p x1n vdd vss integ1
xi2 x1p x1n vcmx vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd vss integ2
xsum usp usn x1p x1n x2p x2n p2 p2d p2db vcmx vcmo ysp ysn vdd vss summer
xcmp ysp ysn cmp dout vb vdd vss comp
* 20 fF estimated wiring on each inter-block net
cw1 vinp vss 20f
cw2 vinn vss 20f
cw3 usp vss 20f
cw4 usn vss 20f
cw5 ysp vss 20f
cw6 ysn vss 20f
cw7 dout vss 20f
cw8 cmp vss 20f
cw9 p1 vss 20f
cw10 p1b vss 20f
cw11 p1d vss 20f
cw12 p1db vss 20f
cw13 p2 vss 20f
cw14 p2b vss 20f
cw15 p2d vss 20f
cw16 p2db vss 20f
cw17 dacp vss 20f
cw18 dacpb vss 20f
cw19 dacn vss 20f
cw20 dacnb vss 20f
cw21 vcmx vss 20f
cw22 vcmo vss 20f
cw23 ib1 vss 20f
cw24 ib2 vss 20f
.ends gridsense_mod
