# primitives shared by layout/bail_*.tcl; coordinates in um on the 5 nm grid

units microns
snap internal
drc off

set wells {}

# one 5 nm grid step
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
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
}

# writes build/layout/CELL.gds and build/layout/CELL.wells, then stops Magic
proc finish {cell} {
    global wells
    file mkdir build/layout
    select top cell
    gds write build/layout/$cell.gds
    set out [open build/layout/$cell.wells w]
    puts $out "# n-wells and isolation boxes drawn by layout/$cell.tcl: kind name width_um height_um"
    foreach w $wells { puts $out $w }
    close $out
    puts "wrote build/layout/$cell.gds"
    quit -noprompt
}
