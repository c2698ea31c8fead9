* bias: constant-gm current reference with start-up, and the CM references (gridsense_modulator)
*
* Core: NMOS pair 1:8 in weak/moderate inversion over a PMOS 1:1 mirror, I = n (kT/q) ln 8 / R plus a
* moderate-inversion term. ib1 sinks 4.5 uA out of ota1's ib pin, ib2 2.55 uA out of ota2's (tt).
* The 8x device and both output sinks are cascoded from one gate (vc), so their drains no longer follow
* VDD: the kit's NMOS at L = 2u gains about 3.6 % a 0.1 V of VDS in weak inversion, which moved ib1 by
* 7 to 12 % between 0.9 VDD and VDD without the cascodes (now 0.7 to 1.3 %). vcmx = VDD/4 (0.30 V at
* 1.20 V) and vcmo = VDD/2 (0.54 V at 1.08 V, the middle of the folded cascodes' swing at 1.08 V and
* -40 C; 0.60 V at 1.20 V) from a rppd divider of twelve equal units, each output decoupled by cap_cmim
* (they recharge switch networks every clock).
.subckt bias ib1 ib2 vcmx vcmo vdd vss
* ---- constant-gm core ----
XMp1  vn   vp   vdd vdd sg13_lv_pmos w=10u l=2u ng=2     ; mirror, long for matching and output resistance
XMp2  vp   vp   vdd vdd sg13_lv_pmos w=10u l=2u ng=2     ; mirror diode, matched to XMp1
XMn1  vn   vn   vss vss sg13_lv_nmos w=20u l=2u ng=2     ; unit NMOS diode, weak/moderate inversion
XMkn2 vp   vc   dn2 vss sg13_lv_nmos w=160u l=2u ng=16   ; cascode of XMn2, 8 units: XMn2's VDS equals the output sinks' and no longer follows VDD
XMn2  dn2  vn   rs  vss sg13_lv_nmos w=160u l=2u ng=16   ; 8 units: ln 8 of Vgs difference across R
XR1   rs   vss  vss rppd w=1u l=64u                      ; sets the current (64u x 1u, about 17 kOhm); rppd: small TC, the spread follows kT/R
* ---- cascode gate: a half-unit copy into two stacked diodes ----
XMp3  vc   vp   vdd vdd sg13_lv_pmos w=5u l=2u           ; half of XMp2's current
XMn4  vc   vc   v3  vss sg13_lv_nmos w=5u l=2u           ; 2x the unit's density: the sinks' VDS 0.19 to 0.31 V over the corners
XMn3  v3   v3   vss vss sg13_lv_nmos w=10u l=2u          ; half unit at half current: v3 = vn
* ---- start-up: no zero-current state (without XMs1..3 a 1 us ramp at ss_cold starts 10.3 us late) ----
XMs1  st   vss  vdd vdd sg13_lv_pmos w=0.5u l=20u        ; always-on weak pull-up, well under 1 uA
XMs2  st   vn   vss vss sg13_lv_nmos w=20u l=0.5u         ; once vn is up, pulls st low and turns XMs3 off
XMs3  vp   st   vn  vss sg13_lv_nmos w=1u l=2u           ; at zero current st is high: draws current through XMp2 into XMn1
* ---- output current sinks, cascoded (same L and density as XMn1) ----
XMko1 ib1  vc   o1  vss sg13_lv_nmos w=20u l=2u ng=2     ; cascode of XMo1: 0.09 V of VDS left at ss_cold and 0.9 VDD (ib1 at 0.44 V)
XMo1  o1   vn   vss vss sg13_lv_nmos w=20u l=2u ng=2     ; ib1 out of ota1's ib, 1 unit
XMko2 ib2  vc   o2  vss sg13_lv_nmos w=10.8u l=2u        ; cascode of XMo2
XMo2  o2   vn   vss vss sg13_lv_nmos w=10.8u l=2u        ; ib2 out of ota2's ib: 0.54 unit, the ib2/ib1 ratio ota2 was sized with
* ---- CM references: ratiometric rppd divider, twelve equal units, about 7.4 uA at 1.2 V ----
XRd1  vdd  d1   vss rppd w=0.5u l=26u                    ; units 1..6 above vcmo: vcmo = VDD/2; 26u: vcmx 30 kOhm, vcmo 40 kOhm,
*                                                          so the integrators' start-up charge leaves them within 32 clocks (M2)
XRd2  d1   d2   vss rppd w=0.5u l=26u                    ; unit (equal units match in ratio)
XRd3  d2   d3   vss rppd w=0.5u l=26u                    ; unit
XRd4  d3   d4   vss rppd w=0.5u l=26u                    ; unit
XRd5  d4   d5   vss rppd w=0.5u l=26u                    ; unit
XRd6  d5   vcmo vss rppd w=0.5u l=26u                    ; unit
XRd7  vcmo d7   vss rppd w=0.5u l=26u                    ; units 7..9 between vcmo and vcmx
XRd8  d7   d8   vss rppd w=0.5u l=26u                    ; unit
XRd9  d8   vcmx vss rppd w=0.5u l=26u                    ; unit
XRd10 vcmx d10  vss rppd w=0.5u l=26u                    ; units 10..12 below vcmx: VDD/4
XRd11 d10  d11  vss rppd w=0.5u l=26u                    ; unit
XRd12 d11  vss  vss rppd w=0.5u l=26u                    ; unit
XCx   vcmx vss  cap_cmim w=57.7u l=57.7u                 ; 5 pF decoupling of vcmx; bottom plate (MINUS) on vss, top plate on vcmx
XCo   vcmo vss  cap_cmim w=57.7u l=57.7u                 ; 5 pF decoupling of vcmo; bottom plate on vss
.ends bias
