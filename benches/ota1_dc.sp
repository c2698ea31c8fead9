ota1_dc: ota1 open-loop DC transfer with the real bias cell and a bench-side ideal CM loop
* The bias cell (cells/bias.spice) sinks ib1 out of ota1's ib pin and gives vcmx (input CM) and
* vcmo (output CM target), so the bias spread over the corners is the real one. ib2 is sunk from a
* bench-side 0.45 V drop below vdd (a stand-in for ota2's ib diode).
* CM loop (bench-side, ideal): cmfb = cmref + 30 (output CM - vcmo), clamped to 0..0.8 V, the action of the
* SC-CMFB at DC (the clamp keeps the sweep from a false state with the sinks driven far below ground).
* The differential input vid is swept around the operating point; the gain is d(vod)/d(vid).
* Prints: dc_gain_db (gain where vod = 0), gain_0p3_db (the lower of the gains at vod = +0.3 V and
* -0.3 V), out_cm_v, vcmx_v, vcmo_v, idd_ua (ota1's own supply current, its ib diode included),
* cmfb_cmref_mv (cmfb - cmref where the CM loop holds vcmo: the CM error the SC-CMFB leaves),
* offset_mv (input offset: vid where vod = 0; with --samples it shows the mismatch),
* ib1_ua (the bias cell's current out of ib1), idd_bias_ua; ring_mv, ring_dm_mv, ring_step_v, ring_gp_min_v and
* ring_overshoot_mv from the ring test below.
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
Cp outp 0 1p
Cn outn 0 1p
X1 inp inn outp outn cmfb cmref ib1x vddo 0 ota1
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
* ---- ring test: copy 3, 0.25 V differential step in the p1 hold ----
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
