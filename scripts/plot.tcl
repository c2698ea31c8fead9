# plot.tcl: a small line-plot writer to PNG, in pure Tcl 8.6, for the datasheet's plots
#
#   source scripts/plot.tcl
#   plot::png FILE ?option value ...?
#
# Options (the first panel; -below adds a second panel under it, on the same x axis):
#   -title T         the title, above the plot
#   -note T          up to three lines under the title, split at newlines (the run that made the plot)
#   -xlabel X        the x axis's label, under the lower panel
#   -xlog 0|1        a log x axis (decades; every x must be > 0); default 0
#   -xrange {A B}    the x axis's range; default: the data's, widened to whole ticks (decades if log)
#   -vlines {{X colour ?label?} ...}   vertical marker lines, in every panel
#   -width W -height H                 the image's size in pixels; default 640 x 400
#   -ylabel Y -yrange {A B} -legend ne|nw|se|sw|none -curves LIST -hlines {{Y colour ?label?} ...}
#                    the panel's y label, range, legend corner (default ne), curves and horizontal lines
#   -below {-ylabel Y -curves LIST ...}  a second panel with these panel options (-ylabel, -yrange,
#                    -legend, -curves, -hlines)
# A curve is {label colour {x1 y1 x2 y2 ...} ?style?}: style line (default), points (a 5-pixel square at
# each point) or both. Colours: black darkgrey grey red blue green orange purple, or #rrggbb. An empty label
# keeps the curve out of the legend.
#
# Text is drawn with the built-in 5x7 bitmap font below (digits, ASCII letters, space and . , : ; - + =
# / ( ) [ ] % _ ' * < > | # & ~ " ! ?); any other character is an error. The y label is drawn turned
# by 90 degrees. The image is 8-bit RGB, white background, one IDAT chunk compressed with Tcl's zlib,
# each chunk with its CRC-32.
#
# Bad input is an error (Tcl error, message starting "plot::png:"): a curve with no points, an odd
# count or a non-numeric value, a log axis with x <= 0, an empty range, an unknown option or colour, a
# character without a glyph, a title, note or x label wider than the image.

namespace eval plot {
    variable W 640
    variable H 400
    variable pix {}
    variable clip {0 0 639 399}

    variable colours {
        black  {0 0 0}       grey   {150 150 150}  lightgrey {205 205 205}  darkgrey {80 80 80}
        red    {200 30 30}   blue   {30 70 200}    green     {20 140 40}
        orange {230 130 0}   purple {140 40 170}   white     {255 255 255}
    }

    # 5 columns a row, # on; rows 0..6 stand on the baseline at row 6, rows 7 and 8 are descenders
    variable glyphs {
        " " {..... ..... ..... ..... ..... ..... .....}
        0 {.###. #...# #..## #.#.# ##..# #...# .###.}
        1 {..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.}
        2 {.###. #...# ....# ...#. ..#.. .#... #####}
        3 {##### ...#. ..#.. ...#. ....# #...# .###.}
        4 {...#. ..##. .#.#. #..#. ##### ...#. ...#.}
        5 {##### #.... ####. ....# ....# #...# .###.}
        6 {..##. .#... #.... ####. #...# #...# .###.}
        7 {##### ....# ...#. ..#.. .#... .#... .#...}
        8 {.###. #...# #...# .###. #...# #...# .###.}
        9 {.###. #...# #...# .#### ....# ...#. .##..}
        A {.###. #...# #...# ##### #...# #...# #...#}
        B {####. #...# #...# ####. #...# #...# ####.}
        C {.###. #...# #.... #.... #.... #...# .###.}
        D {###.. #..#. #...# #...# #...# #..#. ###..}
        E {##### #.... #.... ####. #.... #.... #####}
        F {##### #.... #.... ####. #.... #.... #....}
        G {.###. #...# #.... #.### #...# #...# .####}
        H {#...# #...# #...# ##### #...# #...# #...#}
        I {.###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        J {..### ...#. ...#. ...#. ...#. #..#. .##..}
        K {#...# #..#. #.#.. ##... #.#.. #..#. #...#}
        L {#.... #.... #.... #.... #.... #.... #####}
        M {#...# ##.## #.#.# #.#.# #...# #...# #...#}
        N {#...# #...# ##..# #.#.# #..## #...# #...#}
        O {.###. #...# #...# #...# #...# #...# .###.}
        P {####. #...# #...# ####. #.... #.... #....}
        Q {.###. #...# #...# #...# #.#.# #..#. .##.#}
        R {####. #...# #...# ####. #.#.. #..#. #...#}
        S {.#### #.... #.... .###. ....# ....# ####.}
        T {##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
        U {#...# #...# #...# #...# #...# #...# .###.}
        V {#...# #...# #...# .#.#. .#.#. ..#.. ..#..}
        W {#...# #...# #...# #.#.# #.#.# #.#.# .#.#.}
        X {#...# #...# .#.#. ..#.. .#.#. #...# #...#}
        Y {#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..}
        Z {##### ....# ...#. ..#.. .#... #.... #####}
        a {..... ..... .###. ....# .#### #...# .####}
        b {#.... #.... #.##. ##..# #...# #...# ####.}
        c {..... ..... .###. #.... #.... #...# .###.}
        d {....# ....# .##.# #..## #...# #...# .####}
        e {..... ..... .###. #...# ##### #.... .###.}
        f {..##. .#..# .#... ###.. .#... .#... .#...}
        g {..... ..... .#### #...# #...# #...# .#### ....# .###.}
        h {#.... #.... #.##. ##..# #...# #...# #...#}
        i {..#.. ..... .##.. ..#.. ..#.. ..#.. .###.}
        j {...#. ..... ..##. ...#. ...#. ...#. ...#. #..#. .##..}
        k {#.... #.... #..#. #.#.. ##... #.#.. #..#.}
        l {.##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.}
        m {..... ..... ##.#. #.#.# #.#.# #.#.# #.#.#}
        n {..... ..... #.##. ##..# #...# #...# #...#}
        o {..... ..... .###. #...# #...# #...# .###.}
        p {..... ..... ####. #...# #...# #...# ####. #.... #....}
        q {..... ..... .#### #...# #...# #...# .#### ....# ....#}
        r {..... ..... #.##. ##..# #.... #.... #....}
        s {..... ..... .###. #.... .###. ....# ####.}
        t {.#... .#... ###.. .#... .#... .#..# ..##.}
        u {..... ..... #...# #...# #...# #..## .##.#}
        v {..... ..... #...# #...# .#.#. .#.#. ..#..}
        w {..... ..... #...# #...# #.#.# #.#.# .#.#.}
        x {..... ..... #...# .#.#. ..#.. .#.#. #...#}
        y {..... ..... #...# #...# #...# #...# .#### ....# .###.}
        z {..... ..... ##### ...#. ..#.. .#... #####}
        . {..... ..... ..... ..... ..... .##.. .##..}
        , {..... ..... ..... ..... ..... .##.. .##.. ..#.. .#...}
        : {..... .##.. .##.. ..... .##.. .##.. .....}
        ; {..... .##.. .##.. ..... .##.. .##.. ..#.. .#...}
        - {..... ..... ..... ##### ..... ..... .....}
        + {..... ..#.. ..#.. ##### ..#.. ..#.. .....}
        = {..... ..... ##### ..... ##### ..... .....}
        / {....# ....# ...#. ..#.. .#... #.... #....}
        ( {...#. ..#.. .#... .#... .#... ..#.. ...#.}
        ) {.#... ..#.. ...#. ...#. ...#. ..#.. .#...}
        [ {.###. .#... .#... .#... .#... .#... .###.}
        ] {.###. ...#. ...#. ...#. ...#. ...#. .###.}
        % {##... ##..# ...#. ..#.. .#... #..## ...##}
        _ {..... ..... ..... ..... ..... ..... ..... #####}
        ' {..#.. ..#.. .#... ..... ..... ..... .....}
        * {..... ..#.. #.#.# .###. #.#.# ..#.. .....}
        < {...#. ..#.. .#... #.... .#... ..#.. ...#.}
        > {.#... ..#.. ...#. ....# ...#. ..#.. .#...}
        | {..#.. ..#.. ..#.. ..#.. ..#.. ..#.. ..#..}
        # {.#.#. .#.#. ##### .#.#. ##### .#.#. .#.#.}
        & {.##.. #..#. #.#.. .#... #.#.# #..#. .##.#}
        ~ {..... ..... .#... #.#.# ...#. ..... .....}
        \" {.#.#. .#.#. .#.#. ..... ..... ..... .....}
        ! {..#.. ..#.. ..#.. ..#.. ..#.. ..... ..#..}
        ? {.###. #...# ....# ...#. ..#.. ..... ..#..}
    }
}

proc plot::fail {msg} { return -code error "plot::png: $msg" }

# a colour name or #rrggbb to its 3-byte pixel
proc plot::colour {c} {
    variable colours
    if {[dict exists $colours $c]} {
        return [binary format c3 [dict get $colours $c]]
    }
    if {[regexp {^#([0-9a-fA-F]{2})([0-9a-fA-F]{2})([0-9a-fA-F]{2})$} $c -> r g b]} {
        return [binary format c3 [list [expr 0x$r] [expr 0x$g] [expr 0x$b]]]
    }
    plot::fail "unknown colour '$c' (names: [dict keys $colours], or #rrggbb)"
}

# ---- the canvas: a flat list of 3-byte pixels, row by row ----
proc plot::canvas {w h} {
    variable W $w
    variable H $h
    variable pix [lrepeat [expr {$w*$h}] [colour white]]
    variable clip [list 0 0 [expr {$w-1}] [expr {$h-1}]]
}

proc plot::pset {x y c} {
    variable pix
    variable W
    variable clip
    lassign $clip x0 y0 x1 y1
    if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} return
    lset pix [expr {$y*$W + $x}] $c
}

proc plot::fillrect {x0 y0 x1 y1 c} {
    for {set y $y0} {$y <= $y1} {incr y} {
        for {set x $x0} {$x <= $x1} {incr x} { pset $x $y $c }
    }
}

# a straight line between pixel points (Bresenham); width 2 thickens it by one pixel
proc plot::line {x0 y0 x1 y1 c {width 1}} {
    set dx [expr {abs($x1-$x0)}]
    set dy [expr {-abs($y1-$y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set err [expr {$dx + $dy}]
    # thicken across the line's main direction
    set steep [expr {-$dy > $dx}]
    while 1 {
        pset $x0 $y0 $c
        if {$width > 1} {
            if {$steep} { pset [expr {$x0+1}] $y0 $c } else { pset $x0 [expr {$y0+1}] $c }
        }
        if {$x0 == $x1 && $y0 == $y1} break
        set e2 [expr {2*$err}]
        if {$e2 >= $dy} { incr err $dy; incr x0 $sx }
        if {$e2 <= $dx} { incr err $dx; incr y0 $sy }
    }
}

# a dashed horizontal or vertical line
proc plot::dashed {x0 y0 x1 y1 c} {
    if {$y0 == $y1} {
        for {set x [expr {min($x0,$x1)}]} {$x <= max($x0,$x1)} {incr x} {
            if {($x / 4) % 2 == 0} { pset $x $y0 $c }
        }
    } else {
        for {set y [expr {min($y0,$y1)}]} {$y <= max($y0,$y1)} {incr y} {
            if {($y / 4) % 2 == 0} { pset $x0 $y $c }
        }
    }
}

# the segment (x0,y0)-(x1,y1) in real pixel coordinates, clipped to the box (Liang-Barsky);
# empty if it lies outside
proc plot::cliprect {x0 y0 x1 y1 box} {
    lassign $box bx0 by0 bx1 by1
    set t0 0.0
    set t1 1.0
    set dx [expr {$x1-$x0}]
    set dy [expr {$y1-$y0}]
    foreach {p q} [list [expr {-$dx}] [expr {$x0-$bx0}] $dx [expr {$bx1-$x0}] \
                       [expr {-$dy}] [expr {$y0-$by0}] $dy [expr {$by1-$y0}]] {
        if {$p == 0} {
            if {$q < 0} { return {} }
        } else {
            set r [expr {double($q)/$p}]
            if {$p < 0} {
                if {$r > $t1} { return {} }
                if {$r > $t0} { set t0 $r }
            } else {
                if {$r < $t0} { return {} }
                if {$r < $t1} { set t1 $r }
            }
        }
    }
    list [expr {$x0+$t0*$dx}] [expr {$y0+$t0*$dy}] [expr {$x0+$t1*$dx}] [expr {$y0+$t1*$dy}]
}

# ---- text ----
proc plot::textwidth {s {bold 0}} { expr {(6 + $bold)*[string length $s] - 1} }

proc plot::checktext {s} {
    variable glyphs
    foreach ch [split $s ""] {
        if {![dict exists $glyphs $ch]} { plot::fail "no glyph for the character '$ch' in '$s'" }
    }
}

# text with its top-left corner at (x, y); vertical 1 turns it by 90 degrees (read from the bottom up,
# (x, y) then its bottom-left corner); bold 1 draws it twice, a pixel apart
proc plot::text {x y s c {vertical 0} {bold 0}} {
    variable glyphs
    checktext $s
    foreach ch [split $s ""] {
        set r 0
        foreach row [dict get $glyphs $ch] {
            for {set k 0} {$k < 5} {incr k} {
                if {[string index $row $k] eq "#"} {
                    for {set b 0} {$b <= $bold} {incr b} {
                        if {$vertical} {
                            pset [expr {$x + $r}] [expr {$y - $k - $b}] $c
                        } else {
                            pset [expr {$x + $k + $b}] [expr {$y + $r}] $c
                        }
                    }
                }
            }
            incr r
        }
        if {$vertical} { incr y -[expr {6 + $bold}] } else { incr x [expr {6 + $bold}] }
    }
}

# ---- numbers and ticks ----
proc plot::isnum {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}
}

# linear ticks: a step of 1, 2 or 5 x 10^k giving about n intervals over [a, b]
proc plot::linticks {a b {n 6}} {
    set raw [expr {($b - $a) / double($n)}]
    set e [expr {floor(log10($raw))}]
    set f [expr {$raw / pow(10, $e)}]
    set m [expr {$f < 1.5 ? 1 : ($f < 3.5 ? 2 : ($f < 7.5 ? 5 : 10))}]
    set step [expr {$m * pow(10, $e)}]
    set first [expr {ceil($a/$step - 1e-9)}]
    set last [expr {floor($b/$step + 1e-9)}]
    set ticks {}
    for {set i $first} {$i <= $last} {set i [expr {$i + 1}]} { lappend ticks [expr {$i*$step}] }
    list $step $ticks
}

# a tick label of a linear axis: as many decimals as the step needs
proc plot::linlabel {v step} {
    set d [expr {max(0, int(-floor(log10($step) + 1e-9)))}]
    if {abs($v) < $step*1e-6} { set v 0.0 }
    if {abs($v) >= 1e6 || $d > 6} { return [format %g $v] }
    format %.${d}f $v
}

# a label of a log axis: engineering prefixes (1k, 20M)
proc plot::loglabel {v} {
    foreach {p s} {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {$v >= $p*0.999} { return "[format %g [expr {round($v/$p*1000)/1000.0}]]$s" }
    }
    format %g $v
}

# ---- the plot ----
proc plot::checkcurves {curves xlog} {
    if {[llength $curves] == 0} { plot::fail "no curves" }
    foreach cv $curves {
        if {[llength $cv] < 3 || [llength $cv] > 4} {
            plot::fail "a curve is {label colour {x y ...} ?line|points|both?}, not '[string range $cv 0 60]'"
        }
        lassign $cv label col data style
        checktext $label
        colour $col
        if {$style ni {"" line points both}} { plot::fail "curve '$label': style '$style' is not line, points or both" }
        if {[llength $data] == 0} { plot::fail "curve '$label' has no points" }
        if {[llength $data] % 2} { plot::fail "curve '$label' has an odd count of numbers ([llength $data])" }
        foreach {x y} $data {
            if {![isnum $x] || ![isnum $y]} { plot::fail "curve '$label': not a number in the point '$x $y'" }
            if {$xlog && $x <= 0} { plot::fail "curve '$label': x = $x on a log axis (x must be > 0)" }
        }
    }
}

proc plot::checkrange {name r xlog} {
    if {[llength $r] != 2 || ![isnum [lindex $r 0]] || ![isnum [lindex $r 1]]} {
        plot::fail "$name must be two numbers, not '$r'"
    }
    lassign $r a b
    if {$a >= $b} { plot::fail "$name '$r' is empty (the first must be below the second)" }
    if {$xlog && $a <= 0} { plot::fail "$name '$r' on a log axis (must be > 0)" }
}

# the panel options with their defaults; an unknown option is an error
proc plot::panelopts {opts} {
    set p {-ylabel "" -yrange "" -legend ne -curves "" -hlines ""}
    if {[llength $opts] % 2} { plot::fail "a panel's options come in pairs: '$opts'" }
    foreach {k v} $opts {
        if {![dict exists $p $k]} { plot::fail "unknown panel option '$k' (options: [dict keys $p])" }
        dict set p $k $v
    }
    if {[dict get $p -legend] ni {ne nw se sw none}} { plot::fail "-legend must be ne, nw, se, sw or none" }
    return $p
}

proc plot::png {file args} {
    variable W
    variable H
    variable clip
    set o {-title "" -note "" -xlabel "" -xlog 0 -xrange "" -vlines "" -width 640 -height 400 -below ""}
    set popts {}
    if {[llength $args] % 2} { plot::fail "options come in pairs" }
    foreach {k v} $args {
        if {$k in {-ylabel -yrange -legend -curves -hlines}} {
            lappend popts $k $v
        } elseif {[dict exists $o $k]} {
            dict set o $k $v
        } else {
            plot::fail "unknown option '$k'"
        }
    }
    set xlog [dict get $o -xlog]
    if {$xlog ni {0 1}} { plot::fail "-xlog must be 0 or 1" }
    foreach k {-width -height} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 200 || $v > 2000} { plot::fail "$k must be 200 to 2000 pixels" }
    }
    set panels [list [panelopts $popts]]
    if {[dict get $o -below] ne ""} { lappend panels [panelopts [dict get $o -below]] }
    set notes [expr {[dict get $o -note] eq "" ? {} : [split [dict get $o -note] \n]}]
    if {[llength $notes] > 3} { plot::fail "-note has more than three lines" }
    foreach s [list [dict get $o -title] [dict get $o -xlabel] {*}$notes] {
        checktext $s
        if {[textwidth $s [expr {$s eq [dict get $o -title]}]] > [dict get $o -width] - 8} { plot::fail "the text '$s' is wider than the image" }
    }

    # the x range from every curve of every panel
    set xs {}
    foreach p $panels {
        checkcurves [dict get $p -curves] $xlog
        foreach cv [dict get $p -curves] {
            foreach {x y} [lindex $cv 2] { lappend xs $x }
        }
    }
    if {[dict get $o -xrange] ne ""} {
        checkrange -xrange [dict get $o -xrange] $xlog
        lassign [dict get $o -xrange] xa xb
    } else {
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        if {$xlog} {
            set xa [expr {pow(10, floor(log10($xa) + 1e-9))}]
            set xb [expr {pow(10, ceil(log10($xb) - 1e-9))}]
            if {$xb <= $xa} { set xb [expr {$xa*10}] }
        } else {
            if {$xb == $xa} { set xa [expr {$xa - 1}]; set xb [expr {$xb + 1}] }
            lassign [linticks $xa $xb] st
            set xa [expr {floor($xa/$st + 1e-9)*$st}]
            set xb [expr {ceil($xb/$st - 1e-9)*$st}]
        }
    }
    foreach v [dict get $o -vlines] {
        if {[llength $v] < 2 || ![isnum [lindex $v 0]]} { plot::fail "a vline is {x colour ?label?}, not '$v'" }
        colour [lindex $v 1]
        checktext [lindex $v 2]
        if {$xlog && [lindex $v 0] <= 0} { plot::fail "a vline at x = [lindex $v 0] on a log axis" }
    }

    canvas [dict get $o -width] [dict get $o -height]
    set black [colour black]
    set grid [colour lightgrey]
    # margins: title and note above, tick labels and x label below, y tick labels and y label left
    set left 78
    set right [expr {$W - 18}]
    set top [expr {30 + 12*[llength $notes]}]
    set bottom [expr {$H - 34}]
    set gap 26
    set np [llength $panels]
    set ph [expr {($bottom - $top - ($np-1)*$gap) / $np}]

    text [expr {max(4, ($W - [textwidth [dict get $o -title] 1])/2)}] 8 [dict get $o -title] $black 0 1
    set ny 22
    foreach n $notes {
        text [expr {max(4, ($W - [textwidth $n])/2)}] $ny $n [colour darkgrey]
        incr ny 12
    }
    text [expr {($left + $right - [textwidth [dict get $o -xlabel]])/2}] [expr {$H - 13}] [dict get $o -xlabel] $black

    # x to a pixel column
    if {$xlog} {
        set lxa [expr {log10($xa)}]
        set xscale [expr {($right - $left) / (log10($xb) - $lxa)}]
        set xmap [list apply {{lxa left s x} { expr {$left + (log10($x) - $lxa)*$s} }}]
        set xmap [list {*}$xmap $lxa $left $xscale]
    } else {
        set xscale [expr {($right - $left) / double($xb - $xa)}]
        set xmap [list apply {{xa left s x} { expr {$left + ($x - $xa)*$s} }} $xa $left $xscale]
    }

    # x ticks: (value, label or "", major)
    set xticks {}
    if {$xlog} {
        set d0 [expr {int(floor(log10($xa) + 1e-9))}]
        set d1 [expr {int(ceil(log10($xb) - 1e-9))}]
        set few [expr {log10($xb) - log10($xa) < 2.01}]
        for {set d $d0} {$d <= $d1} {incr d} {
            for {set m 1} {$m <= 9} {incr m} {
                set v [expr {$m * pow(10, $d)}]
                if {$v < $xa*0.9999 || $v > $xb*1.0001} continue
                set lab [expr {$m == 1 || ($few && $m in {2 5}) ? [loglabel $v] : ""}]
                lappend xticks [list $v $lab [expr {$m == 1}]]
            }
        }
    } else {
        lassign [linticks $xa $xb] xstep tk
        foreach v $tk { lappend xticks [list $v [linlabel $v $xstep] 1] }
    }

    set pi 0
    foreach p $panels {
        set ptop [expr {$top + $pi*($ph + $gap)}]
        set pbot [expr {$ptop + $ph}]
        incr pi
        set curves [dict get $p -curves]
        # y range
        if {[dict get $p -yrange] ne ""} {
            checkrange -yrange [dict get $p -yrange] 0
            lassign [dict get $p -yrange] ya yb
        } else {
            set ys {}
            foreach cv $curves { foreach {x y} [lindex $cv 2] { lappend ys $y } }
            set ya [tcl::mathfunc::min {*}$ys]
            set yb [tcl::mathfunc::max {*}$ys]
            if {$yb == $ya} { set ya [expr {$ya - 1}]; set yb [expr {$yb + 1}] }
            # a margin of 2 %, so no curve runs along the frame
            set m [expr {0.02*($yb - $ya)}]
            set ya [expr {$ya - $m}]
            set yb [expr {$yb + $m}]
            lassign [linticks $ya $yb 5] st
            set ya [expr {floor($ya/$st + 1e-9)*$st}]
            set yb [expr {ceil($yb/$st - 1e-9)*$st}]
        }
        set yscale [expr {($pbot - $ptop) / double($yb - $ya)}]
        set ymap [list apply {{yb top s y} { expr {$top + ($yb - $y)*$s} }} $yb $ptop $yscale]
        foreach h [dict get $p -hlines] {
            if {[llength $h] < 2 || ![isnum [lindex $h 0]]} { plot::fail "an hline is {y colour ?label?}, not '$h'" }
            colour [lindex $h 1]
            checktext [lindex $h 2]
        }

        # grid and ticks
        set clip [list $left $ptop $right $pbot]
        lassign [linticks $ya $yb 5] ystep ytk
        foreach v $ytk {
            set py [expr {round([{*}$ymap $v])}]
            dashed $left $py $right $py $grid
            line [expr {$left-4}] $py $left $py $black
        }
        foreach t $xticks {
            lassign $t v lab major
            set px [expr {round([{*}$xmap $v])}]
            if {$major} { dashed $px $ptop $px $pbot $grid }
        }
        set clip [list 0 0 [expr {$W-1}] [expr {$H-1}]]
        foreach v $ytk {
            set py [expr {round([{*}$ymap $v])}]
            set lab [linlabel $v $ystep]
            text [expr {$left - 7 - [textwidth $lab]}] [expr {$py - 3}] $lab $black
        }
        foreach t $xticks {
            lassign $t v lab major
            set px [expr {round([{*}$xmap $v])}]
            line $px $pbot $px [expr {$pbot + ($major ? 4 : 2)}] $black
            if {$lab ne ""} { text [expr {$px - [textwidth $lab]/2}] [expr {$pbot + 7}] $lab $black }
        }
        set yl [dict get $p -ylabel]
        text 6 [expr {($ptop + $pbot + [textwidth $yl])/2}] $yl $black 1

        # marker lines, then the curves, clipped to the panel
        set clip [list $left $ptop $right $pbot]
        foreach h [dict get $p -hlines] {
            lassign $h v col lab
            set py [expr {round([{*}$ymap $v])}]
            dashed $left $py $right $py [colour $col]
            if {$lab ne ""} { text [expr {$left + 4}] [expr {$py - 9}] $lab [colour $col] }
        }
        set vi 0
        foreach vl [dict get $o -vlines] {
            lassign $vl v col lab
            set px [expr {round([{*}$xmap $v])}]
            dashed $px $ptop $px $pbot [colour $col]
            if {$lab ne "" && $pi == 1} {
                set tx [expr {$px + 4}]
                if {$tx + [textwidth $lab] > $right - 2} { set tx [expr {$px - 4 - [textwidth $lab]}] }
                text $tx [expr {$pbot - 10 - 12*$vi}] $lab [colour $col]
            }
            incr vi
        }
        set box [list $left $ptop $right $pbot]
        foreach cv $curves {
            lassign $cv label col data style
            set c [colour $col]
            if {$style eq ""} { set style line }
            set prev {}
            foreach {x y} $data {
                set px [{*}$xmap $x]
                set py [{*}$ymap $y]
                if {$style in {line both} && $prev ne ""} {
                    set seg [cliprect {*}$prev $px $py $box]
                    if {$seg ne ""} {
                        lassign $seg a b cc d
                        line [expr {round($a)}] [expr {round($b)}] [expr {round($cc)}] [expr {round($d)}] $c 2
                    }
                }
                if {$style in {points both} && $px >= $left && $px <= $right && $py >= $ptop && $py <= $pbot} {
                    set ix [expr {round($px)}]
                    set iy [expr {round($py)}]
                    fillrect [expr {$ix-2}] [expr {$iy-2}] [expr {$ix+2}] [expr {$iy+2}] $c
                }
                set prev [list $px $py]
            }
        }
        set clip [list 0 0 [expr {$W-1}] [expr {$H-1}]]
        # frame
        line $left $ptop $right $ptop $black
        line $left $pbot $right $pbot $black
        line $left $ptop $left $pbot $black
        line $right $ptop $right $pbot $black

        # legend
        set items {}
        foreach cv $curves { if {[lindex $cv 0] ne ""} { lappend items $cv } }
        if {[llength $items] && [dict get $p -legend] ne "none"} {
            set lw 0
            foreach cv $items { set lw [expr {max($lw, [textwidth [lindex $cv 0]])}] }
            set bw [expr {$lw + 36}]
            set bh [expr {12*[llength $items] + 6}]
            switch [dict get $p -legend] {
                ne { set bx [expr {$right - $bw - 6}]; set by [expr {$ptop + 6}] }
                nw { set bx [expr {$left + 6}];        set by [expr {$ptop + 6}] }
                se { set bx [expr {$right - $bw - 6}]; set by [expr {$pbot - $bh - 6}] }
                sw { set bx [expr {$left + 6}];        set by [expr {$pbot - $bh - 6}] }
            }
            fillrect $bx $by [expr {$bx+$bw}] [expr {$by+$bh}] [colour white]
            line $bx $by [expr {$bx+$bw}] $by [colour grey]
            line $bx [expr {$by+$bh}] [expr {$bx+$bw}] [expr {$by+$bh}] [colour grey]
            line $bx $by $bx [expr {$by+$bh}] [colour grey]
            line [expr {$bx+$bw}] $by [expr {$bx+$bw}] [expr {$by+$bh}] [colour grey]
            set iy [expr {$by + 6}]
            foreach cv $items {
                lassign $cv label col data style
                set c [colour $col]
                if {$style eq ""} { set style line }
                if {$style in {line both}} { line [expr {$bx+6}] [expr {$iy+3}] [expr {$bx+26}] [expr {$iy+3}] $c 2 }
                if {$style in {points both}} { fillrect [expr {$bx+14}] [expr {$iy+1}] [expr {$bx+18}] [expr {$iy+5}] $c }
                text [expr {$bx + 31}] $iy $label $black
                incr iy 12
            }
        }
    }
    writepng $file
}

# ---- PNG: signature, IHDR (8-bit RGB), one IDAT (filter 0 on every row, zlib), IEND ----
proc plot::chunk {type data} {
    set body $type$data
    string cat [binary format I [string length $data]] $body [binary format I [zlib crc32 $body]]
}

proc plot::writepng {file} {
    variable W
    variable H
    variable pix
    set raw {}
    set zero [binary format c 0]
    for {set y 0} {$y < $H} {incr y} {
        append raw $zero [join [lrange $pix [expr {$y*$W}] [expr {($y+1)*$W - 1}]] ""]
    }
    set png [string cat "\x89PNG\r\n\x1a\n" \
        [chunk IHDR [binary format IIccccc $W $H 8 2 0 0 0]] \
        [chunk IDAT [zlib compress $raw 9]] \
        [chunk IEND ""]]
    if {[catch {open $file wb} fh]} { plot::fail "cannot write $file: $fh" }
    puts -nonewline $fh $png
    close $fh
}
