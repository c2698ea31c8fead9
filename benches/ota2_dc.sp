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
* ib2_ua (the bias cell's current out of ib2), idd_bias_ua.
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
.endc
.end
