* summer: passive capacitive feedforward summer (gridsense_modulator)
* Per side: Cu = 60 fF, C1 = 480 fF, C2 = 600 fF with their top plates on ysp (ysn).
* p2 (transfer): every top plate is reset to vcmx (the comparator's input CM) and every bottom plate
*     to vcmo (the CM of u, x1 and x2: all sit at VDD/2), the bottoms on p2d, after the tops: the tops'
*     charge is fixed at p2's fall with the bottoms at vcmo (bottom-plate sampling).
* the rest of the clock (p2d low, which holds all of p1): the bottom plates take up/un, x1p/x1n,
*     x2p/x2n; the tops float, so ysp - ysn = (60 u + 480 x1 + 600 x2) / (1140 fF + parasitics):
*     y = u + 8 x1 + 10 x2, with no common-mode step (inputs and references share VDD/2).
* Every bottom plate is driven in every part of the clock (the u plates through Cs1's bottom plates,
*     which float only in the few ns between p2d's fall and p1d's rise), and the tops, floating while
*     p2 is low, are tied by 1.14 pF to them: no island of the summer alone floats (L2). No
*     p-to-n short and no weak CM hold: nothing loads x1 or x2 in p2 (L6). The input switches open at
*     p2d's rise, long after the comparator's decision at p1's fall (L3), and close at p2d's fall.
* up/un are the sampled input, Cs1's bottom plates: they follow the input through the bootstrapped
* switches while the comparator decides (p1d falls after it) and carry the DAC levels in p2d, when the
* summer's switches are open. The 5 kOhm input node itself carries no summer switch: with u taken
* there, ngspice stopped with 'timestep too small' at vinp (docs/failures.md).
* Capacitors: 60 fF units (6.32u square, 40 um2); Cu 1, C1 8, C2 10 units a side, separate
* instances so layout can interleave them; bottom plate (MINUS) on the input side.
* Switches: transmission gates of low-Vt long-channel devices (NMOS L = 0.5u, PMOS L = 0.3u) for
* nodes at 0.4 to 0.8 V, each on p2d and its complement p2db from clkgen (no own inverters).
* Clock load: p2d 5.5 um x 0.5 um NMOS + 10 um x 0.3 um PMOS gates, p2db 10 um x 0.5 um NMOS +
* 5.5 um x 0.3 um PMOS (each about 60 to 80 fF), p2 2 x 1 um x 0.5 um.
.subckt summer up un x1p x1n x2p x2n p2 p2d p2db vcmx vcmo ysp ysn vdd vss

* ---- capacitors (top plate, PLUS, on ysp/ysn; bottom plate, MINUS, on the input side) ----
XcuP   ysp bup cap_cmim w=6.32u l=6.32u
XcuN   ysn bun cap_cmim w=6.32u l=6.32u
Xc1P1  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P2  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P3  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P4  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P5  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P6  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P7  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P8  ysp b1p cap_cmim w=6.32u l=6.32u
Xc1N1  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N2  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N3  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N4  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N5  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N6  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N7  ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N8  ysn b1n cap_cmim w=6.32u l=6.32u
Xc2P1  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P2  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P3  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P4  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P5  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P6  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P7  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P8  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P9  ysp b2p cap_cmim w=6.32u l=6.32u
Xc2P10 ysp b2p cap_cmim w=6.32u l=6.32u
Xc2N1  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N2  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N3  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N4  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N5  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N6  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N7  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N8  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N9  ysn b2n cap_cmim w=6.32u l=6.32u
Xc2N10 ysn b2n cap_cmim w=6.32u l=6.32u

* ---- p2d low: inputs onto the bottom plates. x1 and x2 TG widths in proportion to their caps
* (2u : 2.5u for 480 : 600 fF, equal RC); u at the 0.5u minimum (its 60 fF hangs on Cs1's bottom
* plate). Ron at ss_cold over 0.4 to 0.7 V: <= 11 kOhm (x1, x2), <= 46 kOhm (u): RC <= 5 ns,
* settled to 1 % in under 30 ns of the 240 ns p1. NMOS gate p2db, PMOS gate p2d ----
XsunP bup p2db up vss sg13_lv_nmos w=0.5u l=0.5u
XsupP bup p2d  up vdd sg13_lv_pmos w=0.5u l=0.3u
XsunN bun p2db un vss sg13_lv_nmos w=0.5u l=0.5u
XsupN bun p2d  un vdd sg13_lv_pmos w=0.5u l=0.3u
Xs1nP b1p p2db x1p vss sg13_lv_nmos w=2u l=0.5u
Xs1pP b1p p2d  x1p vdd sg13_lv_pmos w=2u l=0.3u
Xs1nN b1n p2db x1n vss sg13_lv_nmos w=2u l=0.5u
Xs1pN b1n p2d  x1n vdd sg13_lv_pmos w=2u l=0.3u
Xs2nP b2p p2db x2p vss sg13_lv_nmos w=2.5u l=0.5u
Xs2pP b2p p2d  x2p vdd sg13_lv_pmos w=2.5u l=0.3u
Xs2nN b2n p2db x2n vss sg13_lv_nmos w=2.5u l=0.5u
Xs2pN b2n p2d  x2n vdd sg13_lv_pmos w=2.5u l=0.3u

* ---- p2d: every bottom plate to vcmo (VDD/2). They only have to settle within p2 (240 ns), and
* the bottoms' charge at p2d's fall does not reach the tops (floating since p2's fall): half the
* input switches' width for x1 and x2 (<= 22 kOhm, RC <= 13 ns at ss_cold), u at the minimum ----
XrunP bup p2d  vcmo vss sg13_lv_nmos w=0.5u l=0.5u
XrupP bup p2db vcmo vdd sg13_lv_pmos w=0.5u l=0.3u
XrunN bun p2d  vcmo vss sg13_lv_nmos w=0.5u l=0.5u
XrupN bun p2db vcmo vdd sg13_lv_pmos w=0.5u l=0.3u
Xr1nP b1p p2d  vcmo vss sg13_lv_nmos w=1u l=0.5u
Xr1pP b1p p2db vcmo vdd sg13_lv_pmos w=1u l=0.3u
Xr1nN b1n p2d  vcmo vss sg13_lv_nmos w=1u l=0.5u
Xr1pN b1n p2db vcmo vdd sg13_lv_pmos w=1u l=0.3u
Xr2nP b2p p2d  vcmo vss sg13_lv_nmos w=1.25u l=0.5u
Xr2pP b2p p2db vcmo vdd sg13_lv_pmos w=1.25u l=0.3u
Xr2nN b2n p2d  vcmo vss sg13_lv_nmos w=1.25u l=0.5u
Xr2pN b2n p2db vcmo vdd sg13_lv_pmos w=1.25u l=0.3u

* ---- p2: top plates to vcmx (0.3 V): NMOS L = 0.5u, about 6 kOhm, 7 ns with 1.14 pF. On p2, not
* p2d: the tops are let go first, so the bottoms' switching at p2d's fall cannot change their charge ----
XtrP ysp p2 vcmx vss sg13_lv_nmos w=1u l=0.5u
XtrN ysn p2 vcmx vss sg13_lv_nmos w=1u l=0.5u
.ends summer
