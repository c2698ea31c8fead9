* sc2: second integrator's switches and capacitors with SC-CMFB (gridsense_modulator)
*
* Per side (p shown; n mirrors it): Cs2 = 0.4 pF from sp (bottom plate) to the top plate tpp;
* Ci2 = 1.0 pF from outp (bottom plate) to sump. In p1 tpp is reset to vcmx while sp samples
* x1p through bootsw (outside, in integ2); sump floats. In p2 tpp goes to sump, and in p2d the
* two bottom plates are shorted p to n and tied to vcmo (no DAC), so each moves by -x1/2:
* x2 += (Cs2/Ci2) x1,
* k2 = 0.4. SC-CMFB as in sc1: 0.2 pF sense, 0.2 pF refresh between vcmo and cmref.
* Capacitors are 0.2 pF cap_cmim units (11.55u square), separate instances (common centroid):
* Cs2 = 2 units, Ci2 = 5 units a side. Both sides are the same devices in the same order.
* Unused here: p1d p1db (the bootsw outside takes them).
.subckt sc2 sp sn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db sump sumn outp outn cmfb vdd vss

* ---- Cs2 = 0.4 pF per side, bottom plate on sp/sn ----
XcsP1 tpp sp cap_cmim w=11.55u l=11.55u
XcsP2 tpp sp cap_cmim w=11.55u l=11.55u
XcsN1 tpn sn cap_cmim w=11.55u l=11.55u
XcsN2 tpn sn cap_cmim w=11.55u l=11.55u

* ---- Ci2 = 1.0 pF per side, bottom plate on the OTA output ----
XciP1 sump outp cap_cmim w=11.55u l=11.55u
XciP2 sump outp cap_cmim w=11.55u l=11.55u
XciP3 sump outp cap_cmim w=11.55u l=11.55u
XciP4 sump outp cap_cmim w=11.55u l=11.55u
XciP5 sump outp cap_cmim w=11.55u l=11.55u
XciN1 sumn outn cap_cmim w=11.55u l=11.55u
XciN2 sumn outn cap_cmim w=11.55u l=11.55u
XciN3 sumn outn cap_cmim w=11.55u l=11.55u
XciN4 sumn outn cap_cmim w=11.55u l=11.55u
XciN5 sumn outn cap_cmim w=11.55u l=11.55u

* ---- p1: top plates to vcmx; NMOS L = 0.5u (low Vt), about 2 kOhm at ss_cold: 0.8 ns with 0.4 pF ----
XtrP tpp p1 vcmx vss sg13_lv_nmos w=1.5u l=0.5u
XtrN tpn p1 vcmx vss sg13_lv_nmos w=1.5u l=0.5u

* ---- p2: top plates to the summing nodes (0..0.7 V at the transfer edge): transmission gate,
* NMOS L = 0.5u and PMOS L = 0.3u as in sc1 at a third of the width (Cs2 is a fifth of Cs1):
* about 4 kOhm at ss_cold, 1.6 ns with 0.4 pF ----
XtnP tpp p2  sump vss sg13_lv_nmos w=4u l=0.5u ng=2
XtpP tpp p2b sump vdd sg13_lv_pmos w=4u l=0.3u ng=2
XtnN tpn p2  sumn vss sg13_lv_nmos w=4u l=0.5u ng=2
XtpN tpn p2b sumn vdd sg13_lv_pmos w=4u l=0.3u ng=2

* ---- p2d: bottom plates shorted p to n; they meet at x1's common mode (vcmo, about 0.5 V):
* transmission gate, NMOS L = 0.5u (about 2.3 kOhm at 0.5 V, ss_cold), PMOS L = 0.3u for 0.6 V and up.
* Opened at p2d's fall, after the top plates are off ----
XshN sp p2d  sn vss sg13_lv_nmos w=4u l=0.5u ng=2
XshP sp p2db sn vdd sg13_lv_pmos w=4u l=0.3u ng=2
* ...and tied to vcmo (x1's CM target) at the same time. The short alone leaves the bottoms' CM
* floating, so no CM charge crosses Cs2 and ota2's summing-node CM is held by nothing (a failure
* met: it sat at 0.39..0.45 V and wandered, where sc1's converges to vcmx). With vcmo on the
* bottoms the summing nodes converge to vcmx by Cs2/(Cs2 + Ci2) a clock, as in sc1. vcmo sees
* only x1's CM error times Cs2 (the p and n charges cancel). Half the short's width each.
XvcN sp p2d  vcmo vss sg13_lv_nmos w=2u l=0.5u
XvcP sp p2db vcmo vdd sg13_lv_pmos w=2u l=0.3u
XvnN sn p2d  vcmo vss sg13_lv_nmos w=2u l=0.5u
XvnP sn p2db vcmo vdd sg13_lv_pmos w=2u l=0.3u

* ---- SC-CMFB ----
* sense caps 0.2 pF (11.55u square), bottom plate on the outputs
XcmsP cmfb outp cap_cmim w=11.55u l=11.55u
XcmsN cmfb outn cap_cmim w=11.55u l=11.55u
* refresh caps 0.2 pF (11.55u square), equal to the sense caps as in sc1: each p2 halves the error of
* the offset stored on the sense caps, so ota2 starts within 32 clocks (design review M2, bench startup)
XcmrP rbp rap cap_cmim w=11.55u l=11.55u                   ; refresh 0.2 pF, as sc1
XcmrN rbn ran cap_cmim w=11.55u l=11.55u                   ; matched
* refresh switches: transmission gates (NMOS L = 0.5u, PMOS L = 0.3u), 0.2 pF settles in 8 ns.
* p1: ra to vcmo, rb to cmref
Xr1nP rap p1  vcmo  vss sg13_lv_nmos w=1u l=0.5u
Xr1pP rap p1b vcmo  vdd sg13_lv_pmos w=1u l=0.3u
Xr2nP rbp p1  cmref vss sg13_lv_nmos w=1u l=0.5u
Xr2pP rbp p1b cmref vdd sg13_lv_pmos w=1u l=0.3u
Xr1nN ran p1  vcmo  vss sg13_lv_nmos w=1u l=0.5u
Xr1pN ran p1b vcmo  vdd sg13_lv_pmos w=1u l=0.3u
Xr2nN rbn p1  cmref vss sg13_lv_nmos w=1u l=0.5u
Xr2pN rbn p1b cmref vdd sg13_lv_pmos w=1u l=0.3u
* p2: ra to the output, rb to cmfb
Xr3nP rap p2  outp  vss sg13_lv_nmos w=1u l=0.5u
Xr3pP rap p2b outp  vdd sg13_lv_pmos w=1u l=0.3u
Xr4nP rbp p2  cmfb  vss sg13_lv_nmos w=1u l=0.5u
Xr4pP rbp p2b cmfb  vdd sg13_lv_pmos w=1u l=0.3u
Xr3nN ran p2  outn  vss sg13_lv_nmos w=1u l=0.5u
Xr3pN ran p2b outn  vdd sg13_lv_pmos w=1u l=0.3u
Xr4nN rbn p2  cmfb  vss sg13_lv_nmos w=1u l=0.5u
Xr4pN rbn p2b cmfb  vdd sg13_lv_pmos w=1u l=0.3u
.ends sc2
