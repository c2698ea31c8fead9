ota2_dc: ota2 open-loop DC transfer with the real bias cell and a bench-side ideal CM loop
* The bias cell (cells/bias.spice) sinks ib2 out of ota2's ib pin and gives vcmx (input CM) and
* vcmo (output CM target), so the bias spread over the corners is the real one. ib1 is sunk from a
* bench-side 0.45 V drop below vdd (a stand-in for ota1's ib diode).
* CM loop (bench-side, ideal): cmfb = cmref + 30 (output CM - vcmo), clamped to 0..0.8 V, the action of the
* SC-CMFB at DC (the clamp keeps the sweep from a false state with the sinks driven far below ground).
* The differential input vid is swept around the operating point; the gain is d(vod)/d(vid).
* Prints: dc_gain_db (gain where vod = 0), gain_0p45_db (the lower of the gains at vod = +0.45 V and
* -0.45 V), out_cm_v, vcmx_v, vcmo_v, idd_ua (ota2's own supply current, its ib diode included),
* cmfb_cmref_mv (cmfb - cmref where the CM loop holds vcmo: the CM error the SC-CMFB leaves),
* offset_mv (input offset: vid where vod = 0; with --samples it shows the mismatch),
* ib2_ua (the bias cell's current out of ib2), idd_bias_ua; from copy 3 below: boost2_gain_db,
* pm_boost2_deg, boost2_ugb_mhz, ring2_mv, ring2_step_v, ring2_overshoot_mv.
Vpv pv 0 {vdd}
Vdd vdd 0 {vdd}
Vdo vddo 0 {vdd}
Vdb vddb 0 {vdd}
XB ib1 ib2 vcmx vcmo vddb 0 bias
Vib1 vddb ib1x 0.45
Vm2 ib2x ib2 0
Vm1 ib1x ib1 0
Vid vid 0 0
Ep inp vcmx vid 0 0.5
En inn vcmx vid 0 -0.5
Bc cmfb 0 V = max(0, min(0.8, v(cmref) + 30*((v(outp)+v(outn))/2 - v(vcmo))))
Cp outp 0 1p
Cn outn 0 1p
X1 inp inn outp outn cmfb cmref ib2x vddo 0 ota2
* ---- booster loop and ring test: copy 3, ota2 in the p1 hold configuration, own bias cell ----
* Ci2 1 pF from each summing node to its output; output load in p1: summer 0.6 pF, CMFB caps 0.25 pF
* to cmfb, wire and bottom plates 0.05 pF (0.65 pF to ground). DC paths: 1 MOhm from each summing node
* to vcmx (2 us against the node's 1.5 pF), the ideal CM loop through 10 MOhm (with 100 MOhm the
* operating point at ss_cold fell into a false state, outputs at 6 mV).
* Booster loop (p side, fp -> XMgp -> gp -> XMcnp -> fp): AC current injected into fp (run 1) and gp
* (run 2), the bench reaching the nodes by name; Tb = -(Z_gf Z_fg)/(Z_ff Z_gg) (the return ratio of the
* cut at the node pair fp, gp: 1 + Tb = 0 at the closed-loop poles). Prints pm_boost2_deg, boost2_ugb_mhz,
* boost2_gain_db.
* Ring test: 0.125 pF from each summing node to a bench step of -+1 V (1 ns edges, at 20 ns): 0.125 pC a
* side across Ci2, a 0.25 V differential output step. ring2_mv: the largest peak-to-peak of gp and gn
* over the last 100 ns of a 300 ns hold (220 to 320 ns);
* ring2_dm_mv: the same for gp - gn (the CM loop's slow drift left out).
Vd3 vdd3 0 {vdd}
XB3 ib1_3 ib2_3 vcmx3 vcmo3 vdd3 0 bias
Vs3 vdd3 ib1_3 0.45
X3 sumn3 sump3 outp3 outn3 cmfb3 cmref3 ib2_3 vdd3 0 ota2
Rsp3 sump3 vcmx3 1Meg
Rsn3 sumn3 vcmx3 1Meg
Cip3 sump3 outp3 1p
Cin3 sumn3 outn3 1p
Cfp3 outp3 cmfb3 0.25p
Cfn3 outn3 cmfb3 0.25p
Clp3 outp3 0 0.65p
Cln3 outn3 0 0.65p
Bc3 cmd3 0 V = max(0, min(0.8, v(cmref3) + 30*((v(outp3)+v(outn3))/2 - v(vcmo3))))
Rc3 cmd3 cmfb3 10Meg
Cjp3 sump3 jp3 0.125p
Cjn3 sumn3 jn3 0.125p
Vjp3 jp3 0 pwl(0 0 20n 0 21n -1)
Vjn3 jn3 0 pwl(0 0 20n 0 21n 1)
Ibf3 0 x3.fp dc 0 ac 0
Ibg3 0 x3.gp dc 0 ac 0
.control
set num_threads=1
op
let vdd_v = v(pv)
let idd = -i(vdo)*1e6
let ib2 = i(vm2)*1e6
let idb = -i(vdb)*1e6
let ocm = (v(outp)+v(outn))/2
let vx = v(vcmx)
let vo = v(vcmo)
echo "idd_ua = $&idd"
echo "ib2_ua = $&ib2"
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
meas dc gp find g when vod=0.45
meas dc gm find g when vod=-0.45
let gdb = 20*log10(g0)
let g3 = gp
if gm < gp
  let g3 = gm
end
let g3db = 20*log10(g3)
echo "dc_gain_db = $&gdb"
echo "gain_0p45_db = $&g3db"
* ---- booster loop of copy 3 ----
alter @ibf3[acmag] = 1
ac dec 20 1k 10G
alter @ibf3[acmag] = 0
alter @ibg3[acmag] = 1
ac dec 20 1k 10G
alter @ibg3[acmag] = 0
let tb = -(ac1.v(x3.gp)*ac2.v(x3.fp))/(ac1.v(x3.fp)*ac2.v(x3.gp))
let mb = mag(tb)
let pb = 180/pi*cph(tb)
let bg0 = 20*log10(mb[0])
echo "boost2_gain_db = $&bg0"
meas ac fb when mb=1 fall=1
meas ac qb find pb at=$&fb
let pmb = 180 + qb - 360*floor((180 + qb + 180)/360)
let fbm = fb/1e6
echo "pm_boost2_deg = $&pmb"
echo "boost2_ugb_mhz = $&fbm"
* ---- ring test: copy 3, 0.25 V differential step in the p1 hold ----
tran 0.1n 320n 0 0.5n
let vodst = v(outp3) - v(outn3)
meas tran od0 find vodst at=19n
meas tran od1 find vodst at=320n
let step3 = od1 - od0
echo "ring2_step_v = $&step3"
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
echo "ring2_mv = $&ring"
let gdm = v(x3.gp) - v(x3.gn)
meas tran dmmax max gdm from=220n to=320n
meas tran dmmin min gdm from=220n to=320n
let rdm = (dmmax - dmmin)*1000
echo "ring2_dm_mv = $&rdm"
meas tran opk max vodst from=21n to=320n
let ovs = (opk - od1)*1000
echo "ring2_overshoot_mv = $&ovs"
.endc
.end
