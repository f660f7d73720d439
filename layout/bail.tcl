# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail.tcl (make layout, after the leaves)
# the ring sits at the origin in its own coordinates; the other leaves are placed round it

source [file join [file dirname [info script]] draw.tcl]

# the leaves as make layout wrote them; readonly keeps the EXTBlock that extblock.py added
set leaves {bail_ring bail_buf bail_bias bail_vtoi}
gds readonly true
foreach cell $leaves { gds read build/layout/$cell.gds }
cellname rename (UNNAMED) bail
load bail

# each leaf's extent, from its own guard ring
set gap 3.0
set extent(bail_ring) {-32.1 -54.21 52.1 36.25}
set extent(bail_buf) {-11.95 -25.75 34.85 25.75}
set extent(bail_bias) {-9.85 -14.65 51.85 18.75}
set extent(bail_vtoi) {-11.85 -31.55 186.85 64.45}

# The V-to-I goes left of the ring with its pass array in the row of the ring's slave array: same
# height, gates up, and source and drain columns on the slaves' 0.88 um grid. The first column and
# the array's centre height of each, in the leaf's own coordinates:
set slave {-22.56 21.3}
set pass {123.61 49.0}
set pitch 0.88
set origin(bail_ring) {0.0 0.0}
set steps [expr {int(ceil(([lindex $slave 0] - [lindex $pass 0] + 32.1 + $gap + 186.85) / $pitch - 1e-6))}]
set origin(bail_vtoi) [list [expr {[lindex $slave 0] - [lindex $pass 0] - $pitch * $steps}] \
    [expr {[lindex $slave 1] - [lindex $pass 1]}]]
# the buffer right of the ring, with its input plate level with the ring's out plate
set origin(bail_buf) [list [expr {52.1 + $gap + 11.95}] -2.4]
# the bias under the ring
set origin(bail_bias) [list [expr {-32.1 + 9.85}] [expr {-54.21 - $gap - 18.75}]]

foreach cell $leaves {
    lassign $origin($cell) x y
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# a point of a leaf in the top's coordinates
proc at {cell x y} {
    global origin
    lassign $origin($cell) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}
proc placed {cell} {
    global extent
    lassign $extent($cell) a b c d
    return [concat [at $cell $a $b] [at $cell $c $d]]
}
lassign [placed bail_ring] rx1 ry1 rx2 ry2
lassign [placed bail_buf] bx1 by1 bx2 by2
lassign [placed bail_bias] sx1 sy1 sx2 sy2
lassign [placed bail_vtoi] vx1 vy1 vx2 vy2
set x1 [expr {min($vx1, $rx1, $bx1, $sx1)}]
set y1 [expr {min($vy1, $ry1, $by1, $sy1)}]
set x2 [expr {max($vx2, $rx2, $bx2, $sx2)}]
set y2 [expr {max($vy2, $ry2, $by2, $sy2)}]

# Every p+ tap on vsub, for the substrate model, as a name, a length and a width. The strips of the
# leaves' guard rings and of the closed ring are kept as sides (v at an x, h at a y) until the
# fingers are drawn, because a band that fills a gap along a strip takes in the stretch it lies on.
set taps {}
set sides {}
foreach cell $leaves {
    lassign [placed $cell] a b c d
    foreach {side axis position lo hi} [list left v $a $b $d right v $c $b $d bottom h $b $a $c top h $d $a $c] {
        lappend sides [list ${cell}_$side $axis $position $lo $hi 0.3 0.0]
    }
}

# a wide p+ tap on vsub over x1 y1 x2 y2, with its contacts 0.07 um inside the diffusion
proc wide_tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# guard ring: one closed p+ ring 2 um wide, gap outside the leaves
set ring 2.0
set gx1 [expr {$x1 - $gap - $ring}]
set gy1 [expr {$y1 - $gap - $ring}]
set gx2 [expr {$x2 + $gap + $ring}]
set gy2 [expr {$y2 + $gap + $ring}]
wide_tap $gx1 $gy1 $gx2 [expr {$gy1 + $ring}]
wide_tap $gx1 [expr {$gy2 - $ring}] $gx2 $gy2
wide_tap $gx1 [expr {$gy1 + $ring}] [expr {$gx1 + $ring}] [expr {$gy2 - $ring}]
wide_tap [expr {$gx2 - $ring}] [expr {$gy1 + $ring}] $gx2 [expr {$gy2 - $ring}]
set a [expr {$gx1 + 0.02}]
set b [expr {$gy1 + 0.02}]
set c [expr {$gx2 - 0.02}]
set d [expr {$gy2 - 0.02}]
rect m1 $a $b $c [expr {$gy1 + $ring - 0.02}]
rect m1 $a [expr {$gy2 - $ring + 0.02}] $c $d
rect m1 $a $b [expr {$gx1 + $ring - 0.02}] $d
rect m1 [expr {$gx2 - $ring + 0.02}] $b $c $d
set gin1 [expr {$gx1 + $ring}]
set gin2 [expr {$gx2 - $ring}]
set gbottom [expr {$gy1 + $ring}]
set gtop [expr {$gy2 - $ring}]
foreach {side axis position lo hi} [list left v $gin1 $gbottom $gtop right v $gin2 $gbottom $gtop \
        bottom h $gbottom $gin1 $gin2 top h $gtop $gin1 $gin2] {
    lappend sides [list guard_ring_$side $axis $position $lo $hi $ring 0.0]
}

# Tap fingers across the gaps, which join each leaf's guard ring to its neighbour and to the closed
# ring, and across the empty corners of the outline. A finger reaches 0.15 um into the 0.3 um p+
# strip on either side, and its contacts keep 0.37 um from the strips' edges. "x" runs the finger
# across x1..x2 (between leaves side by side).
proc finger {axis x1 y1 x2 y2} {
    global taps sides
    if {$axis eq "x"} {
        rect psd [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] $y2
        rect psc [expr {$x1 + 0.37}] [expr {$y1 + 0.07}] [expr {$x2 - 0.37}] [expr {$y2 - 0.07}]
        rect m1 [expr {$x1 - 0.1}] [expr {$y1 + 0.02}] [expr {$x2 + 0.1}] [expr {$y2 - 0.02}]
        set across [expr {$x2 - $x1}]
        set along [list $y1 $y2]
        set ends [list v $x1 v $x2]
    } else {
        rect psd $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.37}] [expr {$x2 - 0.07}] [expr {$y2 - 0.37}]
        rect m1 [expr {$x1 + 0.02}] [expr {$y1 - 0.1}] [expr {$x2 - 0.02}] [expr {$y2 + 0.1}]
        set across [expr {$y2 - $y1}]
        set along [list $x1 $x2]
        set ends [list h $y1 h $y2]
    }
    lassign $along lo hi
    set length [expr {$hi - $lo}]
    if {$length < $across} {
        lappend taps [list finger[llength $taps] $across $length]
        return
    }
    # a band: the strips at its ends become part of it
    set width $across
    foreach {axis position} $ends {
        for {set i 0} {$i < [llength $sides]} {incr i} {
            lassign [lindex $sides $i] name side at from to strip taken
            set overlap [expr {min($hi, $to) - max($lo, $from)}]
            if {$side eq $axis && abs($at - $position) < 1e-6 && $overlap > 0.0} {
                set width [expr {$width + $strip}]
                lset sides $i 6 [expr {$taken + $overlap}]
            }
        }
    }
    lappend taps [list band[llength $taps] $length $width]
}
finger x $vx2 [expr {max($vy1, $ry1) + 1.0}] $rx1 [expr {min($vy2, $ry2) - 1.0}]
finger x $rx2 [expr {$by1 + 1.0}] $bx1 [expr {$by2 - 1.0}]
finger x $gin1 [expr {$vy1 + 1.0}] $vx1 [expr {$vy2 - 1.0}]
finger x $bx2 [expr {$by1 + 1.0}] $gin2 [expr {$by2 - 1.0}]
finger y [expr {$sx1 + 1.0}] $sy2 [expr {$sx2 - 1.0}] $ry1
finger y [expr {$sx1 + 1.0}] $gbottom [expr {$sx2 - 1.0}] $sy1
finger y [expr {$rx1 + 1.0}] $ry2 [expr {$rx2 - 1.0}] $gtop
finger y [expr {$vx1 + 1.0}] $vy2 [expr {$vx2 - 1.0}] $gtop

# fingers 1 um wide at a 20 um pitch under the V-to-I, right of the bias and over the buffer; none
# lies under the bias lines where they leave the bias
for {set x [expr {$vx1 + 5.0}]} {$x < $vx2 - 15.0} {set x [expr {$x + 20.0}]} {
    finger y [expr {$x - 0.5}] $gbottom [expr {$x + 0.5}] $vy1
}
foreach x {40.0 60.0 80.0 100.0} {
    finger y [expr {$x - 0.5}] $gbottom [expr {$x + 0.5}] [expr {$x < $rx2 ? $ry1 : $by1}]
}
foreach x {60.0 80.0 100.0} {
    finger y [expr {$x - 0.5}] $by2 [expr {$x + 0.5}] $gtop
}

foreach side $sides {
    lassign $side name - - lo hi strip taken
    lappend taps [list $name [expr {$hi - $lo - $taken}] $strip]
}

# TopVia2 onto a TopMetal1 pad, whose 1.9 um holds one 0.9 um cut, under a TopMetal2 square
set wires {}
proc topvia2 {net x y} {
    global wires
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    lappend wires [list $net [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]
}

# a TopMetal2 path 2 um wide through the points x y ..., each segment carried 1 um past its ends
proc route {net args} {
    global wires
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        set r [list [expr {min($xa, $xb) - 1.0}] [expr {min($ya, $yb) - 1.0}] \
            [expr {max($xa, $xb) + 1.0}] [expr {max($ya, $yb) + 1.0}]]
        rect m7 {*}$r
        lappend wires [concat $net $r]
    }
}

# pads of the leaves (make layout draws them in the leaf scripts)
foreach {name cell x y} {
    ring_out   bail_ring 20.0 -10.4
    ring_vp    bail_ring -18.16 26.62
    ring_en    bail_ring 25.6 6.0
    ring_vdd   bail_ring 30.0 24.5
    ring_vss1  bail_ring -24.0 -50.0
    ring_vss2  bail_ring 24.0 -50.0
    buf_in     bail_buf 2.0 -8.0
    buf_en     bail_buf 7.455 3.9
    buf_run    bail_buf 23.745 7.9
    buf_clk    bail_buf 18.945 12.5
    buf_vdd    bail_buf 26.0 17.0
    buf_vss    bail_buf -4.0 -22.0
    bias_pbias bail_bias 10.5 5.9
    bias_nbias bail_bias 17.0 0.9
    bias_en    bail_bias 28.0 2.9
    bias_vdd   bail_bias 4.1 10.0
    bias_vss   bail_bias 46.0 14.0
    vtoi_en    bail_vtoi 1.31 30.0
    vtoi_band1 bail_vtoi 10.36 41.0
    vtoi_band0 bail_vtoi 15.79 35.5
    vtoi_vctrl bail_vtoi 40.0 27.8
    vtoi_pbias bail_vtoi 44.71 47.0
    vtoi_nbias bail_vtoi 52.0 21.3
    vtoi_gate  bail_vtoi 149.13 58.2
    vtoi_vp    bail_vtoi 154.0 58.2
    vtoi_vss   bail_vtoi 181.0 -2.0
    vtoi_vdd1  bail_vtoi 70.0 58.0
    vtoi_vdd2  bail_vtoi 178.0 -28.0
} {
    set p($name) [at $cell $x $y]
}
proc pad_x {name} { global p ; return [lindex $p($name) 0] }
proc pad_y {name} { global p ; return [lindex $p($name) 1] }
foreach {net names} {
    ring {ring_out buf_in}
    run {ring_en buf_run}
    vp {ring_vp vtoi_gate vtoi_vp}
    en {buf_en bias_en vtoi_en}
    band1 vtoi_band1
    band0 vtoi_band0
    vctrl vtoi_vctrl
    pbias {bias_pbias vtoi_pbias}
    nbias {bias_nbias vtoi_nbias}
    clk buf_clk
    vdd {ring_vdd buf_vdd bias_vdd vtoi_vdd1 vtoi_vdd2}
    vss {ring_vss1 ring_vss2 buf_vss bias_vss vtoi_vss}
} {
    foreach name $names { topvia2 $net {*}$p($name) }
}

# inner nets
route ring {*}$p(ring_out) {*}$p(buf_in)
route run {*}$p(ring_en) [pad_x buf_run] [pad_y ring_en] {*}$p(buf_run)
route vp {*}$p(vtoi_gate) [pad_x ring_vp] [pad_y vtoi_gate] {*}$p(ring_vp)

# The bias lines leave the bias to the left, climb into the V-to-I's lower edge and run under it to
# their pads, over its supply fill rather than over bare substrate.
set pbias_y -49.0
set nbias_y -53.5
set pbias_x [lindex [at bail_vtoi 172.41 0] 0]
set nbias_x [lindex [at bail_vtoi 167.41 0] 0]
route pbias {*}$p(bias_pbias) $pbias_x [pad_y bias_pbias] $pbias_x $pbias_y \
    [lindex [at bail_vtoi 58.0 0] 0] $pbias_y [lindex [at bail_vtoi 58.0 0] 0] [pad_y vtoi_pbias] {*}$p(vtoi_pbias)
route nbias {*}$p(bias_nbias) $nbias_x [pad_y bias_nbias] $nbias_x $nbias_y [pad_x vtoi_nbias] $nbias_y {*}$p(vtoi_nbias)

# control pins out through the top edge; en also down the left of the V-to-I to the bias and the buffer
set bottom -85.0
foreach net {band1 band0 vctrl} {
    route $net {*}$p(vtoi_$net) [pad_x vtoi_$net] $gy2
}
route en [pad_x vtoi_en] $gy2 [pad_x vtoi_en] $bottom [pad_x buf_en] $bottom {*}$p(buf_en)
route en [pad_x bias_en] $bottom {*}$p(bias_en)
route clk {*}$p(buf_clk) $gx2 [pad_y buf_clk]

# supplies: vdd on a strap along the top, the bias's vdd through the V-to-I's fill, vss under the ring
set strap 35.5
route vdd {*}$p(vtoi_vdd1) [pad_x vtoi_vdd1] $strap [pad_x buf_vdd] $strap {*}$p(buf_vdd)
route vdd [pad_x ring_vdd] $strap {*}$p(ring_vdd)
route vdd {*}$p(bias_vdd) [pad_x vtoi_vdd2] [pad_y bias_vdd] {*}$p(vtoi_vdd2)
route vss {*}$p(vtoi_vss) [pad_x ring_vss1] [pad_y vtoi_vss] {*}$p(ring_vss1) [pad_x buf_vss] [pad_y ring_vss1] {*}$p(buf_vss)
route vss [pad_x bias_vss] [pad_y ring_vss1] {*}$p(bias_vss)

# TopMetal1 shields under the TopMetal2 that crosses bare substrate, each on the fill grid of the
# leaf or leaves it joins: the ring's and the buffer's vss fills are bridged under ring and run, the
# V-to-I's vdd fill reaches 1.7 um short of the ring's under vp, and the bias's vss fill reaches under
# the bias lines up to 1.7 um short of the V-to-I's. Magic's extraction does not credit them, because
# it sends a wire's fringe to the substrate region within its side halo whatever metal lies between.
rect m6 48.0 -14.0 [lindex [at bail_buf -8.0 0] 0] 8.0
lassign [at bail_vtoi 180.0 56.0] a b
lassign [at bail_vtoi 0 60.0] - d
rect m6 $a $b -31.7 $d
lassign [at bail_bias -4.0 -2.0] c b
lassign [at bail_bias 0 12.0] - d
set shield_x [expr {$nbias_x - 4.0}]
rect m6 $shield_x $b $c $d
lassign [at bail_vtoi 0 -30.0] - top
rect m6 $shield_x $d [expr {$pbias_x + 3.0}] [expr {$top - 1.7}]

# pins
foreach net {en band1 band0 vctrl} { pin $net m7 [pad_x vtoi_$net] [expr {$gy2 - 1.0}] }
pin clk m7 [expr {$gx2 - 1.0}] [pad_y buf_clk]
pin vdd m7 [pad_x vtoi_vdd1] $strap
pin vss m7 [pad_x ring_vss1] [pad_y ring_vss1]
pin vsub m1 [expr {($gx1 + $gx2) / 2.0}] [expr {$gy2 - $ring / 2.0}]

# inner nets, so that the extraction names them
foreach {net name} {ring ring_out run ring_en vp ring_vp pbias bias_pbias nbias bias_nbias} {
    pin $net m7 {*}$p($name)
}

# TopMetal2 spacing between nets (TM2.b, 2 um), which no check here sees before DRC
set bad 0
set count [llength $wires]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $wires $i] net a b c d
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $wires $j] other e f g h
        if {$other eq $net} continue
        if {$e < $c + 2.0 && $a < $g + 2.0 && $f < $d + 2.0 && $b < $h + 2.0} {
            puts "too close on TopMetal2: $net ($a $b $c $d) and $other ($e $f $g $h)"
            incr bad
        }
    }
}
if {$bad} { puts "$bad spacing faults" }

# the leaves' wells and boxes, and the taps, for the substrate model
foreach cell $leaves {
    set file [open build/layout/$cell.wells]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^(well|box) } $line]} { lappend wells $line }
    }
    close $file
}
foreach tap $taps { lappend wells [format "tap %s %.3f %.3f" {*}$tap] }
lappend wells [format "outline bail %.3f %.3f" [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}]]

finish bail
