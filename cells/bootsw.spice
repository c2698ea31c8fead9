* bootsw: bootstrapped NMOS sampling switch (gridsense_modulator)
* ctl high = on (ctl = p1d, ctlb = p1db from clkgen). While on, the main switch's gate sits at
* in + VDD * Cb/(Cb + Cg): VGS about 0.9 VDD whatever the input, so Ron stays flat over
* 0.29 to 0.91 V. In steady state every device sees at most VDD across gate-source and gate-drain;
* at ideal 0.2 ns clock edges at ff_hot (VDD = 1.32 V) Xpgon, Xch and Xgc overshoot to 1.33..1.35 V
* for under 0.1 ns (the main switch stays at or under 1.20 V); at tt and ss_cold all stay under VDD + 0.04 V.
* Off: Cb is charged to VDD (bb to vss, bt to vdd) and the gate is pulled to vss through a cascode.
* On:  Cb's bottom plate bb follows the input (Xbin), its top plate bt drives the gate (Xpg).
* PMOS bulks of Xch, Xpg sit on bt (one n-well), the highest node while on (Xpu and the delay
* inverters on vdd); NMOS bulks on vss (p-substrate).
* Gate load on the clock pins: ctl one NMOS (1u x 0.13u, Xpgon), one PMOS (1u x 0.13u, Xpu), the NOR's
* pair (1u and 0.5u x 0.13u) and a long-channel inverter (0.3u and 0.6u x 0.5u); ctlb one NMOS
* (1u x 0.13u, Xgo2): under 10 fF each.
.subckt bootsw in out ctl ctlb vdd vss
* main switch: W/L = 12 at L = 0.5u (long L, lower Vt, more overdrive): Ron about 0.3 kOhm at ss_cold,
* small beside the 5 kOhm source leg; gate cap about 45 fF sets Cb below
Xsw   in   g    out  vss  sg13_lv_nmos w=6u l=0.5u ng=2
* bootstrap cap, 400 fF (16.3u square): Cb / (Cb + Cg, about 60 fF) keeps VGS near 0.87 VDD.
* Bottom plate (MINUS) on bb, the side the input drives through Xbin
Xcb   bt   bb   cap_cmim w=16.3u l=16.3u
* off: recharge Cb to VDD. Xch's gate is the switch gate: on while g = 0, off (VGS = 0) while g = bt
Xch   bt   g    vdd  bt   sg13_lv_pmos w=2u l=0.13u
* bb to vss, gated by cd = NOR(ctl, ctl delayed): cd falls at once when ctl rises (bb and the gate
* are let go together) and rises only a delay after ctl falls, when the gate is already down (below).
* Off, it recharges Cb's bottom plate; 4u holds bb within 0.1 V of vss and brings bt down to VDD.
Xbb   bb   cd   vss  vss  sg13_lv_nmos w=4u l=0.13u
* cd = NOR(ctl, cdl): while the supply ramps the clock generator holds ctl and ctlb both near 0 V;
* from ctl alone the switch is then held off whatever ctlb does (a failure met: 'timestep too small'
* at vinp at 0.49 us of the ss_cold ramp when the chain was fed from ctlb).
* The bottom plate is never grounded while the gate is up. In the first cut bb was grounded a delay
* after turn-on and before the gate was down at turn-off, so the input node was shorted to vss through
* Xbin and Xbb at every p1d edge (vinp -0.30 V at turn-on through the 5 kOhm leg, tt). What is left is
* capacitive: as the gate falls, Cb gives charge through Xpg and bb follows it down (vinp -0.23 V at
* turn-off, -0.15 V at turn-on, recovered within 1 ns, tt; a private 12-clock mod_dc run with every
* node saved, docs/failures.md). Released at once at turn-on, bb dips to -0.12 V at ff_hot, and Xpgon
* sees up to 1.37 V gate-drain there (pending: bootsw_aux_gate_stress).
* delay of ctl: two long-channel inverters (L = 0.5u, slow on purpose, a few fF of load): cd rises
* about 0.4 ns after ctl falls (tt)
Xd1n  cdi  ctl  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Xd1p  cdi  ctl  vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
Xd2n  cdl  cdi  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Xd2p  cdl  cdi  vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
* NOR: series PMOS 1u (cd drives about 10 fF of gates), parallel NMOS 0.5u: cd falls within tens of ps
Xn1p  cdx  ctl  vdd  vdd  sg13_lv_pmos w=1u l=0.13u
Xn2p  cd   cdl  cdx  vdd  sg13_lv_pmos w=1u l=0.13u
Xn1n  cd   ctl  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
Xn2n  cd   cdl  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* off: gate to vss through a cascode (gate at vdd) so neither NMOS sees more than VDD while g is boosted
* on cd, a delay after ctl falls: it holds g low through the off phase (Xgc2, Xgo2 take it down first)
Xgc   g    vdd  gm   vss  sg13_lv_nmos w=0.5u l=0.13u
Xgo   gm   cd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* off, undelayed: a second cascoded pull-down on ctlb itself, so the gate is held low as soon as ctlb
* rises, while the delayed cd has not risen yet (with ctl and ctlb both near 0 V early in the supply
* ramp, cd above holds the switch). 1u: the gate is down (under 0.1 V, tt) before cd grounds the
* bottom plate
Xgc2  g    vdd  gm2  vss  sg13_lv_nmos w=1u l=0.13u
Xgo2  gm2  ctlb vss  vss  sg13_lv_nmos w=1u l=0.13u
* on: bt to the gate (3u: charges the 60 fF gate in about 0.3 ns; wider dragged bb below vss);
* its gate pg is pulled to bb (= the input) so its VGS is -VDD, never -2 VDD
Xpg   g    pg   bt   bt   sg13_lv_pmos w=3u l=0.13u
* pg start: pulled to bb by ctl (1u, quicker than the 1u pull-up Xpu lets go)
Xpgon pg   ctl  bb   vss  sg13_lv_nmos w=1u l=0.13u
* pg hold: pulled to bb by the boosted gate once it is up
Xpgin pg   g    bb   vss  sg13_lv_nmos w=0.5u l=0.13u
* pg off: pulled up to vdd by ctl low (bt is at vdd then, so Xpg's VGS = 0); on while ctl is low,
* off while ctl = vdd (its source is vdd, never bt). Without it pg stays at bb through Xpgin at
* turn-off and the gate hangs half-on (a failure met: g stuck at 0.72 V in the off phase)
Xpu   pg   ctl  vdd  vdd  sg13_lv_pmos w=1u l=0.13u
* on: Cb's bottom plate follows the input; W/L = 7.7 at VGS about VDD
Xbin  bb   g    in   vss  sg13_lv_nmos w=1u l=0.13u
.ends bootsw
