# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail_buf.tcl (make layout)
# y = 0 is the top edge of the NMOS diffusions, y = 9.9 the bottom edge of the PMOS ones

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) bail_buf
load bail_buf

set pitch 2.4
set yNt 0.0
set yPb 9.9
set Yb 1.9
set yVss -4.2
set yVdd 17.0

# slot: NMOS {name w l left gate right}, PMOS {name w l left gate right}; ordered so that the
# high-impedance input g and the first stage's output o1 stay short
set slots {
    {{mgd 0.5 0.13 g runb vss}   {}}
    {{mn1 3 0.13 o1 g vss}       {mp1 6 0.13 o1 g vdd}}
    {{mfn 0.5 0.13 o1 run f}     {mfp 0.5 0.13 o1 runb f}}
    {{mln 0.5 0.13 x o1 m}       {mlp 0.5 0.13 x o2 m}}
    {{mkn 0.3 0.13 x o2 run}     {mkp 0.3 0.13 x o1 run}}
    {{mn2 2 0.13 o2 o1 vss}      {mp2 3 0.13 o2 o1 vdd}}
    {{mn3 2 0.13 o3 o2 n3}       {mp3 2 0.13 o3 o2 vdd}}
    {{mn3e 2 0.13 n3 run vss}    {mp3e 2 0.13 o3 run vdd}}
    {{mn4 3 0.13 clk o3 vss}     {mp4 6 0.13 clk o3 vdd}}
    {{mxn 0.5 0.13 runb x vss}   {mxp 1 0.13 runb x vdd}}
    {{mrn 1 0.13 run runb vss}   {mrp 2 0.13 run runb vdd}}
}

# the tracks, bottom to top, 1 um apart (0.7 um between tracks)
set nets {g f o1 en x o2 o3 run runb}
foreach net $nets { set track($net) [expr {0.9 + 1.0 * [lsearch $nets $net]}] ; set span($net) {} }

# a Metal2 strip 0.21 um wide at x from y1 to y2; a via2 where it meets the net's track (clk, which
# joins only its own slot, has none)
proc strip {x y1 y2} {
    rect m2 [expr {$x - 0.105}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.105}] [expr {max($y1, $y2) + 0.15}]
}
proc drop {net x y} {
    global track span
    if {![info exists track($net)]} { return }
    strip $x $y $track($net)
    rect via2 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
    lappend span($net) $x
}
# the gate pad led sideways to x + side * 0.9, with its via1
proc gate_out {x ypad side} {
    set xv [expr {$x + 0.9 * $side}]
    rect m1 [expr {min($x - 0.215 * $side, $xv + 0.2 * $side)}] [expr {$ypad - 0.105}] [expr {max($x - 0.215 * $side, $xv + 0.2 * $side)}] [expr {$ypad + 0.105}]
    rect via1 [expr {$xv - 0.1}] [expr {$ypad - 0.1}] [expr {$xv + 0.1}] [expr {$ypad + 0.1}]
    return $xv
}

leaf_wells buf -2.6 -16.4 25.5 16.4 $Yb
ptap -1.3 25.3 $yVss
ntap -1.6 26.9 $yVdd

# vdd from the strap to the box ring's right side
set xv [expr {$wR - 0.395}]
rect m1 26.8 [expr {$yVdd - 0.2}] [expr {$xv + 0.23}] [expr {$yVdd + 0.2}]
rect m2 [expr {$xv - 0.21}] 0.0 [expr {$xv + 0.21}] [expr {$yVdd + 0.2}]
via 1 $xv $yVdd
rect m1 [expr {$xv - 0.2}] -0.2 [expr {$xv + 0.2}] 0.2
via 1 $xv 0.0

# devices and their strips
for {set i 0} {$i < [llength $slots]} {incr i} {
    set x [expr {$pitch * $i}]
    lassign [lindex $slots $i] n p
    lassign $n nn nw nl nleft ngate nright
    set c [expr {$nl / 2.0 + 0.19}]
    set ybot [expr {$yNt - $nw}]
    device $nn sg13_lv_nmos $x [expr {$yNt - $nw / 2.0}] w $nw l $nl nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set ends($i,nleft) {} ; set ends($i,nright) {} ; set ends($i,ngate) {}
    foreach {side net} [list -1 $nleft 1 $nright] {
        set xs [expr {$x + $side * $c}]
        if {$net eq "vss"} {
            rect m1 [expr {$xs - 0.13}] $yVss [expr {$xs + 0.13}] [expr {$ybot + 0.1}]
        } elseif {$net ne "n3"} {
            set ends($i,[expr {$side < 0 ? "nleft" : "nright"}]) [list $xs [tap_out $xs $ybot -1]]
        }
    }
    set ends($i,ngate) [list [gate_out $x [expr {$yNt + 0.22}] -1] [expr {$yNt + 0.22}]]
    if {$p eq ""} {
        foreach {key net} [list nleft $nleft nright $nright ngate $ngate] {
            if {$ends($i,$key) ne ""} { drop $net {*}$ends($i,$key) }
        }
        continue
    }
    lassign $p pn pw pl pleft pgate pright
    set c [expr {$pl / 2.0 + 0.19}]
    set ytop [expr {$yPb + $pw}]
    device $pn sg13_lv_pmos $x [expr {$yPb + $pw / 2.0}] w $pw l $pl nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    foreach {side net nnet key} [list -1 $pleft $nleft nleft 1 $pright $nright nright] {
        set xs [expr {$x + $side * $c}]
        if {$net eq "vdd"} {
            rect m1 [expr {$xs - 0.13}] [expr {$ytop - 0.1}] [expr {$xs + 0.13}] $yVdd
            if {$ends($i,$key) ne ""} { drop $nnet {*}$ends($i,$key) }
            continue
        }
        set y [tap_out $xs $ytop 1]
        if {$net eq $nnet} {
            strip $xs [lindex $ends($i,$key) 1] $y
            drop $net $xs $y
        } else {
            drop $net $xs $y
            if {$ends($i,$key) ne ""} { drop $nnet {*}$ends($i,$key) }
        }
    }
    set ypad [expr {$yPb - 0.22}]
    if {$pgate eq $ngate} {
        set xv [gate_out $x $ypad -1]
        strip $xv [lindex $ends($i,ngate) 1] $ypad
        drop $pgate $xv $ypad
    } else {
        drop $ngate {*}$ends($i,ngate)
        drop $pgate [gate_out $x $ypad 1] $ypad
    }
}

# master latch, its NMOS in a second row under slots 2 to 4 and its PMOS in one above them, each
# group with two Metal3 tracks of its own (m, mb)
proc column {x y1 y2} { rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}] }
proc m4 {x1 y1 x2 y2} {
    rect m4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}
proc hop {x y ytrack} {
    strip $x $y $ytrack
    rect via2 [expr {$x - 0.1}] [expr {$ytrack - 0.1}] [expr {$x + 0.1}] [expr {$ytrack + 0.1}]
}
proc local {x1 x2 y} { rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}] }

set yNm -1.5
set yPm 11.8
set mN -2.9
set mbN -3.5
set mP 14.2
set mbP 14.8

# NMOS, each with its name, width, x and the side of its gate via
foreach {name w x side} {mmn 0.5 3.6 1 maon 0.3 5.4 1 mamn 0.5 8.355 -1 maen 0.5 9.5 1} {
    device $name sg13_lv_nmos $x [expr {$yNm - $w / 2.0}] w $w l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    gate_out $x [expr {$yNm + 0.22}] $side
    set bottom($name) [expr {$yNm - $w}]
}
set ygate [expr {$yNm + 0.22}]
foreach {name x} {mmn 3.345 maon 5.145 maen 9.755} {
    column $x $yVss [expr {$bottom($name) + 0.1}]
}
hop 3.855 [tap_out 3.855 $bottom(mmn) -1] $mN
hop 7.455 -0.75 $mN
local 3.855 7.455 $mN
strip 6.3 0.22 $ygate
hop 4.5 $ygate $mbN
hop 8.61 [tap_out 8.61 $bottom(mamn) -1] $mbN
local 4.5 8.61 $mbN
column 9.245 [expr {$bottom(maen) + 0.1}] -2.45
rect m1 8.48 -2.45 9.375 -2.19
column 5.655 [expr {$bottom(maon) + 0.1}] -2.65
column 8.1 [expr {$bottom(mamn) + 0.1}] -2.65
rect m1 5.525 -2.65 8.23 -2.39
stack 2 4 10.4 $ygate

# PMOS
foreach {name w x side} {mmp 1 3.6 1 maep 1 6.4 -1 mamp 0.5 8.355 -1 maop 0.3 9.6 1} {
    device $name sg13_lv_pmos $x [expr {$yPm + $w / 2.0}] w $w l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    gate_out $x [expr {$yPm - 0.22}] $side
    set top($name) [expr {$yPm + $w}]
}
set ygate [expr {$yPm - 0.22}]
foreach {name x} {mmp 3.345 maep 6.145} {
    column $x [expr {$top($name) - 0.1}] $yVdd
}
hop 3.855 [tap_out 3.855 $top(mmp) 1] $mP
hop 7.455 10.65 $mP
local 3.855 7.455 $mP
strip 10.5 9.68 $ygate
hop 4.5 $ygate $mbP
hop 8.61 [tap_out 8.61 $top(mamp) 1] $mbP
local 4.5 8.61 $mbP
column 9.345 [expr {$top(maop) - 0.1}] 12.75
rect m1 8.48 12.49 9.475 12.75
foreach {name x} {maep 6.655 mamp 8.1 maop 9.855} {
    column $x [expr {$top($name) - 0.1}] 13.75
}
rect m1 6.525 13.49 9.985 13.75
stack 2 4 5.5 $ygate

# en from its pad to both groups, and mb between them, on Metal4
m4 10.4 [expr {$yNm + 0.22}] 10.4 $track(en)
m4 7.455 $track(en) 10.4 $track(en)
m4 7.455 $track(en) 7.455 $ygate
m4 5.5 $ygate 7.455 $ygate
via 3 4.5 $mbN
via 3 4.5 $mbP
m4 4.5 $mbN 4.5 $mbP

# n3: the series pair's middle, joined under the two diffusions
set xa [expr {6 * $pitch + 0.255}]
set xb [expr {7 * $pitch - 0.255}]
rect m1 [expr {$xa - 0.13}] -2.6 [expr {$xa + 0.13}] -1.9
rect m1 [expr {$xb - 0.13}] -2.6 [expr {$xb + 0.13}] -1.9
rect m1 [expr {$xa - 0.13}] -2.6 [expr {$xb + 0.13}] -2.3

# feedback resistor: ten rppd pieces, 0.5 x 19 um, 1.2 um apart, joined end to end from f to g
set xr 12.0
set head 9.78
for {set k 0} {$k < 10} {incr k} {
    set y [expr {-5.2 - 1.2 * $k}]
    device rf$k rppd $xr $y -rotate 90 w 0.5 l 19 bar 0 guard 0 vias 0
    if {$k > 0} {
        set xh [expr {$xr + ($k % 2 ? $head : -$head)}]
        rect m1 [expr {$xh - 0.2}] [expr {$y}] [expr {$xh + 0.2}] [expr {$y + 1.2}]
    }
}
# g at the top piece's left head, next to the coupling MIM; f at the bottom piece's, further away
set gx -1.9
set fx -2.5
set xl [expr {$xr - $head}]
drop g $gx -5.8
rect m2 [expr {$gx - 0.2}] -5.45 [expr {$xl + 0.2}] -5.05
rect m1 [expr {$xl - 0.2}] -5.35 [expr {$xl + 0.2}] -5.05
rect via1 [expr {$xl - 0.1}] -5.3 [expr {$xl + 0.1}] -5.1
set yf [expr {-5.2 - 1.2 * 9}]
drop f $fx $yf
rect m2 [expr {$fx - 0.105}] [expr {$yf - 0.15}] [expr {$xl + 0.2}] [expr {$yf + 0.15}]
rect m1 [expr {$xl - 0.2}] [expr {$yf - 0.15}] [expr {$xl + 0.2}] [expr {$yf + 0.15}]
rect via1 [expr {$xl - 0.1}] [expr {$yf - 0.1}] [expr {$xl + 0.1}] [expr {$yf + 0.1}]

# coupling MIM: Metal5 plate on g (fed through a tab), TopMetal1 on in
keep {m5 m6} {*}[device cc cap_cmim 2.0 -8.0 w 4.47 l 4.47]
rect m5 [expr {$gx - 0.2}] -5.9 0.0 -5.3
stack 2 5 $gx -5.6
rect m6 -0.235 -10.235 4.235 -5.765

# the tracks, each from its first drop to its last
foreach net $nets {
    if {![llength $span($net)]} { continue }
    set y $track($net)
    set lo [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
    set hi [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    rect m3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

# TopMetal1 pads for the level above: en and run from their tracks, clk from its strip, vdd from
# the n+ strap, vss in the fill
stack 3 5 [expr {3 * $pitch + 0.255}] $track(en)
stack 3 5 [expr {10 * $pitch - 0.255}] $track(run)
stack 2 5 [expr {8 * $pitch - 0.255}] 12.5
stack 1 5 26.0 $yVdd
foreach {x y} [list [expr {3 * $pitch + 0.255}] $track(en) [expr {10 * $pitch - 0.255}] $track(run) \
        [expr {8 * $pitch - 0.255}] 12.5 26.0 $yVdd] {
    topvia $x $y
    pad $x $y
}
fill_pad -4 -22

# supply fill on Metal1 to TopMetal1 over the wells, tied to the vss strap at its right end and
# through the layers at the four corners
supply_fill $wL $wB $wR $wT [corner_ties $wL $wB $wR $wT]
joined {
    stack 1 5 24.5 $yVss
    topvia 24.5 $yVss
}

# labels
pin vdd m1 10.0 $yVdd
pin vss m1 10.0 $yVss
pin vsub m1 10.0 [expr {$wT + 1.15}]
pin en m3 [expr {3 * $pitch + 0.255}] $track(en)
pin run m3 [expr {4 * $pitch + 0.255}] $track(run)
pin clk m2 [expr {8 * $pitch - 0.255}] 4.0
pin in m6 2.0 -8.0
# the master latch's nodes are no pins, but named for the power-up bench, which sets them
pin m m3 5.0 $mN
pin mb m3 6.0 $mbN

finish bail_buf
