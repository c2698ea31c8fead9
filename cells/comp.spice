* comp: PMOS-input StrongARM latch, output inverters and a NAND SR latch (gridsense_modulator).
* Ports: inp inn cmp v vb vdd vss
*   cmp high = decide, cmp low = reset. v = 1 when inp > inn at cmp's rising edge;
*   v and vb = NOT v are held from one decision to the next, through the reset.
* The PMOS StrongARM resets both of its outputs (op, on) low; they are inverted (opb, onb high
* in reset) into a NAND SR latch: both inputs high = hold (design review R6; a NAND latch fed
* directly would force v = vb = 1 at every reset).
* Input common mode about 0.30 V (vcmx): PMOS input pair, VSG about 0.75 V at 1.08 V, -40 C.
* Polarity: inp > inn -> inn's device (M2) carries more current -> dn, on rise first -> on high
* -> onb low -> v high, vb low.
.subckt comp inp inn cmp v vb vdd vss
* --- clock inverter: cmpb drives the tail gate and the four reset switches
XMci1 cmpb cmp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; cmpb: tail and 4 resets; fast edge, decision < 2 ns
XMci2 cmpb cmp vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; half the PMOS width, balanced edges
* --- StrongARM core
XMt   tail cmpb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; tail switch: low VSD so the pair keeps VSG at 1.08 V
XM1   dp inp tail vdd sg13_lv_pmos w=6u l=0.5u ng=2     ; input pair: W*L = 3 um2 each for offset sigma < 6.7 mV
XM2   dn inn tail vdd sg13_lv_pmos w=6u l=0.5u ng=2     ; (separate instance of M1's size: own mismatch draw)
XM3   op on dp vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; cross-coupled PMOS: fast regeneration, short L
XM4   on op dn vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; mirror of M3
XM5   op on vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; cross-coupled NMOS: completes the latch to vss
XM6   on op vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; mirror of M5
XMr1  op cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; reset of op to 0 while cmp is low
XMr2  on cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; reset of on
XMr3  dp cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; reset of dp: no memory of the last decision
XMr4  dn cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; reset of dn
* --- kickback cancellation: at the decision the pair's channels form and the tail node jumps
* up, pulling both inputs up (16 mV common mode on 1.14 pF at tt with nothing here); at reset
* the reverse. A dummy PMOS on each input, its source and drain on ck (= NOT cmp), has its channel in
* reset and none in the decision: the opposite charge, tracking the pair's Vt and overdrive.
* The dummies' clock ck comes from its own smaller inverter: its edge is timed to the tail
* node's rise (cmpb's fast edge left a 15 mV dip, a 0.5u/0.3u inverter a 10 mV rise at ff_hot).
XMk1  ck inp ck vdd sg13_lv_pmos w=6u l=0.5u ng=2      ; dummy of M1's size: equal channel charge
XMk2  ck inn ck vdd sg13_lv_pmos w=6u l=0.5u ng=2      ; dummy of M2's size
XMk3  ck cmp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; dummies' inverter: edge about as fast as the
XMk4  ck cmp vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1     ; tail node's rise (peak kick < 5 mV, all corners)
* --- SA output inverters: they isolate op/on from the latch state (a NOR latch on op/on
* loaded them by its state and gave a toggling memory of > 1 mV at ff_hot); switching point
* raised (strong PMOS) so the common-mode rise of op/on before regeneration does not set them
XMi1  opb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; strong PMOS: threshold above mid-rail
XMi2  opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; weak NMOS: fires only on a resolved op
XMi3  onb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; mirror of XMi1: equal load on op and on
XMi4  onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; mirror of XMi2
* --- NAND SR latch behind the inverters: opb = onb = 1 (reset) holds
*     v = NAND(onb, vb), vb = NAND(opb, v)
XMv1  v onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; sets v when onb falls (inp > inn)
XMv2  v vb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; feedback PMOS
XMv3  v onb va vss sg13_lv_nmos w=1u l=0.13u ng=1       ; series NMOS pair, 2x width
XMv4  va vb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; feedback NMOS
XMb1  vb opb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; sets vb when opb falls (inp < inn)
XMb2  vb v vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; feedback PMOS
XMb3  vb opb vba vss sg13_lv_nmos w=1u l=0.13u ng=1     ; series NMOS pair
XMb4  vba v vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; feedback NMOS
.ends comp
