# integ1.tcl: layout of the first integrator's leaf cells (bootsw, sc1, ota1), IHP SG13G2, Magic.
# Devices come from the kit's Magic generators (sg13g2::*); placement and wires are explicit here.
# Run from the project root (writes build/layout/CELL.gds and CELL.mag):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integ1.tcl
# Environment: INTEG1_CELLS = "bootsw sc1 ota1" (the default) picks the leaves drawn; INTEG1_CELLS=integ1
# draws the top cell alone, in a second run, on the leaves' GDS.
#
# Wiring plan of every cell, one rule for all nets:
# - devices stand in rows with their diffusion's lower edge on the row's base line; each
#   source/drain strip drops in Metal1, each gate bar and capacitor plate in Metal3, to a channel
#   under the row; the channel holds one horizontal Metal2 track per net (via1 or via2 where a drop
#   meets its own net's track). Horizontal is Metal2, vertical Metal1/Metal3, so nothing crosses on
#   one layer and every join is a via that names its net.
# - every NMOS has substrate tap columns (p+) beside it, dropped to its bulk net (vss); every PMOS
#   (or group of units) its own n-well with n+ tap columns, dropped to its bulk net (vdd, bt, tail);
#   in long rows a tap column after every few units (latch-up: a tie within 20 um).
# - each port is labelled on its Metal2 track, in the schematic's port order; every inner net is
#   labelled on its track too (no port), so that an extraction keeps the schematic's net names.

set root [pwd]
file mkdir $root/build/layout
cd $root/build/layout
snap internal

# ---- small helpers: coordinates in um, on the 5 nm grid -------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    set a [g [expr {min($x1,$x2)}]]; set b [g [expr {min($y1,$y2)}]]
    set c [g [expr {max($x1,$x2)}]]; set d [g [expr {max($y1,$y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
# a via1/via2/via3/via4 cut region (one 0.19 um cut) centred on x y
proc cut {via x y} { rect $via [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# stack from metal lo to metal hi (1..5) at x y, with 0.3 x 0.5 pads (area and end-cap rules)
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
        if {$m < $hi} { cut via$m $x $y }
    }
}

# ---- per-cell state: drops to the channel, and the channel's track order ---------------------
# drops: list of {net x ytop layer}; layer m1 (strip, via1 at the track) or m3 (via2 at the track)
proc cell_begin {name} {
    global drops
    set drops {}
    cellname create $name
    load $name
    box 0 0 0 0
}
proc drop {net x ytop layer} { global drops; lappend drops [list $net $x $ytop $layer] }

# channel: tracks at y0, y0 - 0.6, ... in the order of $nets; $ports labelled in their order
proc channel {nets ports y0} {
    global drops
    set pitch 0.6
    set i 0
    foreach n $nets { set ty($n) [expr {$y0 - $pitch * $i}]; incr i }
    foreach d $drops {
        lassign $d n x yt l
        if {![info exists ty($n)]} { error "net $n has no track" }
        set y $ty($n)
        if {$l eq "m1"} {
            rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] $yt
            cut via1 $x $y
        } else {
            rect metal3 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] $yt
            cut via2 $x $y
        }
        lappend xs($n) $x
    }
    # each track spans its own drops only (a port with none is a stub at x = 0)
    foreach n $nets {
        set y $ty($n)
        if {![info exists xs($n)]} { set xs($n) {0} }
        set x1($n) [expr {[tcl::mathfunc::min {*}$xs($n)] - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs($n)] + 0.3, $x1($n) + 0.6)}]
        rect metal2 $x1($n) [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    }
    set idx 1
    foreach p $ports {
        set y $ty($p)
        box [g $x1($p)]um [g [expr {$y-0.15}]]um [g [expr {$x1($p)+0.6}]]um [g [expr {$y+0.15}]]um
        label $p c metal2
        port make $idx
        incr idx
    }
    # inner nets labelled too (no port): an extraction then names them as the schematic does, so
    # that benches probe them as there (v(xsc.tpp), v(xb1.g))
    foreach n $nets {
        if {[lsearch $ports $n] >= 0} continue
        set y $ty($n)
        box [g $x1($n)]um [g [expr {$y-0.15}]]um [g [expr {$x1($n)+0.6}]]um [g [expr {$y+0.15}]]um
        label $n c metal2
    }
}

# ---- devices from the kit's generator -----------------------------------------------------------
# Generator geometry (topc only): strips every L + 0.38 um, Metal1 0.26 wide, from 0.07 above the
# diffusion's lower edge to 0.07 below its top; gate bar 0.14..0.30 above the diffusion.
# one device (ng fingers) with its first strip at xs, diffusion from yb; returns its last strip's x
proc mosdev {name type d g s W L ng xs yb} {
    set w [expr {$W / double($ng)}]
    set p [expr {$L + 0.38}]
    set ox [expr {$xs + $ng * $p / 2.0}]
    set oy [expr {$yb + $w / 2.0 + 0.095}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w [g $w] l $L nf $ng \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $ox]um [g $oy]um
    identify $name
    for {set k 0} {$k <= $ng} {incr k} {
        drop [expr {$k % 2 ? $s : $d}] [expr {$xs + $k * $p}] [expr {$yb + $w / 2.0}] m1
    }
    set gt [expr {$yb + $w}]
    rect metal1 [expr {$ox-0.15}] [expr {$gt+0.14}] [expr {$ox+0.15}] [expr {$gt+0.66}]
    cut via1 $ox [expr {$gt+0.46}]
    rect metal2 [expr {$ox-0.15}] [expr {$gt+0.21}] [expr {$ox+0.15}] [expr {$gt+0.71}]
    cut via2 $ox [expr {$gt+0.46}]
    drop $g $ox [expr {$gt+0.71}] m3
    return [expr {$xs + $ng * $p}]
}
# a substrate (nmos) or n-well (pmos) tap column at x, h tall, dropped to its bulk net
proc tap {type bulk x yb h} {
    if {$type eq "nmos"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x-0.15}] $yb [expr {$x+0.15}] [expr {$yb+$h}]
    rect $c [expr {$x-0.08}] [expr {$yb+0.07}] [expr {$x+0.08}] [expr {$yb+$h-0.07}]
    rect metal1 [expr {$x-0.13}] [expr {$yb+0.07}] [expr {$x+0.13}] [expr {$yb+$h-0.07}]
    drop $bulk $x [expr {$yb+0.3}] m1
}
# ---- one MOS from the kit's generator, with its own tap column (and n-well) -----------------------
# mos NAME type d g s b W L ng x: schematic sizes (W total); tap column at x, first strip at x + 1.0,
# diffusion from yb to yb + W/ng. Returns the x for the next device.
proc mos {name type d g s b W L ng x {yb 0}} {
    set w [expr {$W / double($ng)}]
    tap $type $b $x $yb [expr {max($w, 1.0)}]
    set last [mosdev $name $type $d $g $s $W $L $ng [expr {$x + 1.0}] $yb]
    if {$type eq "pmos"} { rect nwell [expr {$x-0.6}] [expr {$yb-0.35}] [expr {$last+0.5}] [expr {$yb+$w+0.8}] }
    return [expr {$last + 2.0}]
}

# ---- one MIM capacitor: top plate t, bottom plate b (Metal5); its Metal5 lower edge at yb -------
# The top plate leaves on a TopMetal1 tab to the left, through TopVia1 to a Metal5 island, down to
# Metal3; the bottom plate on a Metal5 tab under the cap. Returns the x after it.
proc mim {name t b w x {yb 2.2}} {
    set cx [expr {$x + 3.6 + 0.6 + $w / 2.0}]
    set cy [expr {$yb + 0.6 + $w / 2.0}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    set el [expr {$cx - $w / 2.0}]
    # top plate tab, TopVia1 on an island, stack to Metal3
    set vx [expr {$el - 2.6}]
    rect metal6 [expr {$el - 3.6}] [expr {$cy - 0.9}] [expr {$el + 1.0}] [expr {$cy + 0.9}]
    rect metal5 [expr {$vx - 0.5}] [expr {$cy - 1.5}] [expr {$vx + 0.5}] [expr {$cy + 0.5}]
    rect via5 [expr {$vx - 0.31}] [expr {$cy - 0.31}] [expr {$vx + 0.31}] [expr {$cy + 0.31}]
    stack $vx [expr {$cy - 1.1}] 3 5
    drop $t $vx [expr {$cy - 0.85}] m3
    # bottom plate tab and stack
    rect metal5 [expr {$cx - 0.5}] [expr {$yb - 2.0}] [expr {$cx + 0.5}] $yb
    stack $cx [expr {$yb - 1.5}] 3 5
    drop $b $cx [expr {$yb - 1.25}] m3
    return [expr {$cx + $w / 2.0 + 0.6 + 2.0}]
}

proc cell_end {name} {
    global root
    select top cell
    puts "INTEG1 $name: drawn"
    save $name
    gds write $name.gds
    # Magic writes no EXTBlock over rppd: layout/extblock.py adds it (the resistor's poly, grown 0.18 um)
    set py python3
    if {[info exists ::env(PYTHON_EXE)]} { set py $::env(PYTHON_EXE) }
    exec $py $root/layout/extblock.py $name.gds
}

# =====================================================================================================
# bootsw (cells/bootsw.spice): ports in out ctl ctlb vdd vss; one row of devices, Cb among them
# =====================================================================================================
proc draw_bootsw {} {
    cell_begin bootsw
    # the delay chain and NOR at the far left; the boosted nets' devices (g, bt, bb) next to each
    # other and to Cb, so that their tracks stay short (each track spans its own drops only)
    set x 0.0
    set x [mos Xd1n  nmos cdi  ctl  vss  vss 0.3 0.5  1 $x]
    set x [mos Xd2n  nmos cdl  cdi  vss  vss 0.3 0.5  1 $x]
    set x [mos Xn1n  nmos cd   ctl  vss  vss 0.5 0.13 1 $x]
    set x [mos Xn2n  nmos cd   cdl  vss  vss 0.5 0.13 1 $x]
    set x [mos Xgo   nmos gm   cd   vss  vss 0.5 0.13 1 $x]
    set x [mos Xgo2  nmos gm2  ctlb vss  vss 1   0.13 1 $x]
    set x [mos Xgc   nmos g    vdd  gm   vss 0.5 0.13 1 $x]
    set x [mos Xgc2  nmos g    vdd  gm2  vss 1   0.13 1 $x]
    set x [mos Xbb   nmos bb   cd   vss  vss 4   0.13 1 $x]
    set x [mos Xpgon nmos pg   ctl  bb   vss 1   0.13 1 $x]
    set x [mos Xpgin nmos pg   g    bb   vss 0.5 0.13 1 $x]
    set x [mos Xbin  nmos bb   g    in   vss 1   0.13 1 $x]
    set x [mos Xsw   nmos in   g    out  vss 6   0.5  2 $x]
    # PMOS on bt (one n-well each), then Cb, then the PMOS on vdd
    set x [expr {$x + 1.0}]
    set x [mos Xpg   pmos g    pg   bt   bt  3   0.13 1 $x]
    set x [mos Xch   pmos bt   g    vdd  bt  2   0.13 1 $x]
    set x [mim Xcb bt bb 16.3 $x]
    set x [mos Xpu   pmos pg   ctl  vdd  vdd 1   0.13 1 $x]
    set x [mos Xn1p  pmos cdx  ctl  vdd  vdd 1   0.13 1 $x]
    set x [mos Xn2p  pmos cd   cdl  cdx  vdd 1   0.13 1 $x]
    set x [mos Xd1p  pmos cdi  ctl  vdd  vdd 0.6 0.5  1 $x]
    set x [mos Xd2p  pmos cdl  cdi  vdd  vdd 0.6 0.5  1 $x]
    # tracks: the boosted nets nearest the devices
    channel {g bt bb in out pg vss vdd ctl ctlb cd cdi cdl cdx gm gm2} {in out ctl ctlb vdd vss} -1.2
    cell_end bootsw
}

# =====================================================================================================
# sc1 (cells/sc1.spice): Cs1 and Ci1 as one common-centroid array of 1 pF units with a dummy ring,
# then the CMFB capacitors and the switches in a row to its right; one channel under both.
# =====================================================================================================
# One 1 pF unit (25.82 um square) at centre cx cy. Every unit, dummy or not, has the same tabs on its
# left: a TopMetal1 tab to TopVia1 on a Metal5 island (top plate) and a Metal5 tab (bottom plate).
# An active unit jogs each on Metal4 to its net's Metal3 track in the column gap on its left (kt, kb);
# a dummy's island joins its own bottom plate (a shorted dummy, tied to vss through the ring).
proc cunit {name t b cx cy kt kb} {
    set w 25.82
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    set el [expr {$cx - $w / 2.0}]
    set xs [expr {$el - 2.6}]
    rect metal6 [expr {$el - 3.6}] [expr {$cy + 5.1}] [expr {$el + 1.0}] [expr {$cy + 6.9}]
    rect metal5 [expr {$el - 3.2}] [expr {$cy + 4.5}] [expr {$el - 2.0}] [expr {$cy + 6.6}]
    rect via5 [expr {$xs - 0.31}] [expr {$cy + 5.69}] [expr {$xs + 0.31}] [expr {$cy + 6.31}]
    rect metal5 [expr {$el - 3.1}] [expr {$cy - 6.5}] [expr {$el - 0.6}] [expr {$cy - 5.5}]
    if {$t eq ""} {
        rect metal5 [expr {$el - 3.2}] [expr {$cy + 4.5}] [expr {$el - 0.6}] [expr {$cy + 6.6}]
        return
    }
    foreach {n k y} [list $t $kt [expr {$cy + 5.0}] $b $kb [expr {$cy - 6.0}]] {
        stack $xs $y 4 5
        rect metal4 [expr {$k - 0.2}] [expr {$y - 0.15}] $xs [expr {$y + 0.15}]
        cut via3 $k $y
        drop $n $k [expr {$y + 0.25}] m3
    }
}

proc draw_sc1 {} {
    cell_begin sc1
    # array: 7 columns x 6 rows, the outer ring dummies. Column 3 holds Cs1 (p at rows 1 and 4,
    # n at rows 2 and 3); columns 1, 2, 4, 5 hold Ci1 in a checkerboard mirrored about the centre:
    # each of CsP, CsN, CiP, CiN has its centroid at the array's centre.
    set map {
        {D D   D   D   D   D   D}
        {D CiP CiN CsP CiN CiP D}
        {D CiN CiP CsN CiP CiN D}
        {D CiN CiP CsN CiP CiN D}
        {D CiP CiN CsP CiN CiP D}
        {D D   D   D   D   D   D}
    }
    set nets(CiP) {sump outp}; set nets(CiN) {sumn outn}
    set nets(CsP) {tpp sp};    set nets(CsN) {tpn sn}
    set px 34.02; set py 28.02; set x0 8.0; set y0 1.5
    set cnt(CiP) 0; set cnt(CiN) 0; set cnt(CsP) 0; set cnt(CsN) 0; set nd 0
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            set kind [lindex $map [expr {5 - $r}] $c]
            set cx [expr {$x0 + $c * $px + 13.51}]
            set cy [expr {$y0 + $r * $py + 13.51}]
            set el [expr {$cx - 12.91}]
            # the column's tracks: its units' top plates, then bottom plates
            if {$c == 3} { set tr {tpp sp sn tpn} } else { set tr {sump outp outn sumn} }
            if {$kind eq "D"} {
                incr nd
                cunit XcdD$nd "" "" $cx $cy 0 0
                continue
            }
            lassign $nets($kind) t b
            set kt [expr {$el - 4.2 - 0.6 * [lsearch $tr $t]}]
            set kb [expr {$el - 4.2 - 0.6 * [lsearch $tr $b]}]
            set i [incr cnt($kind)]
            set nm [string map {CiP XciP CiN XciN CsP XcsP CsN XcsN} $kind]$i
            cunit $nm $t $b $cx $cy $kt $kb
        }
    }
    # dummy ring: Metal5 straps join the dummies' bottom plates; one stack takes it to vss
    for {set c 0} {$c < 6} {incr c} {
        foreach r {0 5} {
            set cy [expr {$y0 + $r * $py + 13.51}]
            set xa [expr {$x0 + $c * $px + 27.02 - 0.1}]
            rect metal5 $xa [expr {$cy - 1.0}] [expr {$xa + $px - 27.02 + 0.2}] [expr {$cy + 1.0}]
        }
    }
    for {set r 0} {$r < 5} {incr r} {
        foreach c {0 6} {
            set cx [expr {$x0 + $c * $px + 13.51}]
            set ya [expr {$y0 + $r * $py + 27.02 - 0.1}]
            rect metal5 [expr {$cx - 1.0}] $ya [expr {$cx + 1.0}] [expr {$ya + $py - 27.02 + 0.2}]
        }
    }
    set xs [expr {$x0 + 13.51 - 12.91 - 2.6}]
    set ys [expr {$y0 + 13.51 + 5.0}]
    stack $xs $ys 3 5
    drop vss $xs [expr {$ys + 0.25}] m3
    # ---- CMFB capacitors and switches, right of the array ----
    set x [expr {$x0 + 7 * $px + 4.0}]
    set x [mim XcmsP cmfb outp 11.55 $x]
    set x [mim XcmsN cmfb outn 11.55 $x]
    set x [mim XcmrP rbp  rap  11.55 $x]
    set x [mim XcmrN rbn  ran  11.55 $x]
    # p1 reset and p2 transfer switches, p and n side by side
    set x [mos XtrP  nmos tpp p1    vcmx  vss 4  0.5  2 $x]
    set x [mos XtrN  nmos tpn p1    vcmx  vss 4  0.5  2 $x]
    set x [mos XtnP  nmos tpp p2    sump  vss 16 0.5  4 $x]
    set x [mos XtnN  nmos tpn p2    sumn  vss 16 0.5  4 $x]
    set x [mos XdpN  nmos sn  dacp  vrefn vss 4  0.13 2 $x]
    set x [mos XdnP  nmos sp  dacn  vrefn vss 4  0.13 2 $x]
    set x [mos Xr1nP nmos rap p1    vcmo  vss 1  0.5  1 $x]
    set x [mos Xr1nN nmos ran p1    vcmo  vss 1  0.5  1 $x]
    set x [mos Xr2nP nmos rbp p1    cmref vss 1  0.5  1 $x]
    set x [mos Xr2nN nmos rbn p1    cmref vss 1  0.5  1 $x]
    set x [mos Xr3nP nmos rap p2    outp  vss 1  0.5  1 $x]
    set x [mos Xr3nN nmos ran p2    outn  vss 1  0.5  1 $x]
    set x [mos Xr4nP nmos rbp p2    cmfb  vss 1  0.5  1 $x]
    set x [mos Xr4nN nmos rbn p2    cmfb  vss 1  0.5  1 $x]
    set x [expr {$x + 1.0}]
    set x [mos XtpP  pmos tpp p2b   sump  vdd 20 0.13 4 $x]
    set x [mos XtpN  pmos tpn p2b   sumn  vdd 20 0.13 4 $x]
    set x [mos XdpP  pmos sp  dacpb vrefp vdd 8  0.13 2 $x]
    set x [mos XdnN  pmos sn  dacnb vrefp vdd 8  0.13 2 $x]
    set x [mos Xr1pP pmos rap p1b   vcmo  vdd 1  0.3  1 $x]
    set x [mos Xr1pN pmos ran p1b   vcmo  vdd 1  0.3  1 $x]
    set x [mos Xr2pP pmos rbp p1b   cmref vdd 1  0.3  1 $x]
    set x [mos Xr2pN pmos rbn p1b   cmref vdd 1  0.3  1 $x]
    set x [mos Xr3pP pmos rap p2b   outp  vdd 1  0.3  1 $x]
    set x [mos Xr3pN pmos ran p2b   outn  vdd 1  0.3  1 $x]
    set x [mos Xr4pP pmos rbp p2b   cmfb  vdd 1  0.3  1 $x]
    set x [mos Xr4pN pmos rbn p2b   cmfb  vdd 1  0.3  1 $x]
    set ports {sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
               sump sumn outp outn cmfb vdd vss}
    # tracks mirrored p/n: the summing nodes on the outer tracks (one neighbour each, its own top
    # plate), the shared nets and clocks between the two sides
    channel {sump tpp outp sp rap rbp vrefp vcmx vcmo cmref p1 p1b p2 p2b dacp dacpb dacn dacnb
             p1d p1db p2d p2db vdd vss cmfb vrefn rbn ran sn outn tpn sumn} $ports -1.2
    cell_end sc1
}

# =====================================================================================================
# ota1 (cells/ota1.spice): matched devices are arrays of single-finger units from the generator,
# all drains on the same side, in rows of "ABBA" patterns (each row a palindrome with as many A as B,
# so both devices share the array's centroid), a dummy at each end of a row. Rows stand top to bottom,
# each over its own channel; nets in several channels rise on Metal3 at the left (x < 0).
# =====================================================================================================
# a group of single-finger units {name d g s W L} between two tap columns (one n-well for pmos)
proc agroup {type bulk yb x units} {
    set h 1.0
    foreach u $units { set h [expr {max($h, [lindex $u 4])}] }
    tap $type $bulk $x $yb $h
    # latch-up (ties within 20 um of every diffusion): a tap column after every K units, counted
    # from both ends so that the row stays symmetric
    set n [llength $units]
    set pu [expr {[lindex $units 0 5] + 1.18}]
    set k [expr {max(1, int(30.0 / $pu))}]
    set gaps {}
    for {set i $k} {$i < $n} {incr i $k} { lappend gaps $i [expr {$n - $i}] }
    set sx [expr {$x + 1.0}]
    set i 0
    foreach u $units {
        if {$i > 0 && [lsearch $gaps $i] >= 0} {
            tap $type $bulk [expr {$last + 1.0}] $yb $h
            set sx [expr {$last + 2.0}]
        }
        lassign $u name d g s W L
        set last [mosdev $name $type $d $g $s $W $L 1 $sx $yb]
        set sx [expr {$last + 0.8}]
        incr i
    }
    set xr [expr {$last + 1.0}]
    tap $type $bulk $xr $yb $h
    if {$type eq "pmos"} { rect nwell [expr {$x-0.6}] [expr {$yb-0.35}] [expr {$xr+0.6}] [expr {$yb+$h+0.8}] }
    return [expr {$xr + 3.0}]
}
# units from a pattern: each letter names a device in spec (letter -> {name d g s W L}); a dummy
# (all terminals on one net) at each end; numbering per device
proc upat {pattern spec dummy} {
    global unum
    set out [list [concat XD[incr unum(D)] $dummy]]
    foreach ch [split $pattern ""] {
        set sp [dict get $spec $ch]
        set nm [lindex $sp 0]
        lappend out [concat ${nm}_[incr unum($nm)] [lrange $sp 1 end]]
    }
    lappend out [concat XD[incr unum(D)] $dummy]
    return $out
}
proc rep {s n} { return [string repeat $s $n] }

# the channel under a row: one track per net of the row's drops (in the cell's net order), each
# from the riser zone to its last drop; records the tracks for the risers; returns the lowest y
proc rchannel {y0} {
    global drops order tracks labelled portidx
    set nets {}
    foreach d $drops { set n [lindex $d 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set nets [lsort -command {apply {{a b} {global order; expr {[lsearch $order $a] - [lsearch $order $b]}}}} $nets]
    set i 0
    foreach n $nets { set ty($n) [expr {$y0 - 0.6 * $i}]; incr i }
    foreach d $drops {
        lassign $d n x yt l
        set y $ty($n)
        if {$l eq "m1"} {
            rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] $yt
            cut via1 $x $y
        } else {
            rect metal3 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] $yt
            cut via2 $x $y
        }
        lappend xs($n) $x
    }
    foreach n $nets {
        set y $ty($n)
        set xr [expr {-1.5 - 0.6 * [lsearch $order $n]}]
        rect metal2 [expr {$xr - 0.2}] [expr {$y-0.15}] [expr {[tcl::mathfunc::max {*}$xs($n)] + 0.3}] [expr {$y+0.15}]
        lappend tracks($n) $y
        # ports labelled and numbered; inner nets labelled (no port), so an extraction names them
        # as the schematic does (benches probe v(x3.gp), v(x1.fp))
        if {![info exists labelled($n)]} {
            box [g [expr {$xr - 0.2}]]um [g [expr {$y-0.15}]]um [g [expr {$xr + 0.4}]]um [g [expr {$y+0.15}]]um
            label $n c metal2
            if {[info exists portidx($n)]} { port make $portidx($n) }
            set labelled($n) 1
        }
    }
    set drops {}
    return [expr {$y0 - 0.6 * ($i - 1)}]
}
proc risers {} {
    global order tracks
    foreach n $order {
        if {![info exists tracks($n)] || [llength $tracks($n)] < 2} continue
        set xr [expr {-1.5 - 0.6 * [lsearch $order $n]}]
        set lo [tcl::mathfunc::min {*}$tracks($n)]
        set hi [tcl::mathfunc::max {*}$tracks($n)]
        rect metal3 [expr {$xr-0.15}] [expr {$lo-0.16}] [expr {$xr+0.15}] [expr {$hi+0.16}]
        foreach y $tracks($n) { cut via2 $xr $y }
    }
}
# rppd, vertical, terminals a (top) and b (bottom), from yb; Metal3 drops at x and x + 1.2
proc rppd {name a b x yb} {
    set cell [magic::gencell_makecell sg13g2::rppd w 1 l 23 bar 0 guard 0]
    set oy [expr {$yb + 12.0}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $oy]um
    identify $name
    cut via2 $x [expr {$oy - 11.74}]
    drop $b $x [expr {$oy - 11.55}] m3
    rect metal2 $x [expr {$oy + 11.555}] [expr {$x + 1.5}] [expr {$oy + 11.925}]
    cut via2 [expr {$x + 1.2}] [expr {$oy + 11.74}]
    drop $a [expr {$x + 1.2}] [expr {$oy + 11.925}] m3
    return [expr {$x + 4.0}]
}

proc draw_ota1 {} {
    global order portidx tracks unum
    array unset tracks; array unset unum; array unset portidx
    set unum(D) 0
    cell_begin ota1
    set ports {inp inn outp outn cmfb cmref ib vdd vss}
    set i 1; foreach n $ports { set portidx($n) $i; incr i }
    # track order (and riser order): the p-side nets, the shared ones, the n-side nets mirrored, so
    # fp and fn (and the inputs) are never neighbours and each side sees the same neighbours
    set order {fp inn outp ap gp zp vss cmfb cmref ib vbp2 tail vdd zn gn an outn inp fn}
    # Sizes as cells/ota1.spice holds them (fingers): XMt 14, XMtp/XMtn 9, XM1/XM2 80, XMsp/XMsn 34,
    # XMfp/XMfn 34, XMcpp/XMcpn 21, XMcnp/XMcnn 4; one unit is one finger.
    # ---- row 1: PMOS sources on ib, L = 8u: tail T (14), top sources A/B (9 each), the ib diode M
    # at the centre; the right half mirrors the left with A and B swapped, and the left half is
    # chosen so that A, B and T all have their centroid on M. The booster loads side by side at the
    # left end (their tracks equally short), the replica source at the right end.
    set spec [dict create T {XMt tail ib vdd 20 8} A {XMtp ap ib vdd 20 8} B {XMtn an ib vdd 20 8} \
        M {XMb ib ib vdd 20 8} L {XMlp gp ib vdd 12 8} R {XMln gn ib vdd 12 8} Q {XMb2 cmref ib vdd 8.5 8}]
    set left TBTATABTBTATABAT
    set right [string reverse [string map {A B B A} $left]]
    set yb 0.0
    set x 0.0
    set x [agroup pmos vdd $yb $x [upat LR${left}M${right}Q $spec {vdd vdd vdd 20 8}]]
    set x [agroup pmos vdd $yb $x [list {XMd3 vbp2 vbp2 vdd 1 2}]]
    set yl [rchannel [expr {$yb - 1.2}]]
    # ---- rows 2, 3: input pair, 80 units of 10u x 2u each, ABBA / BAAB, in one n-well on the
    # pair's bulk net (vdd in cells/ota1.spice since 01:59; it was tail) ----
    set pb vdd
    set spec [dict create A {XM1 fn inp tail 10 2} B {XM2 fp inn tail 10 2}]
    foreach pt [list [rep ABBA 20] [rep BAAB 20]] {
        set yb [expr {$yl - 1.5 - 10.8}]
        agroup pmos $pb $yb 0.0 [upat $pt $spec [list $pb $pb $pb 10 2]]
        set yl [rchannel [expr {$yb - 1.2}]]
    }
    # ---- row 4: PMOS cascodes, 21 units of 10u x 0.5u each: ABBA x 10 + AB (odd counts: the
    # centroids differ by 1/21 of a unit pitch, 0.08 um) ----
    set spec [dict create A {XMcpp outp vbp2 ap 10 0.5} B {XMcpn outn vbp2 an 10 0.5}]
    set yb [expr {$yl - 1.5 - 10.8}]
    agroup pmos vdd $yb 0.0 [upat [rep ABBA 10]AB $spec {vdd vdd vdd 10 0.5}]
    set yl [rchannel [expr {$yb - 1.2}]]
    # ---- row 5: NMOS cascodes (4 units of 5u x 0.5u each), boosters, lead resistors and caps ----
    set yb [expr {$yl - 1.5 - 24.5}]
    set spec [dict create A {XMcnp outp gp fp 5 0.5} B {XMcnn outn gn fn 5 0.5}]
    set x [agroup nmos vss $yb 0.0 [upat [rep ABBA 2] $spec {vss vss vss 5 0.5}]]
    set spec [dict create A {XMgp gp fp vss 8 4} B {XMgn gn fn vss 8 4}]
    set x [agroup nmos vss $yb $x [upat AB $spec {vss vss vss 8 4}]]
    tap nmos vss $x $yb 24.0
    set x [rppd XRzp gp zp [expr {$x + 2.0}] $yb]
    set x [rppd XRzn gn zn [expr {$x + 1.0}] $yb]
    tap nmos vss [expr {$x + 0.5}] $yb 24.0
    set x [mim XCgp zp vss 11.5 [expr {$x + 2.0}] [expr {$yb + 2.2}]]
    set x [mim XCgn zn vss 11.5 $x [expr {$yb + 2.2}]]
    set yl [rchannel [expr {$yb - 1.2}]]
    # ---- rows 6, 7: CMFB share of the sinks, 34 units of 1.0668u x 4u each: ABBA x 8 + AB, then
    # its mirror with A and B swapped (the two rows together share one centroid); its replica at the
    # end of row 6, an extra dummy at the end of row 7, so both rows have the same units and taps ----
    set spec [dict create A {XMfp fp cmfb vss 1.0668 4} B {XMfn fn cmfb vss 1.0668 4} R {XMr2 cmref cmref vss 1.0668 4} \
        X {XD vss vss vss 1.0668 4}]
    set r6 [rep ABBA 8]AB
    foreach pt [list ${r6}R [string reverse [string map {A B B A} $r6]]X] {
        set yb [expr {$yl - 1.5 - 1.9}]
        agroup nmos vss $yb 0.0 [upat $pt $spec {vss vss vss 1.0668 4}]
        set yl [rchannel [expr {$yb - 1.2}]]
    }
    # ---- rows 8 to 11: main sinks, 34 units of 8u x 12u each; rows are palindromes, A-heavy,
    # B-heavy, B-heavy, A-heavy (9/8, 8/9, 8/9, 9/8), so both share the array's centroid; the cmref
    # and vbp2 replicas (one sink finger each) at the two ends of row 9, extra dummies at the ends of
    # the other rows, so every row has the same units and taps and the same centre ----
    set spec [dict create A {XMsp fp cmref vss 8 12} B {XMsn fn cmref vss 8 12} \
        R {XMr1 cmref cmref vss 8 12} V {XMr3 vbp2 cmref vss 8 12} X {XD vss vss vss 8 12}]
    set ra [rep ABBA 2]A[rep ABBA 2]
    set rb [rep BAAB 2]B[rep BAAB 2]
    foreach pt [list X${ra}X R${rb}V X${rb}X X${ra}X] {
        set yb [expr {$yl - 1.5 - 8.8}]
        agroup nmos vss $yb 0.0 [upat $pt $spec {vss vss vss 8 12}]
        set yl [rchannel [expr {$yb - 1.2}]]
    }
    risers
    cell_end ota1
}

# =====================================================================================================
# integ1 (cells/integ1.spice): the top cell, drawn in a run of its own (INTEG1_CELLS=integ1) on the
# leaves' GDS as written, read back whole ('gds readonly'), so that integ1.gds carries the leaves
# exactly (a second 'gds write' of a cell in one Magic session loses the rppd's pSD, docs/failures.md).
# The leaves stand in one row with their lower edges on one line: the two bootstrapped switches (p,
# then n: the same cell, the same orientation, side by side), sc1, ota1. Wiring, the leaves' own rule
# one level up: each leaf port's Metal2 track (found by its label) runs out of the leaf to the left,
# to its own Metal3 riser in the gap left of the leaf; the risers fall to a channel under the row, one
# Metal2 track per net of the parent. The channel is mirrored (p nets above, n nets below, the summing
# nodes each between a supply and its own output), and the two tracks of each p/n pair span the same
# x range, so both halves carry the same wire. Every parent port is labelled on its channel track, the
# inner nets (sump sumn cmfb cmref) too, without a port.
# =====================================================================================================
proc draw_integ1 {} {
    gds readonly true
    foreach c {bootsw sc1 ota1} {
        if {[cellname list exists $c]} { error "integ1 is drawn in a run of its own (INTEG1_CELLS=integ1)" }
        gds read $c.gds
        # the leaf's extent and its ports' tracks: a port label spans 0.6 um from its track's left end
        load $c
        select top cell
        set bbox($c) [box values]
        foreach p [split [dict get {bootsw {in out ctl ctlb vdd vss} ota1 {inp inn outp outn cmfb cmref ib vdd vss}
                                    sc1 {sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb
                                         dacn dacnb sump sumn outp outn cmfb vdd vss}} $c]] {
            if {$p eq ""} continue
            findlabel $p
            lassign [box values] lx ly ux uy
            set pin($c,$p) [list $lx [expr {($ly + $uy) / 2.0}]]
        }
    }
    cell_begin integ1
    set sc1map {}
    foreach p {sp sn vrefp vrefn vcmx vcmo cmref p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
               sump sumn outp outn cmfb vdd vss} { lappend sc1map $p $p }
    # instance, cell, {leaf port -> parent net} as in cells/integ1.spice
    set insts [list \
        xbsp bootsw {in vinp out sp ctl p1d ctlb p1db vdd vdd vss vss} \
        xbsn bootsw {in vinn out sn ctl p1d ctlb p1db vdd vdd vss vss} \
        xsc  sc1    $sc1map \
        xota ota1   {inp sumn inn sump outp outp outn outn cmfb cmfb cmref cmref ib ib vdd vdd vss vss}]
    # channel order, top to bottom: p nets, shared nets, n nets mirrored
    set order {vinp sp outp sump vdd cmref cmfb ib vcmx vcmo vrefp vrefn p1 p1b p1d p1db p2 p2b p2d
               p2db dacp dacpb dacn dacnb vss sumn outn sn vinn}
    set ports {vinp vinn sp sn vrefp vrefn vcmx vcmo ib p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb
               dacn dacnb outp outn vdd vss}
    set i 0
    foreach n $order { set ty($n) [expr {-1.5 - 0.6 * $i}]; incr i }
    # place the leaves, each right of its riser column
    set x 0.0
    foreach {inst cell map} $insts {
        lassign $bbox($cell) bl bb br bt
        set np [expr {[llength $map] / 2}]
        set ox [g [expr {$x + 1.0 + 0.6 * $np + 3.0 - $bl}]]
        set oy [g [expr {-$bb}]]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${ox}um ${oy}um
        identify $inst
        # risers: the k-th port of the leaf at 1.0 + 0.6 k left of the leaf's edge
        set k 0
        foreach {lp net} $map {
            lassign $pin($cell,$lp) px py
            set rx [expr {$ox + $bl - 1.0 - 0.6 * $k}]
            set ry [expr {$oy + $py}]
            rect metal2 [expr {$rx - 0.3}] [expr {$ry - 0.15}] [expr {$ox + $px + 0.6}] [expr {$ry + 0.15}]
            cut via2 $rx $ry
            rect metal3 [expr {$rx - 0.15}] [expr {$ty($net) - 0.16}] [expr {$rx + 0.15}] [expr {$ry + 0.16}]
            cut via2 $rx $ty($net)
            lappend xs($net) $rx
            incr k
        }
        set x [expr {$ox + $br + 10.0}]
    }
    # the channel's tracks; a p/n pair's two tracks span the same x range
    foreach {a b} {vinp vinn sp sn sump sumn outp outn} {
        set xs($a) [concat $xs($a) $xs($b)]
        set xs($b) $xs($a)
    }
    foreach n $order {
        set x1 [expr {[tcl::mathfunc::min {*}$xs($n)] - 0.3}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs($n)] + 0.3, $x1 + 0.6)}]
        rect metal2 $x1 [expr {$ty($n) - 0.15}] $x2 [expr {$ty($n) + 0.15}]
        box [g $x1]um [g [expr {$ty($n) - 0.15}]]um [g [expr {$x1 + 0.6}]]um [g [expr {$ty($n) + 0.15}]]um
        label $n c metal2
        set idx [lsearch $ports $n]
        if {$idx >= 0} { port make [expr {$idx + 1}] }
    }
    cell_end integ1
}

set cells {bootsw sc1 ota1}
if {[info exists env(INTEG1_CELLS)]} { set cells $env(INTEG1_CELLS) }
foreach c $cells { draw_$c }
quit -noprompt
