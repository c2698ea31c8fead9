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
* Gate load on the clock pins: ctl one NMOS (1u x 0.13u), one PMOS (1u x 0.13u) and a minimum inverter
* (0.3u and 0.6u x 0.13u); ctlb one NMOS (0.5u x 0.13u, Xgo2): under 5 fF each.
.subckt bootsw in out ctl ctlb vdd vss
* main switch: W/L = 12 at L = 0.5u (long L, lower Vt, more overdrive): Ron about 0.3 kOhm at ss_cold,
* small beside the 5 kOhm source leg; gate cap about 45 fF sets Cb below
Xsw   in   g    out  vss  sg13_lv_nmos w=6u l=0.5u ng=2
* bootstrap cap, 400 fF (16.3u square): Cb / (Cb + Cg, about 60 fF) keeps VGS near 0.87 VDD.
* Bottom plate (MINUS) on bb, the side the input drives through Xbin
Xcb   bt   bb   cap_cmim w=16.3u l=16.3u
* off: recharge Cb to VDD. Xch's gate is the switch gate: on while g = 0, off (VGS = 0) while g = bt
Xch   bt   g    vdd  bt   sg13_lv_pmos w=2u l=0.13u
* bb to vss, gated by cd = NOT ctl delayed by three inverters (about 0.3 ns): at turn-on bb stays
* grounded while Cb charges the gate, so bb is not dragged below vss (a failure met: bb -0.26 V
* and 1.58 V gate-drain on Xpgon at ff_hot); 4u: holds bb within 0.1 V of vss against the gate's
* charging current, and at turn-off brings bt down to VDD before g is down
Xbb   bb   cd   vss  vss  sg13_lv_nmos w=4u l=0.13u
* ctln = NOT ctl, made here: while the supply ramps the clock generator holds ctl and ctlb both near
* 0 V, and a delay chain fed from ctlb then left Xbb and Xgo off, the bootstrap loop floating behind
* the 5 kOhm source (a failure met: 'timestep too small' at vinp at 0.49 us of the ss_cold ramp).
* From ctl alone, the switch is held off whenever ctl is low, whatever ctlb does. Minimum inverter.
Xnn   ctln ctl  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
Xnp   ctln ctl  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
* delay of ctln: two long-channel inverters (L = 0.5u, slow on purpose, a few fF of load)
Xd1n  cdi  ctln vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Xd1p  cdi  ctln vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
Xd2n  cd   cdi  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
Xd2p  cd   cdi  vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u
* off: gate to vss through a cascode (gate at vdd) so neither NMOS sees more than VDD while g is boosted
* weaker (0.5u) than Xbb so g falls after bt has come down (the top plate is already open then)
Xgc   g    vdd  gm   vss  sg13_lv_nmos w=0.5u l=0.13u
Xgo   gm   cd   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* off, undelayed: a second cascoded pull-down on ctlb itself, so the gate is held low as soon as ctlb
* rises, while the delayed cd has not risen yet (the first landing added it for a stop at vinp in the
* ss_cold supply ramp; with ctl and ctlb both near 0 V early in the ramp, ctln above holds the switch).
* 0.5u like Xgc/Xgo: it only has to hold g, not to discharge it fast
Xgc2  g    vdd  gm2  vss  sg13_lv_nmos w=0.5u l=0.13u
Xgo2  gm2  ctlb vss  vss  sg13_lv_nmos w=0.5u l=0.13u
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
