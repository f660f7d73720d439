# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail_bias.tcl (make layout)
# y = 0 is the top edge of the NMOS diffusions, y = 6.9 the bottom edge of the PMOS ones

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) bail_bias
load bail_bias

set yNt 0.0
set yPb 6.9
set Yb 1.9
set yVss -3.2
set yVdd 10.0
set yRB -5.0

# the tracks, bottom to top, 1 um apart
set nets {nbias en disable start degen pbias}
foreach net $nets { set track($net) [expr {0.9 + 1.0 * [lsearch $nets $net]}] ; set span($net) {} }

# Devices as {name x w l left gate right ?side?}, side (-1 or 1) being where a short gate's via goes, or
# a long gate's via offset from the gate's centre (mpullup's sits near its left end, to keep nbias short); a
# pair {name x w l left gate1 middle gate2 right} is two fingers that share their middle diffusion.
# The mirrors are single devices at a 3.2 um pitch with a dummy at each end. The pbias diodes alternate
# with the two halves of mdegen, and mndiode sits among the three sinks. The halves of mdegen sit off
# the pitch, so that their nbias and degen strips clear the sinks' pbias strips below them.
set pmos {
    {mdp1 2.5 1 1 vdd vdd vdd}
    {mdiode1 5.7 1 1 vdd pbias pbias}
    {mdegen1 8.0 1 0.5 degen pbias nbias}
    {mdiode2 12.1 1 1 vdd pbias pbias}
    {mdegen2 14.3 1 0.5 degen pbias nbias}
    {mdiode3 18.5 1 1 vdd pbias pbias}
    {mdp2 21.7 1 1 vdd vdd vdd}
    {mpoff 24.5 0.5 0.13 vdd en pbias}
    {minvp 26.9 0.3 0.13 vdd en disable}
    {mstartset 29.3 0.3 0.13 vdd en start 1}
    {mpullup 37.5 0.15 10 start nbias vdd -3.8}
}
set nmos {
    {mdn1 2.5 0.5 1 vss vss vss}
    {msink1 5.7 0.5 1 vss nbias pbias}
    {msink2 8.9 0.5 1 vss nbias pbias}
    {mndiode 12.1 0.5 1 vss nbias nbias}
    {msink3 15.3 0.5 1 vss nbias pbias}
    {mdn2 18.5 0.5 1 vss vss vss}
    {msense 21.5 0.3 1 vss nbias start}
    {mnoff 23.9 0.3 0.13 vss disable nbias}
    {minvn 26.3 0.15 0.13 vss en disable}
}
set pairs {
    {mkickp 29.0 2 0.13 pbias start kickp en vss}
    {mkickn 32.0 2 0.13 nbias en kickn start vdd}
}

# Metal2 strips, kept so that two nets never come closer than the 0.21 um spacing
set strips {}
proc strip {net x y1 y2} {
    global strips
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    foreach s $strips {
        lassign $s other xo lo2 hi2
        if {$other ne $net && abs($xo - $x) < 0.42 && $lo < $hi2 + 0.21 && $lo2 < $hi + 0.21} {
            error "strip $net at $x meets $other at $xo"
        }
    }
    lappend strips [list $net $x $lo $hi]
    rect m2 [expr {$x - 0.105}] $lo [expr {$x + 0.105}] $hi
}
proc drop {net x y} {
    global track span
    strip $net $x $y $track($net)
    rect via2 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
    lappend span($net) $x
}
# the gate pad's via1: on the pad of a long gate, side from its centre, else led sideways to x + side * 0.9
proc gate_out {x ypad l side} {
    if {$l >= 1} {
        set x [expr {$x + $side}]
        rect m1 [expr {$x - 0.2}] [expr {$ypad - 0.105}] [expr {$x + 0.2}] [expr {$ypad + 0.105}]
        rect via1 [expr {$x - 0.1}] [expr {$ypad - 0.1}] [expr {$x + 0.1}] [expr {$ypad + 0.1}]
        return $x
    }
    set xv [expr {$x + 0.9 * $side}]
    rect m1 [expr {min($x - 0.13 * $side, $xv + 0.2 * $side)}] [expr {$ypad - 0.105}] [expr {max($x - 0.13 * $side, $xv + 0.2 * $side)}] [expr {$ypad + 0.105}]
    rect via1 [expr {$xv - 0.1}] [expr {$ypad - 0.1}] [expr {$xv + 0.1}] [expr {$ypad + 0.1}]
    return $xv
}

leaf_wells bias -0.5 -5.3 42.5 9.4 $Yb
ptap -0.3 34.3 $yVss
ntap 1.0 43.0 $yVdd

# vdd from the strap down the box ring's right side
set xv [expr {$wR - 0.395}]
rect m1 42.9 [expr {$yVdd - 0.2}] [expr {$xv + 0.23}] [expr {$yVdd + 0.2}]
rect m2 [expr {$xv - 0.21}] [expr {$yRB - 0.2}] [expr {$xv + 0.21}] [expr {$yVdd + 0.2}]
foreach y [list $yVdd $Yb $yRB -2.25] {
    rect m1 [expr {$xv - 0.2}] [expr {$y - 0.2}] [expr {$xv + 0.2}] [expr {$y + 0.2}]
    via 1 $xv $y
}

# NMOS: sources down to the vss strap, other terminals out at the bottom and up to their tracks
foreach n $nmos {
    lassign $n name x w l left gate right gside
    set c [expr {$l / 2.0 + 0.19}]
    set ybot [expr {$yNt - $w}]
    set extent [device $name sg13_lv_nmos $x [expr {$yNt - $w / 2.0}] w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    foreach {side net} [list -1 $left 1 $right] {
        set xs [expr {$x + $side * $c}]
        if {$net eq "vss"} {
            rect m1 [expr {$xs - 0.13}] $yVss [expr {$xs + 0.13}] [expr {$ybot + 0.1}]
        } else {
            drop $net $xs [tap_out $xs $ybot -1]
        }
    }
    # the gate pad lies 0.15 um inside the device's top edge, higher on the narrow minvn
    set ypad [expr {[lindex $extent 3] - 0.15}]
    if {$gate eq "vss"} {
        # dummy: the gate pad joins the left column
        rect m1 [expr {$x - $c - 0.13}] -0.2 [expr {$x - $l / 2.0 + 0.02}] [expr {$ypad + 0.08}]
    } else {
        drop $gate [gate_out $x $ypad $l [expr {$gside ne "" ? $gside : $l >= 1 ? 0 : -1}]] $ypad
    }
}

# the two series pairs of the start-up kick, each with its middle node inside the diffusion
foreach p $pairs {
    lassign $p name x w l left gate1 middle gate2 right
    set c [expr {$l + 0.38}]
    set ybot [expr {$yNt - $w}]
    device $name sg13_lv_nmos $x [expr {$yNt - $w / 2.0}] w $w l $l nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
    set ypad [expr {$yNt + 0.22}]
    drop $gate1 [gate_out [expr {$x - $c / 2.0}] $ypad $l -1] $ypad
    drop $gate2 [gate_out [expr {$x + $c / 2.0}] $ypad $l 1] $ypad
    foreach {side net} [list -1 $left 1 $right] {
        set xs [expr {$x + $side * $c}]
        if {$net eq "vss"} {
            rect m1 [expr {$xs - 0.13}] $yVss [expr {$xs + 0.13}] [expr {$ybot + 0.1}]
        } elseif {$net eq "vdd"} {
            # the follower's drain runs right to the box ring
            set y [tap_out $xs $ybot -1]
            rect m2 [expr {$xs - 0.2}] [expr {$y - 0.15}] [expr {$xv + 0.2}] [expr {$y + 0.15}]
        } else {
            drop $net $xs [tap_out $xs $ybot -1]
        }
    }
}

# PMOS: sources up to the vdd strap, other terminals out at the top and down to their tracks
foreach p $pmos {
    lassign $p name x w l left gate right gside
    set c [expr {$l / 2.0 + 0.19}]
    set ytop [expr {$yPb + $w}]
    set extent [device $name sg13_lv_pmos $x [expr {$yPb + $w / 2.0}] w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    foreach {side net} [list -1 $left 1 $right] {
        set xs [expr {$x + $side * $c}]
        if {$net eq "vdd"} {
            rect m1 [expr {$xs - 0.13}] [expr {$ytop - 0.1}] [expr {$xs + 0.13}] $yVdd
        } else {
            drop $net $xs [tap_out $xs $ytop 1]
        }
    }
    set ypad [expr {[lindex $extent 1] + 0.15}]
    if {$gate eq "vdd"} {
        rect m1 [expr {$x - $c - 0.13}] [expr {$ypad - 0.08}] [expr {$x - $l / 2.0 + 0.02}] [expr {$yPb + 0.2}]
    } else {
        drop $gate [gate_out $x $ypad $l [expr {$gside ne "" ? $gside : $l >= 1 ? 0 : -1}]] $ypad
    }
}

# degeneration rppd along x under the vss strap: degen at its left head, vdd at its right
set xr 16.74
set head 16.74
device rdegen rppd $xr $yRB -rotate 90 w 0.5 l 33 bar 0
drop degen [expr {$xr - $head}] $yRB
rect m2 [expr {$xr + $head - 0.2}] [expr {$yRB - 0.15}] [expr {$xv + 0.2}] [expr {$yRB + 0.15}]
foreach x {4.0 11.0 18.0 25.0 32.0} { rect m1 [expr {$x - 0.2}] [expr {$yRB + 0.7}] [expr {$x + 0.2}] $yVss }

# the tracks, each from its first drop to its last
foreach net $nets {
    set y $track($net)
    set lo [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
    set hi [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    rect m3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

# TopMetal1 pads for the level above, which reaches them on TopMetal2
foreach {net x} {pbias 10.5 nbias 17.0 en 28.0} {
    stack 3 5 $x $track($net)
    topvia $x $track($net)
    pad $x $track($net)
}
stack 1 5 4.1 $yVdd
topvia 4.1 $yVdd
pad 4.1 $yVdd
fill_pad 46 14

# supply fill on Metal1 to TopMetal1 over the wells, tied to the vss strap at its right end and
# through the layers at the four corners
supply_fill $wL $wB $wR $wT [corner_ties $wL $wB $wR $wT]
joined {
    stack 1 5 34.0 $yVss
    topvia 34.0 $yVss
}

# labels
pin vdd m1 20.0 $yVdd
pin vss m1 20.0 $yVss
pin vsub m1 20.0 [expr {$wT + 1.15}]
pin en m3 28.0 $track(en)
pin pbias m3 10.5 $track(pbias)
pin nbias m3 17.0 $track(nbias)

finish bail_bias
