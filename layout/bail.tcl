# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail.tcl (make layout, after the leaves)
# the ring sits at the origin in its own coordinates; the other leaves are placed round it

source [file join [file dirname [info script]] draw.tcl]

# the leaves as make layout wrote them; readonly keeps the EXTBlock that extblock.py added
gds readonly true
foreach cell {bail_ring bail_buf bail_bias} { gds read build/layout/$cell.gds }
cellname rename (UNNAMED) bail
load bail

# placement: the origin of each leaf in the top, and its extent from its own guard ring
set gap 3.0
set origin(bail_ring) {0.0 0.0}
set extent(bail_ring) {-32.1 -54.21 52.1 36.25}
set extent(bail_buf) {-11.95 -25.75 34.85 25.75}
set extent(bail_bias) {-9.85 -14.65 51.85 18.75}

# the buffer right of the ring, with its input plate level with the ring's out plate
set origin(bail_buf) [list [expr {52.1 + $gap + 11.95}] -2.4]
# the bias under the ring
set origin(bail_bias) [list [expr {-32.1 + 9.85}] [expr {-54.21 - $gap - 18.75}]]

# The V-to-I goes left of the ring, with its pass array level with the ring's slave array; its
# place is kept free here.
set vtoi_place [list [expr {-32.1 - $gap - 110.0}] -54.21 [expr {-32.1 - $gap}] 36.25]

foreach cell {bail_ring bail_buf bail_bias} {
    lassign $origin($cell) x y
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# the whole VCO's extent
set x1 [lindex $vtoi_place 0]
set y1 1e9
set x2 -1e9
set y2 [lindex $vtoi_place 3]
foreach cell {bail_ring bail_buf bail_bias} {
    lassign $origin($cell) ox oy
    lassign $extent($cell) a b c d
    set x1 [expr {min($x1, $ox + $a)}]
    set y1 [expr {min($y1, $oy + $b)}]
    set x2 [expr {max($x2, $ox + $c)}]
    set y2 [expr {max($y2, $oy + $d)}]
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

# Tap fingers across the gaps, which join each leaf's guard ring to its neighbour and to the closed
# ring. A finger reaches 0.15 um into the 0.3 um p+ strip on either side, and its contacts keep 0.37 um
# from the strips' edges. "x" runs the finger across x1..x2 (between leaves side by side).
proc finger {axis x1 y1 x2 y2} {
    if {$axis eq "x"} {
        rect psd [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] $y2
        rect psc [expr {$x1 + 0.37}] [expr {$y1 + 0.07}] [expr {$x2 - 0.37}] [expr {$y2 - 0.07}]
        rect m1 [expr {$x1 - 0.1}] [expr {$y1 + 0.02}] [expr {$x2 + 0.1}] [expr {$y2 - 0.02}]
    } else {
        rect psd $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
        rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.37}] [expr {$x2 - 0.07}] [expr {$y2 - 0.37}]
        rect m1 [expr {$x1 + 0.02}] [expr {$y1 - 0.1}] [expr {$x2 - 0.02}] [expr {$y2 + 0.1}]
    }
}
proc placed {cell} {
    global origin extent
    lassign $origin($cell) ox oy
    lassign $extent($cell) a b c d
    return [list [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $d}]]
}
lassign [placed bail_ring] rx1 ry1 rx2 ry2
lassign [placed bail_buf] bx1 by1 bx2 by2
lassign [placed bail_bias] sx1 sy1 sx2 sy2
finger x $rx2 [expr {$by1 + 1.0}] $bx1 [expr {$by2 - 1.0}]
finger x $bx2 [expr {$by1 + 1.0}] [expr {$gx2 - $ring}] [expr {$by2 - 1.0}]
finger y [expr {$sx1 + 1.0}] $sy2 [expr {$sx2 - 1.0}] $ry1
finger y [expr {$sx1 + 1.0}] [expr {$gy1 + $ring}] [expr {$sx2 - 1.0}] $sy1
finger y [expr {$rx1 + 1.0}] $ry2 [expr {$rx2 - 1.0}] [expr {$gy2 - $ring}]

# ring out to the buffer's input: TopVia2 on both TopMetal1 plates, joined on TopMetal2
# TopVia2 from a TopMetal1 plate, whose 1.9 um area holds one 0.9 um cut
proc topvia2 {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
set yout -10.4
set xout 20.0
set xin [expr {[lindex $origin(bail_buf) 0] + 2.0}]
topvia2 $xout $yout
topvia2 $xin $yout
rect m7 $xout [expr {$yout - 1.0}] $xin [expr {$yout + 1.0}]

pin vsub m1 [expr {($gx1 + $gx2) / 2.0}] [expr {$gy2 - $ring / 2.0}]

# the leaves' wells and boxes, for the substrate model
foreach cell {bail_ring bail_buf bail_bias} {
    set file [open build/layout/$cell.wells]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^(well|box) } $line]} { lappend wells $line }
    }
    close $file
}

finish bail
