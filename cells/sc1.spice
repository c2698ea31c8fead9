* sc1: first integrator's switches and capacitors, DAC and SC-CMFB (gridsense_modulator)
*
* Per side (p shown; n mirrors it): Cs1 = 2 pF from sp (bottom plate) to the top plate tpp;
* Ci1 = 8 pF from outp (bottom plate) to sump. In p1 the top plate tpp is reset to vcmx while
* sp samples the input through bootsw (outside, in integ1); the summing node sump floats (the OTA
* holds x1 through Ci1). In p2 tpp goes to sump; in p2d the DAC drives sp to vrefp (v = 1, dacp)
* or vrefn (v = 0, dacn), so x1 += (Cs1/Ci1) (u - (vrefp - vrefn)(2v - 1)), k1 = 1/4.
* SC-CMFB: 0.2 pF sense caps from outp/outn to cmfb; 0.2 pF refresh caps charged between vcmo
* (output side) and cmref (cmfb side) in p1 and put in parallel with the sense caps in p2, so
* cmfb - cmref follows outCM - vcmo and the OTA (raising cmfb lowers the output CM) holds vcmo.
* Both sides are the same devices in the same order: charge injection is equal p to n.
* Capacitors are 1 pF cap_cmim units (25.8u square, 666 um2 at 1.5 fF/um2), separate instances for
* a common-centroid array. Unused here: p1d p1db p2d p2db (the DAC phases arrive on dacp/dacn).
.subckt sc1 sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ sump sumn outp outn cmfb vdd vss

* ---- Cs1 = 2 pF per side: 2 units, bottom plate on sp/sn (driven by bootsw or the DAC) ----
XcsP1 tpp sp cap_cmim w=25.82u l=25.82u
XcsP2 tpp sp cap_cmim w=25.82u l=25.82u
XcsN1 tpn sn cap_cmim w=25.82u l=25.82u
XcsN2 tpn sn cap_cmim w=25.82u l=25.82u

* ---- Ci1 = 8 pF per side: 8 units, bottom plate on the OTA output (low impedance) ----
XciP1 sump outp cap_cmim w=25.82u l=25.82u
XciP2 sump outp cap_cmim w=25.82u l=25.82u
XciP3 sump outp cap_cmim w=25.82u l=25.82u
XciP4 sump outp cap_cmim w=25.82u l=25.82u
XciP5 sump outp cap_cmim w=25.82u l=25.82u
XciP6 sump outp cap_cmim w=25.82u l=25.82u
XciP7 sump outp cap_cmim w=25.82u l=25.82u
XciP8 sump outp cap_cmim w=25.82u l=25.82u
XciN1 sumn outn cap_cmim w=25.82u l=25.82u
XciN2 sumn outn cap_cmim w=25.82u l=25.82u
XciN3 sumn outn cap_cmim w=25.82u l=25.82u
XciN4 sumn outn cap_cmim w=25.82u l=25.82u
XciN5 sumn outn cap_cmim w=25.82u l=25.82u
XciN6 sumn outn cap_cmim w=25.82u l=25.82u
XciN7 sumn outn cap_cmim w=25.82u l=25.82u
XciN8 sumn outn cap_cmim w=25.82u l=25.82u

* ---- p1: top plates to vcmx (about 0.3 V). NMOS, L = 0.5u for its lower Vt (VGS - Vt about
* 0.5 V at ss_cold): about 0.75 kOhm, 1.5 ns with 2 pF, beside the 5 kOhm source leg ----
XtrP tpp p1 vcmx vss sg13_lv_nmos w=4u l=0.5u ng=2
XtrN tpn p1 vcmx vss sg13_lv_nmos w=4u l=0.5u ng=2

* ---- p2: top plates to the summing nodes, which jump to 0..0.7 V at the transfer edge (R2).
* Transmission gate: NMOS L = 0.5u (low Vt) carries 0..0.6 V, PMOS at minimum L (most W/L a
* gate area) carries 0.55..0.7 V at ss_cold; W set for Ron <= about 1.1 kOhm over 0..0.7 V at
* ss_cold (2.2 ns with 2 pF, under the OTA's 13 ns); about 0.27 kOhm at tt ----
XtnP tpp p2  sump vss sg13_lv_nmos w=16u l=0.5u ng=4
XtpP tpp p2b sump vdd sg13_lv_pmos w=20u l=0.13u ng=4
XtnN tpn p2  sumn vss sg13_lv_nmos w=16u l=0.5u ng=4
XtpN tpn p2b sumn vdd sg13_lv_pmos w=20u l=0.13u ng=4

* ---- DAC in p2d on the bottom plates: vrefp through PMOS (0.79 V at ss_cold, VSG 0.79 V),
* vrefn through NMOS (0.29 V, VGS 0.79 V); minimum L for the most W/L a gate area, each about
* 0.8 kOhm at ss_cold (1.6 ns with 2 pF). Opened at p2d's fall, after the top plate is off ----
* v = 1 (dacp): sp to vrefp, sn to vrefn
XdpP sp dacpb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
XdpN sn dacp  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
* v = 0 (dacn): sp to vrefn, sn to vrefp
XdnP sp dacn  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
XdnN sn dacnb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ---- SC-CMFB ----
* sense caps 0.2 pF (11.55u square), bottom plate on the outputs
XcmsP cmfb outp cap_cmim w=11.55u l=11.55u
XcmsN cmfb outn cap_cmim w=11.55u l=11.55u
* refresh caps 0.2 pF (11.55u square, equal to the sense caps), bottom plate (ra) on the output side.
* Equal to the sense cap, each p2 halves the error of the offset stored on the sense caps; with the
* OTA's CM out of range (outputs at a rail, the loop open) each p2 moves cmfb by
* 2 Cr / (2 Cs + 2 Cr + 1.8 pF of share gates), 15 % of its error (design review M2, bench startup).
XcmrP rbp rap cap_cmim w=11.55u l=11.55u                   ; refresh 0.2 pF: start within 32 clocks (M2)
XcmrN rbn ran cap_cmim w=11.55u l=11.55u                   ; matched
* refresh switches: transmission gates for nodes at 0.3..0.8 V (vcmo, cmref, outputs, cmfb);
* NMOS L = 0.5u and PMOS L = 0.3u for low Vt at ss_cold; 0.2 pF through <= 40 kOhm settles in 8 ns
* (30 time constants in a 240 ns phase), so the switches keep their size and charge injection.
* p1: ra to vcmo, rb to cmref
Xr1nP rap p1  vcmo  vss sg13_lv_nmos w=1u l=0.5u
Xr1pP rap p1b vcmo  vdd sg13_lv_pmos w=1u l=0.3u
Xr2nP rbp p1  cmref vss sg13_lv_nmos w=1u l=0.5u
Xr2pP rbp p1b cmref vdd sg13_lv_pmos w=1u l=0.3u
Xr1nN ran p1  vcmo  vss sg13_lv_nmos w=1u l=0.5u
Xr1pN ran p1b vcmo  vdd sg13_lv_pmos w=1u l=0.3u
Xr2nN rbn p1  cmref vss sg13_lv_nmos w=1u l=0.5u
Xr2pN rbn p1b cmref vdd sg13_lv_pmos w=1u l=0.3u
* p2: ra to the output, rb to cmfb (the refresh cap in parallel with its sense cap)
Xr3nP rap p2  outp  vss sg13_lv_nmos w=1u l=0.5u
Xr3pP rap p2b outp  vdd sg13_lv_pmos w=1u l=0.3u
Xr4nP rbp p2  cmfb  vss sg13_lv_nmos w=1u l=0.5u
Xr4pP rbp p2b cmfb  vdd sg13_lv_pmos w=1u l=0.3u
Xr3nN ran p2  outn  vss sg13_lv_nmos w=1u l=0.5u
Xr3pN ran p2b outn  vdd sg13_lv_pmos w=1u l=0.3u
Xr4nN rbn p2  cmfb  vss sg13_lv_nmos w=1u l=0.5u
Xr4pN rbn p2b cmfb  vdd sg13_lv_pmos w=1u l=0.3u
.ends sc1
