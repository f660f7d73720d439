# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail_ring.tcl (make layout)
# y = 0 is the centre of the ring NMOS diffusions; the stage tiles sit at x = 0, 5, .. 20

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) bail_ring
load bail_ring

# folded stage order, so that each stage feeds a tile at most two places away
set pitch 5.0
set order {3 4 2 5 1}
foreach s {1 2 3 4 5} { set xc($s) [expr {$pitch * [lsearch $order $s]}] }
set node {0 out n2 n3 n4 n5}

# vertical plan
set yN 0.0          ;# ring NMOS (w 5 x 2)
set yE -4.5         ;# enable twins (w 2)
set yTop -3.0       ;# p+ strap between them (vss)
set yLow -6.25      ;# p+ strap under the twins (vss), and the enb strap of stage 1
set yI -7.4         ;# node islands, Metal2 to TopMetal1
set yRB -8.0        ;# bleed resistor, lying along x
set Yb 4.3          ;# top edge of the isolation box
set yP 10.3         ;# ring PMOS (w 10 x 2)
set yR 15.8         ;# rail strap
set yS 21.3         ;# slave array (w 10 x 74, l 0.5)
set yT 27.55        ;# n+ tap row over the slaves

leaf_wells ring -22.75 -44.86 42.75 26.9 $Yb

# ring NMOS, enable twins and their straps
foreach s {1 2 3 4 5} {
    set x $xc($s)
    device mn$s sg13_lv_nmos $x $yN w 5 l 0.13 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
    device me$s sg13_lv_nmos [expr {$x + 0.255}] $yE w 2 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    # sources: NMOS down to the strap, twin up to it
    rect m1 [expr {$x - 0.64}] [expr {$yTop}] [expr {$x - 0.38}] -2.43
    rect m1 [expr {$x + 0.38}] [expr {$yTop}] [expr {$x + 0.64}] -2.43
    rect m1 [expr {$x + 0.38}] -3.57 [expr {$x + 0.64}] $yTop
    # gate pads of the NMOS joined and led left to the gate via
    rect m1 [expr {$x - 1.4}] 2.615 [expr {$x + 0.47}] 2.825
    # twin gate down to the lower strap
    rect m1 [expr {$x + 0.04}] [expr {$yLow}] [expr {$x + 0.47}] -5.615
}
ptap -3.2 25.6 $yTop
ptap -3.2 [expr {$xc(1) - 1.0}] $yLow
rect m1 [expr {$xc(1) - 0.6}] [expr {$yLow - 0.2}] 24.45 [expr {$yLow + 0.2}]

# ring PMOS
foreach s {1 2 3 4 5} {
    set x $xc($s)
    device mp$s sg13_lv_pmos $x $yP w 10 l 0.13 nf 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0
    rect m1 [expr {$x - 0.64}] 15.23 [expr {$x - 0.38}] [expr {$yR - 0.2}]
    rect m1 [expr {$x + 0.38}] 15.23 [expr {$x + 0.64}] [expr {$yR - 0.2}]
    rect m1 [expr {$x - 1.4}] 4.975 [expr {$x + 0.47}] 5.185
}
rect m1 -22.75 [expr {$yR - 0.2}] 42.75 [expr {$yR + 0.2}]

# each stage's node: a Metal2 strip 0.4 um wide at the tile centre from the twin's drain to the PMOS drain,
# down to the island that climbs to the MIMs' TopMetal1; the gate strip 1.2 um to its left
foreach s {1 2 3 4 5} {
    set x $xc($s)
    rect m2 [expr {$x - 0.2}] [expr {$yI - 0.2}] [expr {$x + 0.2}] 14.0
    foreach y {-1.5 0 1.5} { cvia $x $y }
    cvia $x $yE
    foreach y {7.0 10.3 13.6} { cvia $x $y }
    stack 2 5 $x $yI
    topvia $x $yI
    rect m6 [expr {$x - 1.29}] -14.04 [expr {$x + 1.29}] [expr {$yI + 0.65}]
    rect m2 [expr {$x - 1.4}] -1.2 [expr {$x - 1.0}] 8.2
    via 1 [expr {$x - 1.2}] 2.72
    via 1 [expr {$x - 1.2}] 5.08
}

# the stage wires: Metal3 tracks 0.3 um wide at 1.5 um pitch, the five node tracks between two
# vss tracks, so that each sees a neighbour 1.2 um away on both sides; each node's track is 11.5 um
# long whether its tiles are one or two places apart
set L 11.5
proc track_y {j} { return [expr {-1.0 + 1.5 * $j}] }
foreach s {1 2 3 4 5} {
    set next [expr {$s % 5 + 1}]
    set y [track_y $s]
    set xd $xc($s)
    set xg [expr {$xc($next) - 1.2}]
    set lo [expr {min($xd, $xg) - 0.15}]
    set hi [expr {max($xd, $xg) + 0.15}]
    if {$lo + $L > 20.3} { set lo [expr {$hi - $L}] }
    rect m3 $lo [expr {$y - 0.15}] [expr {$lo + $L}] [expr {$y + 0.15}]
    via 2 $xd $y
    via 2 $xg $y
}
foreach j {0 6} {
    set y [track_y $j]
    rect m3 -2.7 [expr {$y - 0.15}] 20.6 [expr {$y + 0.15}]
    via 2 -2.5 $y
}
rect m2 -2.7 $yLow -2.3 8.2
via 1 -2.5 $yTop
via 1 -2.5 $yLow

# the stage MIMs on one vss Metal5 plate, with the rail MIM CR below them
foreach s {1 2 3 4 5} {
    keep m6 {*}[device ct$s cap_cmim $xc($s) -10.1 w 2.58 l 2.58]
    if {$s > 1} { keep m6 {*}[device cd$s cap_cmim $xc($s) -13.015 w 3.3 l 2.05] }
}
keep m6 {*}[device cr cap_cmim 10.0 -31.95 w 25.82 l 25.82]
joined {
    rect m5 -3.51 -45.46 23.51 -8.21
    foreach x {2.5 7.5 12.5 17.5} {
        stack 2 5 $x -8.6
        rect m2 [expr {$x - 0.15}] -8.6 [expr {$x + 0.15}] $yLow
        via 1 $x $yLow
    }
}

# slave array: fingers 0, 1, 72 and 73 are dummies with gate, source and drain on vdd
set x0 [expr {10.0 - 37 * 0.88}]
device ms sg13_lv_pmos 10.0 $yS w 10 l 0.5 nf 74 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
for {set k 0} {$k <= 74} {incr k} {
    set x [expr {$x0 + 0.88 * $k}]
    if {$k % 2 == 1 && $k > 1 && $k < 73} {
        # drain: down to the rail strap
        rect m1 [expr {$x - 0.13}] [expr {$yR + 0.2}] [expr {$x + 0.13}] 16.4
    } else {
        foreach y {22.0 23.3 24.6} { cvia $x $y }
    }
}
set g2 [expr {$x0 + 0.88 * 2.5}]
set g71 [expr {$x0 + 0.88 * 71.5}]
rect m1 [expr {$g2 - 0.23}] 26.415 [expr {$g71 + 0.23}] 26.9
foreach x [list [expr {$x0 + 0.44}] [expr {$x0 + 1.32}] [expr {$x0 + 0.88 * 72.5}] [expr {$x0 + 0.88 * 73.5}]] {
    via 1 $x 26.62
}
rect m1 [expr {$x0 + 0.44 - 0.2}] 26.415 [expr {$x0 + 1.32 + 0.2}] 26.625
rect m1 [expr {$x0 + 0.88 * 72.5 - 0.2}] 26.415 [expr {$x0 + 0.88 * 73.5 + 0.2}] 26.625
ntap -22.9 42.9 $yT

# vdd plate over the slaves, open over drain column 5, where vp climbs from the gate strap to its pad
set xvp [expr {$x0 + 0.88 * 5}]
rect m2 -22.9 21.6 [expr {$xvp - 0.63}] $yT
rect m2 [expr {$xvp + 0.63}] 21.6 42.9 $yT
rect m2 [expr {$xvp - 0.63}] 21.6 [expr {$xvp + 0.63}] 26.18
via 1 $xvp 26.62
stack 2 5 $xvp 26.62
topvia $xvp 26.62
pad $xvp 26.62
foreach x {-20 -10 0 10 20 30 40} { via 1 $x $yT }

# vdd from the slaves' plate down the box ring's left side
set xv [expr {$wL + 0.395}]
rect m2 [expr {$xv - 0.2}] [expr {$wB + 1.0}] [expr {$xv + 0.2}] $yT
rect m2 [expr {$xv - 0.2}] 21.6 -22.9 $yT
foreach y [list [expr {$wB + 1.2}] -20 -8 0 3.5] { rect m1 [expr {$xv - 0.23}] [expr {$y - 0.2}] [expr {$xv + 0.23}] [expr {$y + 0.2}] ; via 1 $xv $y }

# enable inverter at the right end: en in, enb to the twin of stage 1
device men sg13_lv_nmos 24.5 $yN w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
device mep sg13_lv_pmos 24.5 $yP w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
rect m1 24.625 $yTop 24.885 -0.18
rect m1 24.625 [expr {$Yb + 0.1}] 24.885 9.87
rect m1 24.285 0.365 25.8 0.575
rect m1 24.285 10.915 25.8 11.125
rect m2 25.45 0.27 25.75 11.22
via 1 25.6 0.47
via 1 25.6 11.02
cvia 24.245 0.0
cvia 24.245 $yP
rect m2 24.095 [expr {$yLow - 0.2}] 24.395 $yP
via 1 24.245 $yLow

# bleed resistor along x under the lower strap: rail at its left end, vss at its right
device rb rppd 10.0 $yRB -rotate 90 w 1 l 38 bar 0
set lb [expr {10.0 - 19.28}]
set rb [expr {10.0 + 19.28}]
rect m2 [expr {$lb - 0.15}] -22.0 [expr {$lb + 0.15}] $yR
via 1 $lb $yR
rect m2 [expr {$lb - 0.3}] [expr {$yRB - 0.3}] [expr {$lb + 0.3}] [expr {$yRB + 0.3}]
rect m2 [expr {$rb - 0.3}] [expr {$yRB - 0.3}] 30.2 [expr {$yRB + 0.3}]
rect m1 29.8 [expr {$yRB - 0.25}] 30.2 [expr {$yRB + 0.25}]
via 1 30.0 $yRB
foreach x {-2.5 2.5 7.5 12.5 17.5} { rect m1 [expr {$x - 0.2}] -7.0 [expr {$x + 0.2}] $yLow }

# rail up to CR's TopMetal1
stack 2 5 $lb -22.0
topvia $lb -22.0
rect m6 [expr {$lb - 0.82}] -22.82 -2.0 -21.18
rect m6 -2.91 -44.86 22.91 -19.04

# TopMetal1 pads for the level above: en and vdd on via stacks, vss in the fill
stack 2 5 25.6 6.0
topvia 25.6 6.0
pad 25.6 6.0
stack 2 5 30.0 24.5
topvia 30.0 24.5
pad 30.0 24.5
fill_pad -24 -50
fill_pad 24 -50

# a vss TopMetal1 strip between CR and the stage plates, so that CR's top edge faces no gap
joined { rect m6 -8.0 -17.34 28.0 -15.7 }

# supply fill on Metal1 to TopMetal1 over the wells, joined to the vss plate on Metal5 and tied
# through the layers at the four corners
supply_fill $wL $wB $wR $wT [corner_ties $wL $wB $wR $wT]

# labels
foreach s {1 2 3 4 5} { pin [lindex $node $s] m2 $xc($s) -5.9 }
pin vdd m2 0 25.0
pin vss m1 0 $yTop
pin vsub m1 0 [expr {$wT + 1.15}]
pin en m2 25.6 6.0
pin vp m1 10.0 26.7
pin rail m1 0 $yR

finish bail_ring
