ota1_dc: ota1 open-loop DC transfer, real bias cell, bench-side ideal CM loop, its loads in p1
* The bias cell (cells/bias.spice) sinks ib1 out of ota1's ib pin and gives vcmx (input CM) and
* vcmo (output CM target), so the bias spread over the corners is the real one. ib2 is sunk from a
* bench-side 0.45 V drop below vdd (a stand-in for ota2's ib diode).
* CM loop (bench-side, ideal): cmfb = cmref + 30 (output CM - vcmo), clamped to 0..0.8 V, the action of the
* SC-CMFB at DC (the clamp keeps the sweep from a false state with the sinks driven far below ground).
* The differential input vid is swept around the operating point; the gain is d(vod)/d(vid).
* Prints: dc_gain_db (gain where vod = 0), gain_0p3_db (the lower of the gains at vod = +0.3 V and
* -0.3 V), swing_pos_v, swing_neg_v (the differential output where the incremental gain has
* fallen to 40 dB, 100 V/V, above and below vod = 0) and swing_v (the smaller of the two magnitudes:
* the level at which the real-number model clips the integrator's output), out_cm_v, vcmx_v, vcmo_v, idd_ua (ota1's own supply current, its ib diode included),
* cmfb_cmref_mv (cmfb - cmref where the CM loop holds vcmo: the CM error the SC-CMFB leaves),
* offset_mv (input offset: vid where vod = 0; with --samples it shows the mismatch),
* ib1_ua (the bias cell's current out of ib1), idd_bias_ua; ring_mv, ring_dm_mv, ring_step_v, ring_gp_min_v and
* ring_overshoot_mv from the ring test below.
* Loads (first-landing review L6): the OTA under test, X1, carries its next stages exactly as
* gridsense_mod connects them, frozen in the hold phase p1 (p1 and p1d high, p2 and p2d low, no DAC
* phase), the real cells and devices on fixed bench clock levels:
*  - its own sc1 (instance of the cell): Ci1 8 pF from each output to the OTA input it feeds back to
*    (sump = inn, sumn = inp, as in integ1), the SC-CMFB sense caps to cmfb, the refresh caps and their
*    eight transmission gates between the outputs, cmfb, cmref and vcmo; Cs1, its reset and DAC
*    switches on the input side;
*  - integ2's four x1 sampling gates (copied as kit devices, NMOS 2u/0.5u on p1d, PMOS 2u/0.3u on
*    p1db) onto an instance of sc2: Cs2, its p2d p-to-n short and vcmo ties, its p1/p2 top-plate
*    switches;
*  - the summer (instance of the cell): the x1 input gates and C1 on x1p/x1n, its vcmo resets and
*    its vcmx top-plate reset, with u on Cs1's bottom plates (usp/usn) as in gridsense_mod;
*  - the wire loads of integ1 (184 fF on each output, 60 fF on sp/sn, 20 fF on the summing nodes),
*    integ2 (28 fF on its sp/sn) and gridsense_mod (20 fF on usp/usn, ysp/ysn, vcmx, vcmo).
*  The loads hang on the bias cell's vcmx and vcmo, as in the modulator, and on the bench's vdd
*  (PMOS bulks), not on vddo: idd_ua is still the OTA's own current.
*  Bench stand-ins, none with a resistive path to x1 (each sits behind Cs2, Ci2, C1 or C2, open at
*  DC): usp/usn at vcm (the input legs through bootsw, on in p1, at zero input); ota2's summing nodes
*  at vcmx, its outputs x2 and its cmfb/cmref at vcmo (ideal buffers; equal levels on each switch, so
*  no current); 1 TOhm from ysp/ysn to vcmx: in p1 the summer's top plates touch nothing but their
*  own open p2 switch to vcmx, so they float and the operating point failed at tt and ss_cold without
*  it; with both of its ends at vcmx it carries no current.
* Why p1: the p2 state (p2, p2d and dacp high) was run beside it in a trial of this deck: the gain
*  came out lower in p1 by 0.016 dB at tt, 0.09 dB at ff_hot and about 0.04 dB at 125 C, 1.08 V; at
*  ss_cold the two agree within the sweep's resolution (0.003 dB, about the copies' numerical
*  scatter). In p1 the sampling gates and the summer's input gates are on, so the outputs
*  reach Cs2's and C1's bottom plates, where sc2's open p-to-n short (across the pair) and the open
*  vcmo resets leak; in p2 each of those paths first passes an open gate. Neither phase has a closed
*  switch from an output to a fixed level or to the other output (the first landing's summer had two
*  0.15u/8u gates across the pair in p2: 28 dB of ota1's gain at ss_cold).
* loaded_gain_loss_db: copy 2 below is the same OTA with its own bias cell and CM loop and the bench's
*  former 1 pF loads, no next stages; both copies are driven by the same vid and computed from one
*  sweep, each at its own vod = 0: loss = (copy 2's gain) - dc_gain_db. Every other figure above is the
*  loaded X1's. (With --samples the two copies draw separate mismatch, a small spread in the loss.)
Vpv pv 0 {vdd}
Vdd vdd 0 {vdd}
Vdo vddo 0 {vdd}
Vdb vddb 0 {vdd}
XB ib1 ib2 vcmx vcmo vddb 0 bias
Vib2 vddb ib2x 0.45
Vm2 ib2x ib2 0
Vm1 ib1x ib1 0
Vid vid 0 0
Ep inp vcmx vid 0 0.5
En inn vcmx vid 0 -0.5
Bc cmfb 0 V = max(0, min(0.8, v(cmref) + 30*((v(outp)+v(outn))/2 - v(vcmo))))
X1 inp inn outp outn cmfb cmref ib1x vddo 0 ota1
* ---- X1's loads in p1 (hold): fixed clock levels ----
Vck1 p1 0 {vdd}
Vck2 p1b 0 0
Vck3 p1d 0 {vdd}
Vck4 p1db 0 0
Vck5 p2 0 0
Vck6 p2b 0 {vdd}
Vck7 p2d 0 0
Vck8 p2db 0 {vdd}
Vck9 dacp 0 0
Vck10 dacpb 0 {vdd}
Vck11 dacn 0 0
Vck12 dacnb 0 {vdd}
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
* own sc1 (Ci1, SC-CMFB; Cs1 and the DAC on the input side); sump = inn, sumn = inp as in integ1
Xsc1 usp usn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
+ inn inp outp outn cmfb vdd 0 sc1
* Cs1's bottom plates: the input legs through bootsw (on in p1) at zero input
Vusp usp 0 {vcm}
Vusn usn 0 {vcm}
* integ2: its x1 sampling gates (as in cells/integ2.spice) and sc2
Xtsnp s2p p1d  outp 0   sg13_lv_nmos w=2u l=0.5u
Xtspp s2p p1db outp vdd sg13_lv_pmos w=2u l=0.3u
Xtsnn s2n p1d  outn 0   sg13_lv_nmos w=2u l=0.5u
Xtspn s2n p1db outn vdd sg13_lv_pmos w=2u l=0.3u
Xsc2 s2p s2n vcmx vcmo c2s p1 p1b p1d p1db p2 p2b p2d p2db sum2s sum2s x2s x2s c2s vdd 0 sc2
* ota2 stand-ins: summing nodes at vcmx, outputs and cmfb/cmref at vcmo (ideal buffers)
Esum2 sum2s 0 vcmx 0 1
Ex2 x2s 0 vcmo 0 1
Ec2 c2s 0 vcmo 0 1
* the summer: u from Cs1's bottom plates, x1 = X1's outputs, x2 = the stand-in
Xsum usp usn outp outn x2s x2s p2 p2d p2db vcmx vcmo ysp ysn vdd 0 summer
Rtyp ysp vcmx 1T
Rtyn ysn vcmx 1T
* wire loads: integ1 (outputs, sp/sn, summing nodes), integ2 (its sp/sn), gridsense_mod
Cwop outp 0 184f
Cwon outn 0 184f
Cwsp usp 0 60f
Cwsn usn 0 60f
Cwip inp 0 20f
Cwin inn 0 20f
Cw2p s2p 0 28f
Cw2n s2n 0 28f
Cwup usp 0 20f
Cwun usn 0 20f
Cwyp ysp 0 20f
Cwyn ysn 0 20f
Cwcx vcmx 0 20f
Cwco vcmo 0 20f
* ---- copy 2: ota1 alone (the former bench), own bias cell and supply, same vid ----
Vd2 vdd2 0 {vdd}
XB2 ib1_2 ib2_2 vcmx2 vcmo2 vdd2 0 bias
Vs2 vdd2 ib2_2 0.45
Ep2 inp2 vcmx2 vid 0 0.5
En2 inn2 vcmx2 vid 0 -0.5
Bc2 cmfb2 0 V = max(0, min(0.8, v(cmref2) + 30*((v(outp2)+v(outn2))/2 - v(vcmo2))))
Cp2 outp2 0 1p
Cn2 outn2 0 1p
X2 inp2 inn2 outp2 outn2 cmfb2 cmref2 ib1_2 vdd2 0 ota1
* ---- ring test (booster loops): copy 3, ota1 in the p1 hold configuration, own bias cell ----
* Ci1 8 pF from each summing node to its output; output load as in p1: CMFB caps 0.25 pF to cmfb, Cs2
* 0.4 pF and summer 0.48 pF with bottom-plate parasitics and wire (1.058 pF) to ground. DC paths that hold
* through the transient: 1 MOhm from each summing node to vcmx (20 us against the node's 20 pF; the pair's
* gate leakage times 1 MOhm is well under a mV), and the ideal CM loop through 10 MOhm (cmfb held like the
* SC-CMFB's charge). 1 pF from each summing node to a bench step of -+1 V (1 ns edges, at 20 ns): 1 pC a
* side across Ci1, a 0.25 V differential output step, with the input pair fully steered for a while.
* ring_mv: the largest peak-to-peak of gp and of gn over the last 100 ns of a 300 ns hold (220 to 320 ns);
* ring_dm_mv: the same for gp - gn (the CM loop's slow drift left out).
* (This transient lives here, not in ota1_loop: ota1_loop's 1 GH DC paths stop a transient at its first
* step, 'timestep too small'.)
Vd3 vdd3 0 {vdd}
XB3 ib1_3 ib2_3 vcmx3 vcmo3 vdd3 0 bias
Vs3 vdd3 ib2_3 0.45
X3 sumn3 sump3 outp3 outn3 cmfb3 cmref3 ib1_3 vdd3 0 ota1
Rsp3 sump3 vcmx3 1Meg
Rsn3 sumn3 vcmx3 1Meg
Cip3 sump3 outp3 8p
Cin3 sumn3 outn3 8p
Cfp3 outp3 cmfb3 0.25p
Cfn3 outn3 cmfb3 0.25p
Clp3 outp3 0 1.058p
Cln3 outn3 0 1.058p
Bc3 cmd3 0 V = max(0, min(0.8, v(cmref3) + 30*((v(outp3)+v(outn3))/2 - v(vcmo3))))
Rc3 cmd3 cmfb3 10Meg
Cjp3 sump3 jp3 1p
Cjn3 sumn3 jn3 1p
Vjp3 jp3 0 pwl(0 0 20n 0 21n -1)
Vjn3 jn3 0 pwl(0 0 20n 0 21n 1)
.control
set num_threads=1
op
let vdd_v = v(pv)
let idd = -i(vdo)*1e6
let ib1 = i(vm1)*1e6
let idb = -i(vdb)*1e6
let ocm = (v(outp)+v(outn))/2
let vx = v(vcmx)
let vo = v(vcmo)
echo "idd_ua = $&idd"
echo "ib1_ua = $&ib1"
echo "idd_bias_ua = $&idb"
echo "out_cm_v = $&ocm"
echo "vcmx_v = $&vx"
echo "vcmo_v = $&vo"
let cme = (v(cmfb) - v(cmref))*1000
echo "cmfb_cmref_mv = $&cme"
dc vid -10m 10m 5u
let vod = v(outp) - v(outn)
let g = deriv(vod)
meas dc g0 find g when vod=0
meas dc vos find v(vid) when vod=0
let vosmv = vos*1000
echo "offset_mv = $&vosmv"
meas dc gp find g when vod=0.3
meas dc gm find g when vod=-0.3
let gdb = 20*log10(g0)
let g3 = gp
if gm < gp
  let g3 = gm
end
let g3db = 20*log10(g3)
echo "dc_gain_db = $&gdb"
echo "gain_0p3_db = $&g3db"
* output range (the model's clipping level): where the incremental gain has fallen to 40 dB (100 V/V)
* on each side. Not a level relative to the gain at vod = 0: with a high centre gain that put the level
* where the OTA still had over 60 dB (a trial with ota1's vbp2 diode at l = 8u: 83.7 dB at vod = 0,
* 6 dB down at 0.16 V, 60 dB still at 0.46 V). Below 100 V/V the integrator's leak passes k/A = 0.25 %
* a clock and falls fast towards the rails; the model's SNDR stayed within 1 dB with either OTA's gain
* lowered to 30 dB (runs of the model at tt, 2026-12-24). The sweep drives the output from rail to
* rail, so g rises through 100 below the centre and falls through it above: the last rise and the
* first fall are the crossings nearest the centre.
meas dc swp find vod when g=100 fall=1
meas dc swn find vod when g=100 rise=last
let swmin = swp
if -swn < swp
  let swmin = -swn
end
echo "swing_pos_v = $&swp"
echo "swing_neg_v = $&swn"
echo "swing_v = $&swmin"
let vod2 = v(outp2) - v(outn2)
let g2 = deriv(vod2)
meas dc g02 find g2 when vod2=0
let gadb = 20*log10(g02)
let lgl = gadb - gdb
echo "loaded_gain_loss_db = $&lgl"
* ---- ring test: copy 3, 0.25 V differential step in the p1 hold ----
* The DC copies are parked first (supplies, clocks, references and input legs to 0): left at their
* open-loop operating point, X1 and copy 2 set the transient's steps (3487 points, 10 iterations a
* point, 34 s at tt, against 688 points and 3 s parked). Parked, the ring figures follow copy 3's own
* steps: against the former deck (its one DC copy unparked) they moved by at most 0.6 %.
alter vdd dc=0
alter vdo dc=0
alter vdb dc=0
alter vib2 dc=0
alter vd2 dc=0
alter vs2 dc=0
alter vck1 dc=0
alter vck3 dc=0
alter vck6 dc=0
alter vck8 dc=0
alter vck10 dc=0
alter vck12 dc=0
alter vrp dc=0
alter vrn dc=0
alter vusp dc=0
alter vusn dc=0
tran 0.1n 320n 0 0.5n
let vodst = v(outp3) - v(outn3)
meas tran od0 find vodst at=19n
meas tran od1 find vodst at=320n
let step3 = od1 - od0
echo "ring_step_v = $&step3"
meas tran gpmax max v(x3.gp) from=220n to=320n
meas tran gpmin min v(x3.gp) from=220n to=320n
meas tran gnmax max v(x3.gn) from=220n to=320n
meas tran gnmin min v(x3.gn) from=220n to=320n
let rgp = (gpmax - gpmin)*1000
let rgn = (gnmax - gnmin)*1000
let ring = rgp
if rgn > rgp
  let ring = rgn
end
echo "ring_mv = $&ring"
let gdm = v(x3.gp) - v(x3.gn)
meas tran dmmax max gdm from=220n to=320n
meas tran dmmin min gdm from=220n to=320n
let rdm = (dmmax - dmmin)*1000
echo "ring_dm_mv = $&rdm"
meas tran gplo min v(x3.gp) from=21n to=320n
echo "ring_gp_min_v = $&gplo"
meas tran opk max vodst from=21n to=320n
let ovs = (opk - od1)*1000
echo "ring_overshoot_mv = $&ovs"
.endc
.end
