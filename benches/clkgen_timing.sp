clkgen_timing: non-overlap, delays, DAC break-before-make, edge times and supply current of clkgen
* Design review R10, first-landing review L8. clkgen alone, clk from the bench at 2.048 MHz
* (0/VDD, 50 %), each output loaded as gridsense_mod loads it.
* Loads (L8): every gate that gridsense_mod, integ1, integ2, sc1, sc2, summer, bootsw (x2) and comp put
* on a clkgen output is a kit device here (sg13_lv_nmos/pmos of the same w, l, ng; m counts equal
* gates), plus the 20 fF wire of gridsense_mod on each net, so the load is the kit's gate capacitance.
* Each device's source and drain (and a PMOS bulk at vdd) sit at a fixed bench level, the DC level of
* the node it sees: switches at the node they pass (vcmx = VDD/4 for Cs top plates, summing nodes and
* the summer's tops; vcmo = VDD/2 for x1, x2, the input CM and the CMFB refresh nodes; vrefp, vrefn
* for the DAC), the cmref/cmfb side of the CMFB switches at vcmx (cmref is 0.21 to 0.34 V over the
* corners), gates of logic (comparator clock inverters, bootsw's control) with source and drain at their
* own rail. The internal loads of clkgen (its NORs, NANDs and cmp inverter) are in Xdut itself.
* The nodes they see move in the circuit (the summing node jumps 0..0.7 V at p2's rise): a fixed
* level is the state between edges. Each net's gates hang behind a 0 V source that measures the
* charge: load_X_ff = charge over one clock (both edges, |i|) / (2 VDD) + the 20 fF wire.
*   p1    sc1 p1 top-plate NMOS 2 x 4u/0.5u ng=2, sc2 2 x 1.5u/0.5u, CMFB refresh NMOS 8 x 1u/0.5u
*   p1b   CMFB refresh PMOS 8 x 1u/0.3u (sc1, sc2)
*   p1d   integ2's x1 gate NMOS 2 x 2u/0.5u; bootsw ctl x2 (Xpgon 1u/0.13u, Xpu 1u/0.13u p,
*         NOR Xn1p 1u/0.13u p and Xn1n 0.5u/0.13u, delay inverter 0.3u/0.5u n and 0.6u/0.5u p)
*   p1db  integ2's x1 gate PMOS 2 x 2u/0.3u; bootsw ctlb x2 (Xgo2 1u/0.13u)
*   p2    sc1 top-plate TG NMOS 2 x 16u/0.5u ng=4, sc2 2 x 4u/0.5u ng=2, summer top reset 2 x 1u/0.5u,
*         CMFB NMOS 8 x 1u/0.5u
*   p2b   sc1 top-plate TG PMOS 2 x 20u/0.13u ng=4, sc2 2 x 4u/0.3u ng=2, CMFB PMOS 8 x 1u/0.3u
*   p2d   sc2 bottom short NMOS 4u/0.5u ng=2 and 2 x 2u/0.5u to vcmo; summer input PMOS (2 x 0.5u,
*         2 x 2u, 2 x 2.5u at 0.3u) and bottom reset NMOS (2 x 0.5u, 2 x 1u, 2 x 1.25u at 0.5u)
*   p2db  the complements: sc2 PMOS 4u/0.3u ng=2 and 2 x 2u/0.3u; summer input NMOS (2 x 0.5u, 2 x 2u,
*         2 x 2.5u at 0.5u) and bottom reset PMOS (2 x 0.5u, 2 x 1u, 2 x 1.25u at 0.3u)
*   cmp   comp's clock inverters: 4u/0.13u ng=2 p and 2u/0.13u n (cmpb), 1.5u/0.13u p and 0.9u/0.13u n
*   dacp, dacn  sc1 DAC NMOS 4u/0.13u ng=2 at vrefn; dacpb, dacnb  sc1 DAC PMOS 8u/0.13u ng=2 at vrefp
* (The first landing put 150 fF on every phase and 30 fF on cmp and the DAC phases.)
* What the loads come to (load_X_ff, wire included; runs `signoff sim signoff/gridsense.toml
* clkgen_timing --corner C` of 2026-12-24; tt, then ss_cold to ff_hot in brackets): p2 196 (170 to
* 225) fF, p2b 77, p2d 71, p2db 67, p1 86 (77 to 97), p1b 32, p1d 50, p1db 30, cmp 33, the DAC phases
* 25 to 30 fF. The first-landing review's estimate (p2 about 0.55 to 0.6 pF, p1 about 0.25 pF) is
* about three times what the kit's devices hold: with source and drain at vcmx a switch's channel
* forms only above vcmx + Vt.
* Check against the circuit: mod_dc's deck cut to 14 clocks, with a step limiter (a windowed 4 GHz
* sine, about 18 ps a step) from 0 to 32 ns after each clk edge on top of its own, run by hand with
* signoff's corner header (ngspice -b, tt and ss_cold, 2026-12-24), 10-90 % edges of clock 12.
* Every edge of p1, p1b, p1d, p1db, p2, p2b, p2d, p2db and cmp (the DAC phases were not compared)
* is within 10 % of the modulator's here (cmp's and p1d's rise 10 % faster here at tt, p2db's fall
* 10 % faster at ss_cold), and the slowest edge is the same, p2b's rise: 0.419 ns in the
* circuit against 0.410 ns here at tt, 0.527 against 0.519 ns at ss_cold; except p1's and p2's own
* edges, which are slower here (p2's rise 0.471 ns against 0.340 ns in the circuit at ss_cold, its
* fall 0.353 against 0.284 ns, p1's rise 0.251 against 0.219 ns): in the circuit their switches' plates float at the edge
* (bottom-plate sampling) and follow the gate, where this bench holds them at a fixed level. At
* 18 ps a step an edge of 0.15 ns holds about 8 points: read these to about 10 %.
* v comes from an ideal bench sample-and-hold that takes a new value right at cmp's rise
* (just after p1 falls), alternating 1, 0, 1 over cycles 2, 3, 4: the earliest v can change.
* Figures (thresholds at VDD/2):
*   tno_ns      smaller of (p2 rise - p1d fall) and (p1 rise - p2d fall)
*   tno_all_ns  the same with complements: from the later of (p1d fall, p1db rise) to the
*               earlier of (p2 rise, p2b fall), and the mirror
*   td_ns       smallest of p1->p1d and p2->p2d delays, rising and falling edges
*   dac_gap_ns  break-before-make: from the old DAC phase's turn-off (later of dacX fall,
*               dacXb rise) to the new one's turn-on (earlier of dacY rise, dacYb fall), both ways
*   v_setup_ns  from v's change to the next DAC phase turn-on (the smaller of both ways)
*   p1_high_ns, p2_high_ns, high_min_ns (the shorter)
*   idd_ua      average VDD current over two clock periods with the loads above
*   tr_X_ns, tf_X_ns  10-90 % rise and 90-10 % fall time of each output X (13 nets)
*   edge_max_ns the slowest of those 26 edges; the line edge_max_at names its net and edge
*   load_X_ff   the modulator's load on X as carried here (gate charge / VDD + 20 fF wire)

.param tclk=488.28125n
Vdd vdd 0 {vdd}
Vpv pv 0 {vdd}
Vck clk 0 PULSE(0 {vdd} 50n 0.1n 0.1n 244.04n {tclk})
* bench v: q changes in the middle of p1 (clk high); h samples q while cmp is high.
Vq q 0 PULSE(0 {vdd} 150n 0.1n 0.1n {tclk} {2*tclk})
Ssh q h cmp 0 swsh
Ch h 0 10f
Ev v 0 h 0 1
.model swsh sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

Xdut clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd 0 clkgen

* ---- the modulator's loads (L8) ----
* bench levels for the loads' sources and drains (their own sources, not the clkgen supply)
Vlx lx 0 {vdd/4}
Vlo lo 0 {vdd/2}
Vlh lh 0 {vdd}
Vlrp lrp 0 {vrefp}
Vlrn lrn 0 {vrefn}
* 20 fF wire on each net (gridsense_mod cw9..cw20, cw8)
Cw1 p1 0 20f
Cw2 p1b 0 20f
Cw3 p1d 0 20f
Cw4 p1db 0 20f
Cw5 p2 0 20f
Cw6 p2b 0 20f
Cw7 p2d 0 20f
Cw8 p2db 0 20f
Cw9 cmp 0 20f
Cw10 dacp 0 20f
Cw11 dacpb 0 20f
Cw12 dacn 0 20f
Cw13 dacnb 0 20f
* 0 V sources: each net's gates behind one (charge measured)
Vsp1 p1 gp1 0
Vsp1b p1b gp1b 0
Vsp1d p1d gp1d 0
Vsp1db p1db gp1db 0
Vsp2 p2 gp2 0
Vsp2b p2b gp2b 0
Vsp2d p2d gp2d 0
Vsp2db p2db gp2db 0
Vscmp cmp gcmp 0
Vsdp dacp gdacp 0
Vsdpb dacpb gdacpb 0
Vsdn dacn gdacn 0
Vsdnb dacnb gdacnb 0
* p1: sc1 XtrP/N, sc2 XtrP/N (top plates to vcmx); sc1/sc2 Xr1n (to vcmo), Xr2n (to cmref)
XLa1 lx gp1 lx 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XLa2 lx gp1 lx 0 sg13_lv_nmos w=1.5u l=0.5u m=2
XLa3 lo gp1 lo 0 sg13_lv_nmos w=1u l=0.5u m=4
XLa4 lx gp1 lx 0 sg13_lv_nmos w=1u l=0.5u m=4
* p1b: sc1/sc2 Xr1p (vcmo), Xr2p (cmref)
XLb1 lo gp1b lo lh sg13_lv_pmos w=1u l=0.3u m=4
XLb2 lx gp1b lx lh sg13_lv_pmos w=1u l=0.3u m=4
* p1d: integ2 Xtsnp/Xtsnn (x1); bootsw x2 on ctl: Xpgon (bb, grounded as ctl rises), Xpu and NOR
* Xn1p (vdd), NOR Xn1n (vss), delay inverter Xd1n/Xd1p
XLc1 lo gp1d lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLc2 0 gp1d 0 0 sg13_lv_nmos w=1u l=0.13u m=2
XLc3 lh gp1d lh lh sg13_lv_pmos w=1u l=0.13u m=4
XLc4 0 gp1d 0 0 sg13_lv_nmos w=0.5u l=0.13u m=2
XLc5 0 gp1d 0 0 sg13_lv_nmos w=0.3u l=0.5u m=2
XLc6 lh gp1d lh lh sg13_lv_pmos w=0.6u l=0.5u m=2
* p1db: integ2 Xtspp/Xtspn (x1); bootsw x2 on ctlb: Xgo2 (source on vss)
XLd1 lo gp1db lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLd2 0 gp1db 0 0 sg13_lv_nmos w=1u l=0.13u m=2
* p2: sc1 XtnP/N, sc2 XtnP/N (top plates to the summing nodes), summer XtrP/N (tops to vcmx),
* sc1/sc2 Xr4n (cmfb), Xr3n (outputs, vcmo)
XLe1 lx gp2 lx 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=2
XLe2 lx gp2 lx 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
XLe3 lx gp2 lx 0 sg13_lv_nmos w=1u l=0.5u m=2
XLe4 lx gp2 lx 0 sg13_lv_nmos w=1u l=0.5u m=4
XLe5 lo gp2 lo 0 sg13_lv_nmos w=1u l=0.5u m=4
* p2b: sc1 XtpP/N, sc2 XtpP/N, sc1/sc2 Xr4p (cmfb), Xr3p (outputs)
XLf1 lx gp2b lx lh sg13_lv_pmos w=20u l=0.13u ng=4 m=2
XLf2 lx gp2b lx lh sg13_lv_pmos w=4u l=0.3u ng=2 m=2
XLf3 lx gp2b lx lh sg13_lv_pmos w=1u l=0.3u m=4
XLf4 lo gp2b lo lh sg13_lv_pmos w=1u l=0.3u m=4
* p2d: sc2 XshN, XvcN/XvnN; summer XrunP/N, Xr1nP/N, Xr2nP/N (bottoms to vcmo),
* summer XsupP/N, Xs1pP/N, Xs2pP/N (inputs u, x1, x2 at VDD/2)
XLg1 lo gp2d lo 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLg2 lo gp2d lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLg3 lo gp2d lo 0 sg13_lv_nmos w=0.5u l=0.5u m=2
XLg4 lo gp2d lo 0 sg13_lv_nmos w=1u l=0.5u m=2
XLg5 lo gp2d lo 0 sg13_lv_nmos w=1.25u l=0.5u m=2
XLg6 lo gp2d lo lh sg13_lv_pmos w=0.5u l=0.3u m=2
XLg7 lo gp2d lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLg8 lo gp2d lo lh sg13_lv_pmos w=2.5u l=0.3u m=2
* p2db: sc2 XshP, XvcP/XvnP; summer XrupP/N, Xr1pP/N, Xr2pP/N; summer XsunP/N, Xs1nP/N, Xs2nP/N
XLh1 lo gp2db lo lh sg13_lv_pmos w=4u l=0.3u ng=2
XLh2 lo gp2db lo lh sg13_lv_pmos w=2u l=0.3u m=2
XLh3 lo gp2db lo lh sg13_lv_pmos w=0.5u l=0.3u m=2
XLh4 lo gp2db lo lh sg13_lv_pmos w=1u l=0.3u m=2
XLh5 lo gp2db lo lh sg13_lv_pmos w=1.25u l=0.3u m=2
XLh6 lo gp2db lo 0 sg13_lv_nmos w=0.5u l=0.5u m=2
XLh7 lo gp2db lo 0 sg13_lv_nmos w=2u l=0.5u m=2
XLh8 lo gp2db lo 0 sg13_lv_nmos w=2.5u l=0.5u m=2
* cmp: comp XMci1/XMci2 (cmpb inverter), XMk3/XMk4 (the kickback dummies' inverter)
XLi1 lh gcmp lh lh sg13_lv_pmos w=4u l=0.13u ng=2
XLi2 0 gcmp 0 0 sg13_lv_nmos w=2u l=0.13u
XLi3 lh gcmp lh lh sg13_lv_pmos w=1.5u l=0.13u
XLi4 0 gcmp 0 0 sg13_lv_nmos w=0.9u l=0.13u
* DAC phases: sc1 XdpN (dacp), XdpP (dacpb), XdnP (dacn), XdnN (dacnb)
XLj1 lrn gdacp lrn 0 sg13_lv_nmos w=4u l=0.13u ng=2
XLj2 lrp gdacpb lrp lh sg13_lv_pmos w=8u l=0.13u ng=2
XLj3 lrn gdacn lrn 0 sg13_lv_nmos w=4u l=0.13u ng=2
XLj4 lrp gdacnb lrp lh sg13_lv_pmos w=8u l=0.13u ng=2

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(cmp) v(v) v(dacp) v(dacpb) v(dacn) v(dacnb) v(pv) i(vdd)
save i(vsp1) i(vsp1b) i(vsp1d) i(vsp1db) i(vsp2) i(vsp2b) i(vsp2d) i(vsp2db) i(vscmp) i(vsdp) i(vsdpb) i(vsdn) i(vsdnb)
tran 20p 2.4u
let vh = v(pv)[0]/2
let v10 = v(pv)[0]*0.1
let v90 = v(pv)[0]*0.9
* cycle 2: clk rises at 1026.6 ns, falls at 1270.7 ns; cycle 3 rises at 1514.9 ns
meas tran p1r  WHEN v(p1)=$&vh RISE=1 TD=1020n
meas tran p1dr WHEN v(p1d)=$&vh RISE=1 TD=1020n
meas tran p1f  WHEN v(p1)=$&vh FALL=1 TD=1265n
meas tran p1df WHEN v(p1d)=$&vh FALL=1 TD=1265n
meas tran p1dbr WHEN v(p1db)=$&vh RISE=1 TD=1265n
meas tran p2r  WHEN v(p2)=$&vh RISE=1 TD=1265n
meas tran p2bf WHEN v(p2b)=$&vh FALL=1 TD=1265n
meas tran p2dr WHEN v(p2d)=$&vh RISE=1 TD=1265n
meas tran p2f  WHEN v(p2)=$&vh FALL=1 TD=1510n
meas tran p2df WHEN v(p2d)=$&vh FALL=1 TD=1510n
meas tran p2dbr WHEN v(p2db)=$&vh RISE=1 TD=1510n
meas tran p1r2 WHEN v(p1)=$&vh RISE=1 TD=1510n
meas tran p1bf2 WHEN v(p1b)=$&vh FALL=1 TD=1510n
* DAC: v = 1 in cycle 2, 0 in cycle 3, 1 in cycle 4
meas tran dpf  WHEN v(dacp)=$&vh FALL=1 TD=1510n
meas tran dpbr WHEN v(dacpb)=$&vh RISE=1 TD=1510n
meas tran vf   WHEN v(v)=$&vh FALL=1 TD=1700n
meas tran dnr  WHEN v(dacn)=$&vh RISE=1 TD=1700n
meas tran dnbf WHEN v(dacnb)=$&vh FALL=1 TD=1700n
meas tran dnf  WHEN v(dacn)=$&vh FALL=1 TD=1990n
meas tran dnbr WHEN v(dacnb)=$&vh RISE=1 TD=1990n
meas tran vr   WHEN v(v)=$&vh RISE=1 TD=2190n
meas tran dpr  WHEN v(dacp)=$&vh RISE=1 TD=2190n
meas tran dpbf WHEN v(dacpb)=$&vh FALL=1 TD=2190n
meas tran iavg AVG i(vdd) FROM=1020n TO=1996.5625n
* 10-90 % edges: the first rise and the first fall of each net after 1020 ns (clk's rise of
* cycle 2 at 1026.6 ns: no edge is under way at 1020 ns; dacn's first edges are in cycle 3)
meas tran a1 WHEN v(p1)=$&v10 RISE=1 TD=1020n
meas tran b1 WHEN v(p1)=$&v90 RISE=1 TD=1020n
meas tran c1 WHEN v(p1)=$&v90 FALL=1 TD=1020n
meas tran d1 WHEN v(p1)=$&v10 FALL=1 TD=1020n
meas tran a2 WHEN v(p1b)=$&v10 RISE=1 TD=1020n
meas tran b2 WHEN v(p1b)=$&v90 RISE=1 TD=1020n
meas tran c2 WHEN v(p1b)=$&v90 FALL=1 TD=1020n
meas tran d2 WHEN v(p1b)=$&v10 FALL=1 TD=1020n
meas tran a3 WHEN v(p1d)=$&v10 RISE=1 TD=1020n
meas tran b3 WHEN v(p1d)=$&v90 RISE=1 TD=1020n
meas tran c3 WHEN v(p1d)=$&v90 FALL=1 TD=1020n
meas tran d3 WHEN v(p1d)=$&v10 FALL=1 TD=1020n
meas tran a4 WHEN v(p1db)=$&v10 RISE=1 TD=1020n
meas tran b4 WHEN v(p1db)=$&v90 RISE=1 TD=1020n
meas tran c4 WHEN v(p1db)=$&v90 FALL=1 TD=1020n
meas tran d4 WHEN v(p1db)=$&v10 FALL=1 TD=1020n
meas tran a5 WHEN v(p2)=$&v10 RISE=1 TD=1020n
meas tran b5 WHEN v(p2)=$&v90 RISE=1 TD=1020n
meas tran c5 WHEN v(p2)=$&v90 FALL=1 TD=1020n
meas tran d5 WHEN v(p2)=$&v10 FALL=1 TD=1020n
meas tran a6 WHEN v(p2b)=$&v10 RISE=1 TD=1020n
meas tran b6 WHEN v(p2b)=$&v90 RISE=1 TD=1020n
meas tran c6 WHEN v(p2b)=$&v90 FALL=1 TD=1020n
meas tran d6 WHEN v(p2b)=$&v10 FALL=1 TD=1020n
meas tran a7 WHEN v(p2d)=$&v10 RISE=1 TD=1020n
meas tran b7 WHEN v(p2d)=$&v90 RISE=1 TD=1020n
meas tran c7 WHEN v(p2d)=$&v90 FALL=1 TD=1020n
meas tran d7 WHEN v(p2d)=$&v10 FALL=1 TD=1020n
meas tran a8 WHEN v(p2db)=$&v10 RISE=1 TD=1020n
meas tran b8 WHEN v(p2db)=$&v90 RISE=1 TD=1020n
meas tran c8 WHEN v(p2db)=$&v90 FALL=1 TD=1020n
meas tran d8 WHEN v(p2db)=$&v10 FALL=1 TD=1020n
meas tran a9 WHEN v(cmp)=$&v10 RISE=1 TD=1020n
meas tran b9 WHEN v(cmp)=$&v90 RISE=1 TD=1020n
meas tran c9 WHEN v(cmp)=$&v90 FALL=1 TD=1020n
meas tran d9 WHEN v(cmp)=$&v10 FALL=1 TD=1020n
meas tran a10 WHEN v(dacp)=$&v10 RISE=1 TD=1020n
meas tran b10 WHEN v(dacp)=$&v90 RISE=1 TD=1020n
meas tran c10 WHEN v(dacp)=$&v90 FALL=1 TD=1020n
meas tran d10 WHEN v(dacp)=$&v10 FALL=1 TD=1020n
meas tran a11 WHEN v(dacpb)=$&v10 RISE=1 TD=1020n
meas tran b11 WHEN v(dacpb)=$&v90 RISE=1 TD=1020n
meas tran c11 WHEN v(dacpb)=$&v90 FALL=1 TD=1020n
meas tran d11 WHEN v(dacpb)=$&v10 FALL=1 TD=1020n
meas tran a12 WHEN v(dacn)=$&v10 RISE=1 TD=1020n
meas tran b12 WHEN v(dacn)=$&v90 RISE=1 TD=1020n
meas tran c12 WHEN v(dacn)=$&v90 FALL=1 TD=1020n
meas tran d12 WHEN v(dacn)=$&v10 FALL=1 TD=1020n
meas tran a13 WHEN v(dacnb)=$&v10 RISE=1 TD=1020n
meas tran b13 WHEN v(dacnb)=$&v90 RISE=1 TD=1020n
meas tran c13 WHEN v(dacnb)=$&v90 FALL=1 TD=1020n
meas tran d13 WHEN v(dacnb)=$&v10 FALL=1 TD=1020n
* gate charge of each net's loads over a window that holds one rise and one fall of it
* (one clock from 1020 ns; dacp 1250 to 1600 ns, dacn 1700 to 2100 ns)
let q1 = abs(i(vsp1))
let q2 = abs(i(vsp1b))
let q3 = abs(i(vsp1d))
let q4 = abs(i(vsp1db))
let q5 = abs(i(vsp2))
let q6 = abs(i(vsp2b))
let q7 = abs(i(vsp2d))
let q8 = abs(i(vsp2db))
let q9 = abs(i(vscmp))
let q10 = abs(i(vsdp))
let q11 = abs(i(vsdpb))
let q12 = abs(i(vsdn))
let q13 = abs(i(vsdnb))
meas tran g1 INTEG q1 FROM=1020n TO=1508n
meas tran g2 INTEG q2 FROM=1020n TO=1508n
meas tran g3 INTEG q3 FROM=1020n TO=1508n
meas tran g4 INTEG q4 FROM=1020n TO=1508n
meas tran g5 INTEG q5 FROM=1020n TO=1508n
meas tran g6 INTEG q6 FROM=1020n TO=1508n
meas tran g7 INTEG q7 FROM=1020n TO=1508n
meas tran g8 INTEG q8 FROM=1020n TO=1508n
meas tran g9 INTEG q9 FROM=1020n TO=1508n
meas tran g10 INTEG q10 FROM=1250n TO=1600n
meas tran g11 INTEG q11 FROM=1250n TO=1600n
meas tran g12 INTEG q12 FROM=1700n TO=2100n
meas tran g13 INTEG q13 FROM=1700n TO=2100n
* non-overlap
let tno1 = p2r - p1df
let tno2 = p1r2 - p2df
let tno = tno1
if tno2 < tno
  let tno = tno2
end
let tno_ns = tno*1e9
* non-overlap with complements
let off1 = p1df
if p1dbr > off1
  let off1 = p1dbr
end
let on1 = p2r
if p2bf < on1
  let on1 = p2bf
end
let off2 = p2df
if p2dbr > off2
  let off2 = p2dbr
end
let on2 = p1r2
if p1bf2 < on2
  let on2 = p1bf2
end
let tnoa = on1 - off1
if (on2 - off2) < tnoa
  let tnoa = on2 - off2
end
let tno_all_ns = tnoa*1e9
* delays p1->p1d and p2->p2d, both edges
let tda = p1dr - p1r
let tdb = p1df - p1f
let tdc = p2dr - p2r
let tdd = p2df - p2f
let td = tda
if tdb < td
  let td = tdb
end
if tdc < td
  let td = tdc
end
if tdd < td
  let td = tdd
end
let td_ns = td*1e9
* phase widths
let p1_high_ns = (p1f - p1r)*1e9
let p2_high_ns = (p2f - p2r)*1e9
let high_min_ns = p1_high_ns
if p2_high_ns < high_min_ns
  let high_min_ns = p2_high_ns
end
* DAC break-before-make, 1 -> 0 (dacp off, then dacn on) and 0 -> 1
let offp = dpf
if dpbr > offp
  let offp = dpbr
end
let onn = dnr
if dnbf < onn
  let onn = dnbf
end
let offn = dnf
if dnbr > offn
  let offn = dnbr
end
let onp = dpr
if dpbf < onp
  let onp = dpbf
end
let gap = onn - offp
if (onp - offn) < gap
  let gap = onp - offn
end
let dac_gap_ns = gap*1e9
let vs = onn - vf
if (onp - vr) < vs
  let vs = onp - vr
end
let v_setup_ns = vs*1e9
let idd_ua = -iavg*1e6
* edge times, ps resolution
let tr_p1_ns = floor((b1 - a1)*1e12 + 0.5)/1000
let tf_p1_ns = floor((d1 - c1)*1e12 + 0.5)/1000
let tr_p1b_ns = floor((b2 - a2)*1e12 + 0.5)/1000
let tf_p1b_ns = floor((d2 - c2)*1e12 + 0.5)/1000
let tr_p1d_ns = floor((b3 - a3)*1e12 + 0.5)/1000
let tf_p1d_ns = floor((d3 - c3)*1e12 + 0.5)/1000
let tr_p1db_ns = floor((b4 - a4)*1e12 + 0.5)/1000
let tf_p1db_ns = floor((d4 - c4)*1e12 + 0.5)/1000
let tr_p2_ns = floor((b5 - a5)*1e12 + 0.5)/1000
let tf_p2_ns = floor((d5 - c5)*1e12 + 0.5)/1000
let tr_p2b_ns = floor((b6 - a6)*1e12 + 0.5)/1000
let tf_p2b_ns = floor((d6 - c6)*1e12 + 0.5)/1000
let tr_p2d_ns = floor((b7 - a7)*1e12 + 0.5)/1000
let tf_p2d_ns = floor((d7 - c7)*1e12 + 0.5)/1000
let tr_p2db_ns = floor((b8 - a8)*1e12 + 0.5)/1000
let tf_p2db_ns = floor((d8 - c8)*1e12 + 0.5)/1000
let tr_cmp_ns = floor((b9 - a9)*1e12 + 0.5)/1000
let tf_cmp_ns = floor((d9 - c9)*1e12 + 0.5)/1000
let tr_dacp_ns = floor((b10 - a10)*1e12 + 0.5)/1000
let tf_dacp_ns = floor((d10 - c10)*1e12 + 0.5)/1000
let tr_dacpb_ns = floor((b11 - a11)*1e12 + 0.5)/1000
let tf_dacpb_ns = floor((d11 - c11)*1e12 + 0.5)/1000
let tr_dacn_ns = floor((b12 - a12)*1e12 + 0.5)/1000
let tf_dacn_ns = floor((d12 - c12)*1e12 + 0.5)/1000
let tr_dacnb_ns = floor((b13 - a13)*1e12 + 0.5)/1000
let tf_dacnb_ns = floor((d13 - c13)*1e12 + 0.5)/1000
* the slowest edge and its name
let edge_max_ns = tr_p1_ns
set edge_at = "p1 rise"
if tf_p1_ns > edge_max_ns
  let edge_max_ns = tf_p1_ns
  set edge_at = "p1 fall"
end
if tr_p1b_ns > edge_max_ns
  let edge_max_ns = tr_p1b_ns
  set edge_at = "p1b rise"
end
if tf_p1b_ns > edge_max_ns
  let edge_max_ns = tf_p1b_ns
  set edge_at = "p1b fall"
end
if tr_p1d_ns > edge_max_ns
  let edge_max_ns = tr_p1d_ns
  set edge_at = "p1d rise"
end
if tf_p1d_ns > edge_max_ns
  let edge_max_ns = tf_p1d_ns
  set edge_at = "p1d fall"
end
if tr_p1db_ns > edge_max_ns
  let edge_max_ns = tr_p1db_ns
  set edge_at = "p1db rise"
end
if tf_p1db_ns > edge_max_ns
  let edge_max_ns = tf_p1db_ns
  set edge_at = "p1db fall"
end
if tr_p2_ns > edge_max_ns
  let edge_max_ns = tr_p2_ns
  set edge_at = "p2 rise"
end
if tf_p2_ns > edge_max_ns
  let edge_max_ns = tf_p2_ns
  set edge_at = "p2 fall"
end
if tr_p2b_ns > edge_max_ns
  let edge_max_ns = tr_p2b_ns
  set edge_at = "p2b rise"
end
if tf_p2b_ns > edge_max_ns
  let edge_max_ns = tf_p2b_ns
  set edge_at = "p2b fall"
end
if tr_p2d_ns > edge_max_ns
  let edge_max_ns = tr_p2d_ns
  set edge_at = "p2d rise"
end
if tf_p2d_ns > edge_max_ns
  let edge_max_ns = tf_p2d_ns
  set edge_at = "p2d fall"
end
if tr_p2db_ns > edge_max_ns
  let edge_max_ns = tr_p2db_ns
  set edge_at = "p2db rise"
end
if tf_p2db_ns > edge_max_ns
  let edge_max_ns = tf_p2db_ns
  set edge_at = "p2db fall"
end
if tr_cmp_ns > edge_max_ns
  let edge_max_ns = tr_cmp_ns
  set edge_at = "cmp rise"
end
if tf_cmp_ns > edge_max_ns
  let edge_max_ns = tf_cmp_ns
  set edge_at = "cmp fall"
end
if tr_dacp_ns > edge_max_ns
  let edge_max_ns = tr_dacp_ns
  set edge_at = "dacp rise"
end
if tf_dacp_ns > edge_max_ns
  let edge_max_ns = tf_dacp_ns
  set edge_at = "dacp fall"
end
if tr_dacpb_ns > edge_max_ns
  let edge_max_ns = tr_dacpb_ns
  set edge_at = "dacpb rise"
end
if tf_dacpb_ns > edge_max_ns
  let edge_max_ns = tf_dacpb_ns
  set edge_at = "dacpb fall"
end
if tr_dacn_ns > edge_max_ns
  let edge_max_ns = tr_dacn_ns
  set edge_at = "dacn rise"
end
if tf_dacn_ns > edge_max_ns
  let edge_max_ns = tf_dacn_ns
  set edge_at = "dacn fall"
end
if tr_dacnb_ns > edge_max_ns
  let edge_max_ns = tr_dacnb_ns
  set edge_at = "dacnb rise"
end
if tf_dacnb_ns > edge_max_ns
  let edge_max_ns = tf_dacnb_ns
  set edge_at = "dacnb fall"
end
* loads carried, fF (gate charge over both edges / 2 VDD, plus the 20 fF wire), 0.1 fF resolution
let fq = 1e16/(2*v(pv)[0])
let load_p1_ff = floor(g1*fq + 0.5)/10 + 20
let load_p1b_ff = floor(g2*fq + 0.5)/10 + 20
let load_p1d_ff = floor(g3*fq + 0.5)/10 + 20
let load_p1db_ff = floor(g4*fq + 0.5)/10 + 20
let load_p2_ff = floor(g5*fq + 0.5)/10 + 20
let load_p2b_ff = floor(g6*fq + 0.5)/10 + 20
let load_p2d_ff = floor(g7*fq + 0.5)/10 + 20
let load_p2db_ff = floor(g8*fq + 0.5)/10 + 20
let load_cmp_ff = floor(g9*fq + 0.5)/10 + 20
let load_dacp_ff = floor(g10*fq + 0.5)/10 + 20
let load_dacpb_ff = floor(g11*fq + 0.5)/10 + 20
let load_dacn_ff = floor(g12*fq + 0.5)/10 + 20
let load_dacnb_ff = floor(g13*fq + 0.5)/10 + 20
echo "tno_ns = $&tno_ns"
echo "tno_all_ns = $&tno_all_ns"
echo "td_ns = $&td_ns"
echo "dac_gap_ns = $&dac_gap_ns"
echo "v_setup_ns = $&v_setup_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "p2_high_ns = $&p2_high_ns"
echo "high_min_ns = $&high_min_ns"
echo "idd_ua = $&idd_ua"
echo "tr_p1_ns = $&tr_p1_ns"
echo "tf_p1_ns = $&tf_p1_ns"
echo "tr_p1b_ns = $&tr_p1b_ns"
echo "tf_p1b_ns = $&tf_p1b_ns"
echo "tr_p1d_ns = $&tr_p1d_ns"
echo "tf_p1d_ns = $&tf_p1d_ns"
echo "tr_p1db_ns = $&tr_p1db_ns"
echo "tf_p1db_ns = $&tf_p1db_ns"
echo "tr_p2_ns = $&tr_p2_ns"
echo "tf_p2_ns = $&tf_p2_ns"
echo "tr_p2b_ns = $&tr_p2b_ns"
echo "tf_p2b_ns = $&tf_p2b_ns"
echo "tr_p2d_ns = $&tr_p2d_ns"
echo "tf_p2d_ns = $&tf_p2d_ns"
echo "tr_p2db_ns = $&tr_p2db_ns"
echo "tf_p2db_ns = $&tf_p2db_ns"
echo "tr_cmp_ns = $&tr_cmp_ns"
echo "tf_cmp_ns = $&tf_cmp_ns"
echo "tr_dacp_ns = $&tr_dacp_ns"
echo "tf_dacp_ns = $&tf_dacp_ns"
echo "tr_dacpb_ns = $&tr_dacpb_ns"
echo "tf_dacpb_ns = $&tf_dacpb_ns"
echo "tr_dacn_ns = $&tr_dacn_ns"
echo "tf_dacn_ns = $&tf_dacn_ns"
echo "tr_dacnb_ns = $&tr_dacnb_ns"
echo "tf_dacnb_ns = $&tf_dacnb_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_max_at: $edge_at"
echo "load_p1_ff = $&load_p1_ff"
echo "load_p1b_ff = $&load_p1b_ff"
echo "load_p1d_ff = $&load_p1d_ff"
echo "load_p1db_ff = $&load_p1db_ff"
echo "load_p2_ff = $&load_p2_ff"
echo "load_p2b_ff = $&load_p2b_ff"
echo "load_p2d_ff = $&load_p2d_ff"
echo "load_p2db_ff = $&load_p2db_ff"
echo "load_cmp_ff = $&load_cmp_ff"
echo "load_dacp_ff = $&load_dacp_ff"
echo "load_dacpb_ff = $&load_dacpb_ff"
echo "load_dacn_ff = $&load_dacn_ff"
echo "load_dacnb_ff = $&load_dacnb_ff"
.endc
.end
