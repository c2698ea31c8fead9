* bias: constant-gm reference on rppd with start-up, and the CM references of gridsense_modulator.
* Core: NMOS pair 1:8 in weak/moderate inversion over a PMOS 1:1 mirror, I = n (kT/q) ln 8 / R plus a
* moderate-inversion term, about 5 uA a branch at tt. ib1 sinks 5 uA out of ota1's ib pin, ib2 2.5 uA out
* of ota2's. vcmx = VDD/4 (0.30 V at 1.20 V) and vcmo = VDD/2 (0.54 V at 1.08 V, the middle of the
* folded cascodes' swing at 1.08 V and -40 C; 0.60 V at 1.20 V) from a rppd divider of twelve
* equal units, each output decoupled by cap_cmim (they recharge switch networks every clock).
.subckt bias ib1 ib2 vcmx vcmo vdd vss
* ---- constant-gm core ----
XMp1  vn   vp   vdd vdd sg13_lv_pmos w=10u l=2u ng=2     ; mirror, long for matching and output resistance
XMp2  vp   vp   vdd vdd sg13_lv_pmos w=10u l=2u ng=2     ; mirror diode, matched to XMp1
XMn1  vn   vn   vss vss sg13_lv_nmos w=20u l=2u ng=2     ; unit NMOS diode, weak/moderate inversion at 5 uA
XMn2  vp   vn   rs  vss sg13_lv_nmos w=160u l=2u ng=16   ; 8 units: ln 8 of Vgs difference across R
XR1   rs   vss  vss rppd w=1u l=84u                      ; sets the current: about 5 uA at tt (84u x 1u, 22 kOhm); rppd: small TC, the spread follows kT/R
* ---- start-up: no zero-current state ----
XMs1  st   vss  vdd vdd sg13_lv_pmos w=0.5u l=20u        ; always-on weak pull-up, well under 1 uA
XMs2  st   vn   vss vss sg13_lv_nmos w=20u l=0.5u         ; once vn is up, pulls st low and turns XMs3 off
XMs3  vp   st   vn  vss sg13_lv_nmos w=1u l=2u           ; at zero current st is high: draws current through XMp2 into XMn1
* ---- output current sinks (same L and density as XMn1) ----
XMo1  ib1  vn   vss vss sg13_lv_nmos w=20u l=2u ng=2     ; 5 uA out of ota1's ib, 1 unit
XMo2  ib2  vn   vss vss sg13_lv_nmos w=10u l=2u          ; 2.5 uA out of ota2's ib, half unit
* ---- CM references: ratiometric rppd divider, twelve equal units, 2.5 uA at 1.2 V ----
XRd1  vdd  d1   vss rppd w=0.5u l=77u                    ; units 1..6 above vcmo: vcmo = VDD/2
XRd2  d1   d2   vss rppd w=0.5u l=77u                    ; unit (equal units match in ratio)
XRd3  d2   d3   vss rppd w=0.5u l=77u                    ; unit
XRd4  d3   d4   vss rppd w=0.5u l=77u                    ; unit
XRd5  d4   d5   vss rppd w=0.5u l=77u                    ; unit
XRd6  d5   vcmo vss rppd w=0.5u l=77u                    ; unit
XRd7  vcmo d7   vss rppd w=0.5u l=77u                    ; units 7..9 between vcmo and vcmx
XRd8  d7   d8   vss rppd w=0.5u l=77u                    ; unit
XRd9  d8   vcmx vss rppd w=0.5u l=77u                    ; unit
XRd10 vcmx d10  vss rppd w=0.5u l=77u                    ; units 10..12 below vcmx: VDD/4
XRd11 d10  d11  vss rppd w=0.5u l=77u                    ; unit
XRd12 d11  vss  vss rppd w=0.5u l=77u                    ; unit
XCx   vcmx vss  cap_cmim w=57.7u l=57.7u                 ; 5 pF decoupling of vcmx; bottom plate (MINUS) on vss, top plate on vcmx
XCo   vcmo vss  cap_cmim w=57.7u l=57.7u                 ; 5 pF decoupling of vcmo; bottom plate on vss
.ends bias
