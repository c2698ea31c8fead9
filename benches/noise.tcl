# noise: input-referred in-band noise of the first integrator, a .noise estimate (architecture, section 4)
#   vn^2 = Int(S_ota, 1 Hz..8 kHz) + [4kT/Cs1 + S_w (pi/2) f_cl] / OSR,  OSR = 128
# S_ota: .noise of ota1, open loop, differential input-referred density (1/f included), with its real
#   bias cell (cells/bias.spice, included from the project unless the netlist already holds it) and a
#   bench-side ideal CM loop through 1 GH; S_w: its white level (the density at 1 MHz).
# Cs1: measured, not read from a table: a small .ac on sc1 from $SIGNOFF_NETLIST with p1 high (top plates
#   at vcmx, AC ground), the DAC and p2 switches off; Cs1 = Im(i(sp))/(2 pi f) at 1 kHz.
# f_cl: the p2 closed-loop -3 dB bandwidth, |T/(1+T)| = 0.707, from Tian's double injection on ota1 with
#   sc1's p2 capacitors as bench-side ideal capacitors (Cs1 as measured, Ci1 = 4 Cs1) and the CMFB and wire loads.
# Also checks that the kit's rppd makes thermal noise in .noise: rppd_noise_ratio = its .noise density^2
#   over 4kTR (1 expected).
# T from $SIGNOFF_TEMP. Exits non-zero when a run fails or a value can't be parsed. No KLU.
# Prints: input_noise_uvrms, ota_baseband_uvrms, ktc_uvrms, ota_sampled_uvrms, cs1_pf, fcl_mhz,
#   white_nv_rthz, rppd_noise_ratio.

proc fail {msg} { puts stderr "noise.tcl: $msg"; exit 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists ::env($v)]} { fail "$v is not set" }
}
set dir  $::env(SIGNOFF_DIR)
set hdr  $::env(SIGNOFF_HEADER)
set net  $::env(SIGNOFF_NETLIST)
set temp $::env(SIGNOFF_TEMP)
set vdd  $::env(SIGNOFF_VDD)
set root [pwd]
set osr 128.0
set kb 1.380649e-23
set tk [expr {$temp + 273.15}]

# ngspice start-up file beside the decks: one thread, the kit's compiled models
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1"
puts $f "set ng_nomodcheck"
foreach o {mosvar psp103 psp103_nqs r3_cmc} {
    puts $f "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
}
close $f

# the bias cell: from the netlist if listed there, else the project's schematic
set fh [open $net]; set nettext [read $fh]; close $fh
if {![regexp -nocase {\.subckt\s+sc1\s} $nettext]} { fail "sc1 is not in $net" }
if {![regexp -nocase {\.subckt\s+ota1\s} $nettext]} { fail "ota1 is not in $net" }
set biasinc ""
if {![regexp -nocase {\.subckt\s+bias\s} $nettext]} {
    set biasinc ".include [file join $root cells bias.spice]"
}

proc run {name text names} {
    global dir
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $text; close $f
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$dir/$name.log' 2>&1"} err]} {
        fail "ngspice failed on $name ($err), see $dir/$name.log"
    }
    set f [open [file join $dir $name.log]]; set log [read $f]; close $f
    set res {}
    foreach n $names {
        if {![regexp -line "^$n = (\\S+)\\s*$" $log -> val] || ![string is double -strict $val]} {
            fail "$name: no value for $n, see $dir/$name.log"
        }
        dict set res $n $val
    }
    return $res
}

# ---- 1. Cs1 measured on sc1 ----
set capdeck "noise_cs1: Cs1 of sc1, measured
.include $hdr
.include $net
Vd vdd 0 {vdd}
Vx vcmx 0 0.3
Vo vcmo 0 0.5
Vr cmref 0 0.3
Vsp sp 0 dc 0.6 ac 1
Vsn sn 0 dc 0.6
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1d p1d 0 {vdd}
Vp1db p1db 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp2d p2d 0 0
Vp2db p2db 0 {vdd}
Vdp dacp 0 0
Vdpb dacpb 0 {vdd}
Vdn dacn 0 0
Vdnb dacnb 0 {vdd}
Vsmp sump 0 0.3
Vsmn sumn 0 0.3
Vop outp 0 0.5
Von outn 0 0.5
Vcf cmfb 0 0.3
X sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb sump sumn outp outn cmfb vdd 0 sc1
.control
ac lin 1 1k 1k
let c = -imag(i(vsp))/(2*pi*1k)*1e12
echo \"cs1_pf = \$&c\"
.endc
.end
"
set r [run noise_cs1 $capdeck {cs1_pf}]
set cs1_pf [dict get $r cs1_pf]
if {$cs1_pf < 0.5 || $cs1_pf > 10} { fail "Cs1 = $cs1_pf pF is not credible" }
set ci1_pf [expr {4.0*$cs1_pf}]

# ---- 2. .noise of ota1 (open loop, real bias, ideal CM loop) and rppd's own noise ----
set nsdeck "noise_ota: ota1 input-referred noise
.include $hdr
.include $net
$biasinc
Vdd vdd 0 {vdd}
XB ib1 ib2 vcmx vcmo vdd 0 bias
Vs2 vdd ib2 0.45
Vid vid 0 dc 0 ac 1
Ep inp vcmx vid 0 0.5
En inn vcmx vid 0 -0.5
Bc cmd 0 V = max(0, min(0.8, v(cmref) + 30*((v(outp)+v(outn))/2 - v(vcmo))))
Lc cmd cmfb 1G
Cp outp 0 1p
Cn outn 0 1p
X1 inp inn outp outn cmfb cmref ib1 vdd 0 ota1
* rppd check: 100 kOhm (w = 1u, l = 385u) carrying 1 uA into an ideal current sink
XRt rt 0 0 rppd w=1u l=385u
It 0 rt dc 1u ac 0
.control
set num_threads=1
op
let rr = v(rt)/1u
noise v(outp,outn) vid dec 50 1 8k
setplot noise2
let vb = inoise_total*1e6
echo \"ota_baseband_uvrms = \$&vb\"
noise v(outp,outn) vid dec 1 1Meg 1Meg
let sw = inoise_spectrum*1e9
echo \"white_nv_rthz = \$&sw\"
noise v(rt) It dec 1 1k 1k
let vr = onoise_spectrum
let ratio = vr*vr/(4*1.380649e-23*([expr {$tk}])*op1.rr)
echo \"rppd_noise_ratio = \$&ratio\"
.endc
.end
"
set r [run noise_ota $nsdeck {ota_baseband_uvrms white_nv_rthz rppd_noise_ratio}]
set vbb [dict get $r ota_baseband_uvrms]
set sw  [expr {[dict get $r white_nv_rthz]*1e-9}]
set rratio [dict get $r rppd_noise_ratio]

# ---- 3. f_cl: p2 loop (Tian's double injection), sc1's p2 capacitors as measured ----
set cldeck "noise_fcl: ota1 p2 closed-loop bandwidth
.include $hdr
.include $net
$biasinc
Vdd vdd 0 {vdd}
XB ib1 ib2 vcmx vcmo vdd 0 bias
Vs2 vdd ib2 0.45
X2 gp gn outp outn cmfb cmref ib1 vdd 0 ota1
Vip gn sump dc 0 ac 0
Vin sumn gp dc 0 ac 0
Iip 0 gn dc 0 ac 0
Iin gp 0 dc 0 ac 0
Lsp sump vcmx 1G
Lsn sumn vcmx 1G
Csp sump 0 ${cs1_pf}p
Csn sumn 0 ${cs1_pf}p
Cip sump outp ${ci1_pf}p
Cin sumn outn ${ci1_pf}p
Cfp outp cmfb 0.25p
Cfn outn cmfb 0.25p
Cwp outp 0 0.18p
Cwn outn 0 0.18p
Bc cmd 0 V = max(0, min(0.8, v(cmref) + 30*((v(outp)+v(outn))/2 - v(vcmo))))
Lc cmd cmfb 1G
.control
set num_threads=1
save v(sump) v(gn) i(vip)
alter @vip\[acmag\] = 1
alter @vin\[acmag\] = 1
ac dec 20 1k 10G
alter @vip\[acmag\] = 0
alter @vin\[acmag\] = 0
alter @iip\[acmag\] = 1
alter @iin\[acmag\] = 1
ac dec 20 1k 10G
let tv = -ac1.v(sump)/ac1.v(gn)
let ia = ac2.i(vip)
let ti = ia/(1 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let cl = mag(t/(1 + t))
meas ac fcl when cl=0.70711 fall=1
let fm = fcl/1e6
echo \"fcl_mhz = \$&fm\"
.endc
.end
"
set r [run noise_fcl $cldeck {fcl_mhz}]
set fcl_mhz [dict get $r fcl_mhz]

# ---- 4. the formula of architecture section 4 ----
set pi 3.14159265358979
set ktc2 [expr {4.0*$kb*$tk/($cs1_pf*1e-12)/$osr}]
set smp2 [expr {$sw*$sw*($pi/2.0)*$fcl_mhz*1e6/$osr}]
set bb2  [expr {($vbb*1e-6)**2}]
set tot  [expr {sqrt($bb2 + $ktc2 + $smp2)*1e6}]
puts [format "cs1_pf = %.4f" $cs1_pf]
puts [format "fcl_mhz = %.3f" $fcl_mhz]
puts [format "white_nv_rthz = %.3f" [expr {$sw*1e9}]]
puts [format "rppd_noise_ratio = %.4f" $rratio]
puts [format "ota_baseband_uvrms = %.4f" $vbb]
puts [format "ktc_uvrms = %.4f" [expr {sqrt($ktc2)*1e6}]]
puts [format "ota_sampled_uvrms = %.4f" [expr {sqrt($smp2)*1e6}]]
puts [format "input_noise_uvrms = %.4f" $tot]
exit 0
