* ota2: fully differential folded-cascode OTA with regulated NMOS cascodes, PMOS input; the second
* integrator's OTA of gridsense_modulator. ota1's topology, scaled down; all of each sink on cmfb and
* short PMOS sources (ota2's noise reaches the input shaped by the first integrator).
* outp - outn = +A (inp - inn). cmfb drives the gates of the NMOS folding sinks (raising it lowers the
* output CM); cmref is a diode-connected replica of those sinks at the nominal sink current density.
* ib: the bias cell sinks 2.5 uA out of this pin into a diode-connected PMOS (unit: 2.5 uA at 10u/0.5u).
* Currents at tt: tail 10, top sources 2 x 5, boosters 2 x 1, replicas 2 x 1.25, ib 2.5: about 27 uA.
* Load in p2: Ci2 1 pF with Cs2 0.4 pF and CMFB 0.25 pF (the summer is off x2 in p2). ota2_loop gives a p2
* closed-loop bandwidth of 18.7 MHz at tt, 15.1 at ss_cold and 24.5 at ff_hot (tau under 11 ns, 0.1 % in
* well under 100 ns), phase margin >= 74.9 deg in both phases (before the bias cell's cascodes; 74.8 deg
* and 22.9 MHz at ff_hot after them).
.subckt ota2 inp inn outp outn cmfb cmref ib vdd vss
* ---- PMOS current references (unit density 2.5 uA per 10u/0.5u) ----
XMb   ib   ib   vdd vdd sg13_lv_pmos w=10u l=0.5u         ; diode of the ib input, 1 unit (2.5 uA)
XMt   tail ib   vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4    ; tail 4 units = 10 uA: slew current 5 uA a side at tt
XMtp  ap   ib   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2    ; top source outp side, 2 units = 5 uA = half the tail
XMtn  an   ib   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2    ; matched to XMtp
* ---- input pair: weak inversion at vcmx = 0.3 V ----
XM1   fn   inp  tail tail sg13_lv_pmos w=40u l=1u ng=4    ; inp side, drains into the outn fold; bulk at source for headroom at 1.08 V
XM2   fp   inn  tail tail sg13_lv_pmos w=40u l=1u ng=4    ; inn side, matched to XM1
* ---- NMOS folding sinks (gate = cmfb) ----
XMsp  fp   cmfb vss vss sg13_lv_nmos w=14.4u l=2u ng=8    ; 10 uA, 8 fingers of 1.8u/2u like its replica (narrow-width effect)
XMsn  fn   cmfb vss vss sg13_lv_nmos w=14.4u l=2u ng=8    ; matched to XMsp
* ---- regulated NMOS cascodes ----
XMcnp outp gp   fp  vss sg13_lv_nmos w=3u l=0.5u          ; NMOS cascode 5 uA, Vdsat about 0.1 V
XMcnn outn gn   fn  vss sg13_lv_nmos w=3u l=0.5u          ; matched
XMgp  gp   fp   vss vss sg13_lv_nmos w=8u l=2u            ; booster 1 uA, weaker inversion than ota1's: fp near 0.26 V at ss_cold for the +-0.45 V swing, 0.1 V at ff_hot
XMgn  gn   fn   vss vss sg13_lv_nmos w=8u l=2u            ; matched
XMlp  gp   ib   vdd vdd sg13_lv_pmos w=4u l=0.5u          ; booster load 0.4 unit = 1 uA
XMln  gn   ib   vdd vdd sg13_lv_pmos w=4u l=0.5u          ; matched
* booster compensation (uncompensated, the booster loop crossed near 176 MHz with 13 deg at tt): 0.05 pF in
* series with 15 kOhm from gp to vss. The cap puts the crossover near 30 to 48 MHz (above ota2's closed-loop
* bandwidth, below its fp pole); the resistor's zero (210 MHz) gives back phase; its plateau (gm_booster x
* 15 kOhm, about 0.5 at tt by hand) stays under 1. Margin 75 deg at tt, 72 at ff_hot (ota2_dc).
XRzp  gp   zp   vss rppd w=1u l=58u                        ; 15 kOhm lead zero in series with XCgp; gm_booster x 15 kOhm under 1
XRzn  gn   zn   vss rppd w=1u l=58u                        ; matched
XCgp  zp   vss  cap_cmim w=5.8u l=5.8u                     ; 0.05 pF booster compensation; bottom plate (MINUS) on vss, top plate on zp
XCgn  zn   vss  cap_cmim w=5.8u l=5.8u                     ; matched
XMcpp outp vbp2 ap  vdd sg13_lv_pmos w=9u l=0.5u          ; PMOS cascode 5 uA, Vdsat about 0.1 V
XMcpn outn vbp2 an  vdd sg13_lv_pmos w=9u l=0.5u          ; matched
* ---- cmref: diode-connected sink replica ----
XMb2  cmref ib  vdd vdd sg13_lv_pmos w=5u l=0.5u          ; half unit, 1.25 uA
XMr1  cmref cmref vss vss sg13_lv_nmos w=1.8u l=2u        ; sink replica, 1/8 of XMsp: its gate is the nominal cmfb level
* ---- vbp2 (PMOS cascode gate) ----
XMr3  vbp2 cmref vss vss sg13_lv_nmos w=1.8u l=2u         ; 1.25 uA sink at the sink density
XMd3  vbp2 vbp2 vdd vdd sg13_lv_pmos w=1u l=2u            ; PMOS diode: Vsg = cascode Vsg + the top sources' Vsd
.ends ota2
