# primitives shared by layout/bail_*.tcl; coordinates in um on the 5 nm grid

units microns
snap internal
drc off

set wells {}

# one 5 nm grid step
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

# every shape is kept in "painted", so that a fill can keep away from it and paint it again
set painted {}
set merge 0
proc rect {layer x1 y1 x2 y2} {
    global painted merge
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
    lappend painted [list $layer $x1 $y1 $x2 $y2 $merge]
}

# supply shapes drawn in body, which a fill may join
proc joined {body} {
    global merge
    set merge 1
    uplevel 1 $body
    set merge 0
}

# a device's extent on layers that a fill must keep away from (its own geometry is in a subcell)
proc keep {layers x1 y1 x2 y2} {
    global kept
    foreach layer $layers { lappend kept($layer) [list $x1 $y1 $x2 $y2] }
}

proc outward {v step dir} {
    if {$dir < 0} { return [expr {floor($v / $step + 1e-6) * $step}] }
    return [expr {ceil($v / $step - 1e-6) * $step}]
}

# Supply metal on one layer over x1 y1 x2 y2, kept gap away from every other shape on that layer and its
# vias, so that every signal wire faces a conductor within the extraction's side halo (8 um). Magic puts
# the fringe that finds no conductor in the halo on the substrate, even over a well. Everything lies on a
# grid of step, so no piece is narrower than step; square openings every 14 um keep the metal under the
# 30 um that needs slits (Slt.c). Only the pieces that hold one of the tie points (x y ...) are kept,
# so that none floats.
proc fill {layer x1 y1 x2 y2 gap step ties} {
    global painted kept
    set near [dict create m1 {m1 via1 psc nsc} m2 {m2 via1 via2} m3 {m3 via2 via3} m4 {m4 via3 via4} \
        m5 {m5 via4 via5} m6 {m6 via5}]
    set layers [dict get $near $layer]
    set i0 [expr {int(round([outward $x1 $step 1] / $step))}]
    set j0 [expr {int(round([outward $y1 $step 1] / $step))}]
    set i1 [expr {int(round([outward $x2 $step -1] / $step))}]
    set j1 [expr {int(round([outward $y2 $step -1] / $step))}]

    # holes, in grid cells
    set holes {}
    foreach p $painted {
        if {[lindex $p 0] in $layers && ![lindex $p 5]} {
            lassign [lrange $p 1 4] a b c d
            lappend holes [list [expr {$a - $gap}] [expr {$b - $gap}] [expr {$c + $gap}] [expr {$d + $gap}]]
        }
    }
    if {[info exists kept($layer)]} {
        foreach r $kept($layer) {
            lassign $r a b c d
            lappend holes [list [expr {$a - $gap}] [expr {$b - $gap}] [expr {$c + $gap}] [expr {$d + $gap}]]
        }
    }
    set open [expr {max(1.0, $step)}]
    for {set x [expr {ceil($x1 / 14.0) * 14.0}]} {$x < $x2} {set x [expr {$x + 14.0}]} {
        for {set y [expr {ceil($y1 / 14.0) * 14.0}]} {$y < $y2} {set y [expr {$y + 14.0}]} {
            lappend holes [list $x $y [expr {$x + $open}] [expr {$y + $open}]]
        }
    }
    array set cut {}
    foreach r $holes {
        lassign $r a b c d
        set ia [expr {max($i0, int(round([outward $a $step -1] / $step)))}]
        set ja [expr {max($j0, int(round([outward $b $step -1] / $step)))}]
        set ic [expr {min($i1, int(round([outward $c $step 1] / $step)))}]
        set jc [expr {min($j1, int(round([outward $d $step 1] / $step)))}]
        for {set i $ia} {$i < $ic} {incr i} {
            for {set j $ja} {$j < $jc} {incr j} { set cut($i,$j) 1 }
        }
    }

    # cells that meet only at a corner break the width and space rules, so one is dropped
    set again 1
    while {$again} {
        set again 0
        for {set i $i0} {$i < $i1 - 1} {incr i} {
            for {set j $j0} {$j < $j1 - 1} {incr j} {
                set a [info exists cut($i,$j)]
                set b [info exists cut([expr {$i + 1}],$j)]
                set c [info exists cut($i,[expr {$j + 1}])]
                set d [info exists cut([expr {$i + 1}],[expr {$j + 1}])]
                if {!$a && !$d && $b && $c} { set cut($i,$j) 1 ; set again 1 }
                if {$a && $d && !$b && !$c} { set cut([expr {$i + 1}],$j) 1 ; set again 1 }
            }
        }
    }

    # the connected pieces, and those that hold a tie
    array set piece {}
    set count 0
    for {set i $i0} {$i < $i1} {incr i} {
        for {set j $j0} {$j < $j1} {incr j} {
            if {[info exists cut($i,$j)] || [info exists piece($i,$j)]} { continue }
            incr count
            set piece($i,$j) $count
            set todo [list [list $i $j]]
            set size 0
            while {[llength $todo]} {
                set todo [lassign $todo cell]
                lassign $cell ci cj
                incr size
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set ni [expr {$ci + $di}]
                    set nj [expr {$cj + $dj}]
                    if {$ni < $i0 || $ni >= $i1 || $nj < $j0 || $nj >= $j1} { continue }
                    if {[info exists cut($ni,$nj)] || [info exists piece($ni,$nj)]} { continue }
                    set piece($ni,$nj) $count
                    lappend todo [list $ni $nj]
                }
            }
        }
    }

    set keep {}
    foreach {x y} $ties {
        set cell [expr {int(floor($x / $step))}],[expr {int(floor($y / $step))}]
        if {[info exists piece($cell)]} { lappend keep $piece($cell) }
    }

    # painted a column at a time, in runs
    for {set i $i0} {$i < $i1} {incr i} {
        set start {}
        for {set j $j0} {$j <= $j1} {incr j} {
            set on [expr {$j < $j1 && [info exists piece($i,$j)] && $piece($i,$j) in $keep}]
            if {$on && $start eq {}} { set start $j }
            if {!$on && $start ne {}} {
                box [g [expr {$i * $step}]] [g [expr {$start * $step}]] [g [expr {($i + 1) * $step}]] [g [expr {$j * $step}]]
                paint $layer
                set start {}
            }
        }
    }
}

# paints every shape again, where a fill's holes cut into vias
proc restore {} {
    global painted
    foreach p $painted {
        lassign $p layer x1 y1 x2 y2
        box [g $x1] [g $y1] [g $x2] [g $y2]
        paint $layer
    }
}

# via1 on a contact column, led 0.45 um out of the diffusion on the side away from the gate contacts
proc tap_out {x yedge dir} {
    set y [expr {$yedge + 0.25 * $dir}]
    set y1 [expr {$yedge - 0.1 * $dir}]
    set y2 [expr {$yedge + 0.45 * $dir}]
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $y
}

# the four corners of a box, 3 um inside it, as the ties of a supply fill
proc corner_ties {x1 y1 x2 y2} {
    return [list [expr {$x1 + 3}] [expr {$y1 + 3}] [expr {$x2 - 3}] [expr {$y1 + 3}] \
        [expr {$x1 + 3}] [expr {$y2 - 3}] [expr {$x2 - 3}] [expr {$y2 - 3}]]
}

# supply fill on Metal1 to TopMetal1 over a box, tied through the layers at each point of ties
proc supply_fill {x1 y1 x2 y2 ties} {
    foreach layer {m1 m2 m3 m4 m5} { fill $layer $x1 $y1 $x2 $y2 1.5 0.5 $ties }
    fill m6 $x1 $y1 $x2 $y2 1.7 2.0 $ties
    restore
    foreach {x y} $ties {
        stack 1 5 $x $y
        topvia $x $y
    }
}

# a via of type via1 .. via4 (0.2 um square) centred on x y, with a 0.4 um pad of the metal below and
# above (0.16 um2, over the 0.144 um2 minimum area of a stacked via's lone pads)
proc via {n x y} {
    set lo [list m1 m2 m3 m4 m5]
    set below [lindex $lo [expr {$n - 1}]]
    set above [lindex $lo $n]
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via1 onto a device's contact column, whose metal1 already encloses it
proc cvia {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal "from" up to metal "to" (1 .. 5), stacked at x y
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# TopVia1 from a Metal5 island up to TopMetal1, centred on x y (the island is 0.62 um square)
proc topvia {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
}

# a TopMetal1 pad 2.6 um square centred on x y, for a TopVia2 from the level above
proc pad {x y} { rect m6 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}] }

# a TopMetal1 pad in a supply fill, 4 um square on the fill's 2 um grid about x y (both even)
proc fill_pad {x y} { joined { rect m6 [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}] } }

# a p+ tap strip (psd with contacts and metal1) over x1..x2, centred on y, 0.3 um of diffusion
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.2}] [expr {$x2 - 0.02}] [expr {$y + 0.2}]
}

# an n+ tap strip (nsd with contacts and metal1), the same shape
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.2}] [expr {$x2 - 0.02}] [expr {$y + 0.2}]
}

# a vertical p+ or n+ tap strip over y1..y2, centred on x
proc vtap {type x y1 y2} {
    set c [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect $c [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.02}] [expr {$x + 0.2}] [expr {$y2 - 0.02}]
}

# a closed tap ring (psd or nsd) whose strips are centred on the rectangle x1 y1 x2 y2
proc tapring {type x1 y1 x2 y2} {
    vtap $type $x1 [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
    vtap $type $x2 [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]
    if {$type eq "psd"} {
        ptap [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y1
        ptap [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y2
    } else {
        ntap [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y1
        ntap [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y2
    }
}

# A kit device from its generator, placed so that the centre of its diffusion (or of a resistor's body)
# lies on x y. The generator centres its bounding box, which a gate contact row on one side only shifts:
# by 0.095 um on an NMOS (0.37 um of poly contact against 0.18 um of gate extension, halved) and by
# 0.03 um on a PMOS, whose n-well adds 0.31 um on the side without contacts.
# "-rotate 90" before the parameters turns the device a quarter turn about its centre.
proc device {name gen x y args} {
    set turn 0
    if {[lindex $args 0] eq "-rotate"} {
        set turn [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    if {$turn} {
        select cell $name
        rotate $turn
    }
    set shift 0.0
    if {[dict exists $args topc] && [dict exists $args botc]} {
        set top [dict get $args topc]
        set bot [dict get $args botc]
        set d [expr {[string match *pmos $gen] ? 0.03 : 0.095}]
        if {$top && !$bot} { set shift $d }
        if {$bot && !$top} { set shift [expr {-$d}] }
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y + $shift - ($y1 + $y2) / 2.0}]
    move to [g [expr {$x1 + $dx}]] [g [expr {$y1 + $dy}]]
    select clear
    set extent [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    if {$gen ne "cap_cmim"} { keep m1 {*}$extent }
    return $extent
}

# a label for net on the given metal, at x y
proc pin {net layer x y} {
    box [g $x] [g $y] [g $x] [g $y]
    label $net c $layer
}

# the n-well and isolation-box rectangles, for the substrate model
proc record {kind name x1 y1 x2 y2} {
    global wells
    lappend wells [format "%s %s %.3f %.3f" $kind $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# An isolation box: the kit's deep n-well (nBuLay under the p-well, n-well ring with n+ taps on its
# metal1), with the ring's n-well widened inward by 0.7 um so that NWell AND nBuLay is 1.065 um wide
# (nmosi.d asks 0.62 um, the kit's procedure gives 0.365 um).
proc isobox {name x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    sg13g2::deep_nwell_draw
    rect nwell $x1 $y1 [expr {$x1 + 1.065}] $y2
    rect nwell [expr {$x2 - 1.065}] $y1 $x2 $y2
    rect nwell $x1 $y1 $x2 [expr {$y1 + 1.065}]
    rect nwell $x1 [expr {$y2 - 1.065}] $x2 $y2
    record box $name $x1 $y1 $x2 $y2
    # the ring's taps as the kit's procedure draws them, kept so that a fill paints them again
    set a [expr {$x1 - 0.03}]
    set b [expr {$y1 - 0.03}]
    set c [expr {$x2 + 0.03}]
    set d [expr {$y2 + 0.03}]
    foreach x [list $a $c] {
        rect m1 [expr {$x - 0.085}] [expr {$b - 0.085}] [expr {$x + 0.085}] [expr {$d + 0.085}]
        rect nsc [expr {$x - 0.085}] [expr {$b + 0.215}] [expr {$x + 0.085}] [expr {$d - 0.215}]
    }
    foreach y [list $b $d] {
        rect m1 [expr {$a - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
        rect nsc [expr {$a + 0.215}] [expr {$y - 0.085}] [expr {$c - 0.215}] [expr {$y + 0.085}]
    }
}

# The wells of a leaf whose signal shapes lie within x1 y1 x2 y2: the isolation box below yb, the
# PMOS n-well above it overlapping the box's n-ring, and the p+ guard ring outside both. The wells
# reach 8 um (the extraction's side halo) beyond the signals, because Magic extracts fringe
# capacitance to any bare substrate within that distance. Sets wL wB wR wT in the caller.
proc leaf_wells {name x1 y1 x2 y2 yb} {
    upvar 1 wL wL wB wB wR wR wT wT
    set halo 8.0
    set wL [expr {$x1 - $halo}]
    set wB [expr {$y1 - $halo}]
    set wR [expr {$x2 + $halo}]
    set wT [expr {$y2 + $halo}]
    isobox ${name}_box [expr {$wL + 0.425}] [expr {$wB + 0.425}] [expr {$wR - 0.425}] $yb
    rect nwell $wL [expr {$yb - 1.065}] $wR $wT
    record well ${name}_nwell $wL [expr {$yb - 0.425}] $wR $wT
    tapring psd [expr {$wL - 1.15}] [expr {$wB - 1.15}] [expr {$wR + 1.15}] [expr {$wT + 1.15}]
}

# writes build/layout/CELL.gds and build/layout/CELL.wells, then stops Magic
proc finish {cell} {
    global wells
    file mkdir build/layout
    select top cell
    gds write build/layout/$cell.gds
    set out [open build/layout/$cell.wells w]
    puts $out "# n-wells, isolation boxes and p+ taps on vsub drawn by layout/$cell.tcl: kind name width_um height_um (a tap: length_um width_um)"
    foreach w $wells { puts $out $w }
    close $out
    puts "wrote build/layout/$cell.gds"
    quit -noprompt
}
