* summer: passive capacitive feedforward summer (gridsense_modulator)
* Per side: Cu = 60 fF, C1 = 480 fF, C2 = 600 fF with their top plates on ysp (ysn).
* p1: the bottom plates take up/un, x1p/x1n, x2p/x2n; the top plates float, so
*     ysp - ysn = (60 u + 480 x1 + 600 x2) / (1140 fF + parasitics): y = u + 8 x1 + 10 x2.
* p2: the top plates are reset to vcmx (the comparator's input CM) and each input pair's bottom
*     plates are shorted p to n (R10), so the next p1 moves the tops by the differential part only.
* Capacitors: 60 fF units (6.32u square, 40 um2); Cu 1, C1 8, C2 10 units a side, separate
* instances so layout can interleave them; bottom plate (MINUS) on the input side.
* Switches are transmission gates of low-Vt long-channel devices (NMOS L = 0.5u, PMOS L = 0.3u)
* for inputs at 0.2..0.91 V; the complements come from the summer's own inverters.
* Clock load (gate area): p1 5.0 um2 of NMOS (L = 0.5u) plus one minimum inverter; p2 11.2 um2
* of NMOS (shorts 3.0, CM hold 7.2, top reset 1.0) plus one minimum inverter; the PMOS halves are
* on the summer's own p1b/p2b.
.subckt summer up un x1p x1n x2p x2n p1 p2 vcmx ysp ysn vdd vss

* ---- own inverters for the PMOS gates (p1b: 3 um2, p2b: 9 um2 of PMOS gate, about 40 and 120 fF):
* minimum length, sized to switch well inside the 4.5 ns between p2's fall and p1's rise ----
Xi1n p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xi1p p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xi2n p2b p2 vss vss sg13_lv_nmos w=1u l=0.13u
Xi2p p2b p2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- capacitors (top plate on ysp/ysn) ----
XcuP  ysp bup cap_cmim w=6.32u l=6.32u
XcuN  ysn bun cap_cmim w=6.32u l=6.32u
Xc1P1 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P2 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P3 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P4 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P5 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P6 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P7 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1P8 ysp b1p cap_cmim w=6.32u l=6.32u
Xc1N1 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N2 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N3 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N4 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N5 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N6 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N7 ysn b1n cap_cmim w=6.32u l=6.32u
Xc1N8 ysn b1n cap_cmim w=6.32u l=6.32u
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

* ---- p1: inputs onto the bottom plates. x1 and x2 TG widths in proportion to their caps
* (2u : 2.5u for 480 : 600 fF, equal RC); u at the 0.5u minimum (twice the proportional W).
* Ron at ss_cold over the ranges: <= 11 kOhm (x1, x2), <= 46 kOhm (u): RC <= 5 ns, so the sum
* settles to 1 % in under 30 ns of the 240 ns p1 ----
XsunP bup p1  up  vss sg13_lv_nmos w=0.5u l=0.5u
XsupP bup p1b up  vdd sg13_lv_pmos w=0.5u l=0.3u
XsunN bun p1  un  vss sg13_lv_nmos w=0.5u l=0.5u
XsupN bun p1b un  vdd sg13_lv_pmos w=0.5u l=0.3u
Xs1nP b1p p1  x1p vss sg13_lv_nmos w=2u l=0.5u
Xs1pP b1p p1b x1p vdd sg13_lv_pmos w=2u l=0.3u
Xs1nN b1n p1  x1n vss sg13_lv_nmos w=2u l=0.5u
Xs1pN b1n p1b x1n vdd sg13_lv_pmos w=2u l=0.3u
Xs2nP b2p p1  x2p vss sg13_lv_nmos w=2.5u l=0.5u
Xs2pP b2p p1b x2p vdd sg13_lv_pmos w=2.5u l=0.3u
Xs2nN b2n p1  x2n vss sg13_lv_nmos w=2.5u l=0.5u
Xs2pN b2n p1b x2n vdd sg13_lv_pmos w=2.5u l=0.3u

* ---- p2: bottom plates shorted p to n (at the pair's CM, 0.5..0.66 V): TGs, strong beside the
* CM-hold TGs below (a few kOhm against 0.5 to 2 MOhm), so the p2 differential residue on the
* bottoms stays under about 0.5 % ----
XhunS bup p2  bun vss sg13_lv_nmos w=2u l=0.5u
XhupS bup p2b bun vdd sg13_lv_pmos w=2u l=0.3u
Xh1nS b1p p2  b1n vss sg13_lv_nmos w=2u l=0.5u
Xh1pS b1p p2b b1n vdd sg13_lv_pmos w=2u l=0.3u
Xh2nS b2p p2  b2n vss sg13_lv_nmos w=2u l=0.5u
Xh2pS b2p p2b b2n vdd sg13_lv_pmos w=2u l=0.3u

* ---- p2: weak CM hold of the shorted bottom plates. The short alone leaves their CM floating:
* the tops' CM in p1 then keeps whatever charge it had, decays only by the parasitic ratio
* (about 2 % a clock) and drifts with injection (a failure met: 0.73 V falling to 0.22 V over
* 300 clocks at ss_cold). A long TG from each bottom plate to its own input (p to up, n to un)
* pulls the shorted pair to the pair's CM: about 0.2 to 1 MOhm each, RC <= 150 ns with 600 fF,
* while drawing at most (vp - vn) / 2R, under 1 uA from the OTAs in p2. ----
XlunP bup p2  up  vss sg13_lv_nmos w=0.15u l=8u
XlupP bup p2b up  vdd sg13_lv_pmos w=0.15u l=8u
XlunN bun p2  un  vss sg13_lv_nmos w=0.15u l=8u
XlupN bun p2b un  vdd sg13_lv_pmos w=0.15u l=8u
Xl1nP b1p p2  x1p vss sg13_lv_nmos w=0.15u l=8u
Xl1pP b1p p2b x1p vdd sg13_lv_pmos w=0.15u l=8u
Xl1nN b1n p2  x1n vss sg13_lv_nmos w=0.15u l=8u
Xl1pN b1n p2b x1n vdd sg13_lv_pmos w=0.15u l=8u
Xl2nP b2p p2  x2p vss sg13_lv_nmos w=0.15u l=8u
Xl2pP b2p p2b x2p vdd sg13_lv_pmos w=0.15u l=8u
Xl2nN b2n p2  x2n vss sg13_lv_nmos w=0.15u l=8u
Xl2pN b2n p2b x2n vdd sg13_lv_pmos w=0.15u l=8u

* ---- p2: top plates to vcmx (0.3 V): NMOS L = 0.5u, about 6 kOhm, 7 ns with 1.14 pF ----
XtrP ysp p2 vcmx vss sg13_lv_nmos w=1u l=0.5u
XtrN ysn p2 vcmx vss sg13_lv_nmos w=1u l=0.5u
.ends summer
