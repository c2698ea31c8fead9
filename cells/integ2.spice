* integ2: the second integrator (parent) = ota2 + sc2 + two transmission gates sampling x1.
* Ports: x1p x1n = ota1's outputs; outp outn = x2.
* x1 carries only shaped error, about +-0.15 V a leg around vcmo = VDD/2 (0.39 to 0.69 V at ss_cold),
* from ota1's low-impedance output: a long-channel transmission gate serves (architecture section 3)
* where the input's bootstrapped switch (16 transistors) would cost simulation time in every run (L4).
* NMOS 2u/0.5u (low Vt) and PMOS 2u/0.3u: about 6 kOhm at mid-rail at ss_cold, 2.4 ns with Cs2's
* 0.4 pF by hand, settled far inside p1d's 240 ns (not yet simulated by a bench of its own).
* Bottom-plate sampling: on p1d/p1db.
* Wire loads are estimates until drawn: 20 fF on each inter-block net, 2 % of each MIM on its
* bottom plate (Cs2 0.4 pF on sp/sn: 8 fF; Ci2 1.0 pF on the outputs: 20 fF; CMFB 0.2 pF: 4 fF).
.subckt integ2 x1p x1n vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db outp outn vdd vss
Xtsnp sp p1d  x1p vss sg13_lv_nmos w=2u l=0.5u
Xtspp sp p1db x1p vdd sg13_lv_pmos w=2u l=0.3u
Xtsnn sn p1d  x1n vss sg13_lv_nmos w=2u l=0.5u
Xtspn sn p1db x1n vdd sg13_lv_pmos w=2u l=0.3u
xsc sp sn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db sump sumn outp outn cmfb vdd vss sc2
xota sumn sump outp outn cmfb cmref ib vdd vss ota2
cwsp sp vss 28f
cwsn sn vss 28f
cwop outp vss 44f
cwon outn vss 44f
cwsump sump vss 20f
cwsumn sumn vss 20f
.ends integ2
