# usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/bail_vtoi.tcl (make layout)
# y = 0 is the bottom edge of the NMOS diffusions; the PMOS diffusions hang from y = yP

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) bail_vtoi
load bail_vtoi

# vertical plan
set yVss -2.0       ;# p+ strap under the NMOS row (vss)
set yN 0.0          ;# NMOS diffusions stand on this line
set yT0 7.0         ;# lowest track of the channel
set step 0.65       ;# track pitch
set yP 54.0         ;# PMOS diffusions hang from this line
set yVdd 55.25      ;# n+ strap over the PMOS row (vdd)
set yB -23.0        ;# p+ strap under the resistors (vss)
set Yb 24.0         ;# top edge of the isolation box

# One Metal3 track for each net, bottom to top: nets that reach the resistors, then NMOS only, then
# both rows, then PMOS only, so that the risers from the resistors stay short.
set order {
    top tap3 tap2 tap1 vmx vm n1 cz ss sr ena dl1a endl dl2a boost boostb boosts boostbs
    tn tnx tnb d3x nbias
    nbb pbb vp g q1 r1 d1 e1 e2 vctrl en enb band1 band0 t1b t1 t2b t2 t3b t3 dl1b start startb dl2b endl2
    tp tpx tpb gx d1x stx bsx pbias
}
foreach net $order { set track($net) [expr {$yT0 + $step * [lsearch $order $net]}] }

# every signal rectangle on Metal2 to Metal4, by net, for the spacing check at the end
set wires {}
proc wire {layer net x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# a Metal2 riser from a via1 at x y to the net's track
proc low_riser {net x y} {
    global track span
    set t $track($net)
    cut via1 $x $y
    wire m2 $net [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$t + 0.15}]
    cut via2 $x $t
    lappend span($net) $x
}

# a via stack from Metal1 to Metal4 at x y, then a Metal4 riser to the net's track
proc high_riser {net x y} {
    global track span
    set t $track($net)
    cut via1 $x $y
    wire m2 $net [expr {$x - 0.105}] [expr {$y - 0.36}] [expr {$x + 0.105}] [expr {$y + 0.36}]
    cut via2 $x $y
    wire m3 $net [expr {$x - 0.105}] [expr {$y - 0.36}] [expr {$x + 0.105}] [expr {$y + 0.36}]
    cut via3 $x $y
    wire m4 $net [expr {$x - 0.105}] [expr {min($y, $t) - 0.36}] [expr {$x + 0.105}] [expr {max($y, $t) + 0.36}]
    cut via3 $x $t
    lappend span($net) $x
}

# A transistor of the kit's generator with its diffusion from x to x + width. Column k of its nf + 1
# source and drain columns is on net a when k is even and on b when odd. Supply columns run to the
# strap on the far side of the row; a column on a net written =name is left for the caller to join;
# every other column and the gate get a riser to their tracks.
# NMOS stand on yN with their gate contacts above, PMOS hang from yP with theirs below.
set gap 1.0
proc mos {type name x w l nf a b g} {
    global yN yP yVss yVdd
    set p [expr {$l + 0.38}]
    set width [expr {$nf * $p + 0.3}]
    set xc [expr {$x + $width / 2.0}]
    if {$type eq "n"} {
        set yc [expr {$yN + $w / 2.0}]
        device $name sg13_lv_nmos $xc $yc w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        set edge [expr {$yN + $w}]
        set dir 1
        set supply vss
        set pin [expr {$w >= 1 ? $edge - 0.3 : $yc}]
    } else {
        set yc [expr {$yP - $w / 2.0}]
        device $name sg13_lv_pmos $xc $yc w $w l $l nf $nf topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        set edge [expr {$yP - $w}]
        set dir -1
        set supply vdd
        set pin [expr {$edge + 0.3}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
        set net [expr {$k % 2 ? $b : $a}]
        if {$net eq $supply} {
            if {$type eq "n"} {
                rect m1 [expr {$xk - 0.13}] $yVss [expr {$xk + 0.13}] [expr {$yN + 0.1}]
            } else {
                rect m1 [expr {$xk - 0.13}] [expr {$yP - 0.1}] [expr {$xk + 0.13}] $yVdd
            }
        } elseif {[string index $net 0] eq "="} {
            continue
        } elseif {$type eq "n"} {
            low_riser $net $xk $pin
        } else {
            high_riser $net $xk $pin
        }
    }

    # gate: on its contact bar where the gate is long enough to clear the risers beside it, else led
    # sideways past the last column
    set yg [expr {$edge + 0.27 * $dir}]
    if {$l >= 0.5} {
        set xg [expr {$nf == 1 ? $xc : $xc + $p / 2.0}]
    } else {
        set xg [expr {$xc + $nf * $p / 2.0 + 0.65}]
        set y1 [expr {$edge + 0.12 * $dir}]
        set y2 [expr {$edge + 0.32 * $dir}]
        rect m1 $xc [expr {min($y1, $y2)}] [expr {$xg + 0.15}] [expr {max($y1, $y2)}]
    }
    set y1 [expr {$edge + 0.12 * $dir}]
    set y2 [expr {$edge + 0.42 * $dir}]
    rect m1 [expr {$xg - 0.15}] [expr {min($y1, $y2)}] [expr {$xg + 0.15}] [expr {max($y1, $y2)}]
    if {$type eq "n"} { low_riser $g $xg $yg } else { high_riser $g $xg $yg }
    return [expr {$x + $width}]
}

# a row of transistors from x, each a gap apart; returns the right edge
proc row {type x devices} {
    global gap
    foreach d $devices {
        set x [expr {[mos $type [lindex $d 0] $x {*}[lrange $d 1 end]] + $gap}]
    }
    return [expr {$x - $gap}]
}

# PMOS row: decode and start logic, bias and tail switches, the input pair, the loads, the second stage
# and its switches, then the pass device
set logic_p {
    {meip 2 0.13 1 enb vdd en}       {mebp 1 0.13 1 ena vdd enb}
    {md1pa 2 0.13 1 vdd d1x band1}   {md1pb 2 0.13 1 d1x t1b band0}   {md1ip 4 0.13 1 t1 vdd t1b}
    {md2ap 1 0.13 1 t2b vdd band1}   {md2bp 4 0.13 1 t2 vdd t2b}
    {md3pa 2 0.13 1 t3b vdd band1}   {md3pb 2 0.13 1 vdd t3b band0}   {md3ip 4 0.13 1 t3 vdd t3b}
    {mdl1ap 1 0.13 1 dl1b vdd dl1a}  {mdl1bp 1 0.13 1 endl vdd dl1b}
    {mstpa 2 0.13 1 vdd stx enb}     {mstpb 2 0.13 1 stx start endl}  {mstip 2 0.13 1 startb vdd start}
    {mdl2ap 1 0.13 1 dl2b vdd dl2a}  {mdl2bp 1 0.13 1 endl2 vdd dl2b}
    {mbspa 2 0.13 1 vdd bsx enb}     {mbspb 2 0.13 1 bsx boost endl2} {mbsip 2 0.13 1 boostb vdd boost}
}
set bias_p {
    {mtr1 1 1 1 gx vdd pbias}        {mtr2 1 1 1 vdd gx pbias}        {menr 2 0.13 1 gx g enb}
    {mtp1 1 1 1 tpx vdd pbias}       {menp 4 0.13 2 tpx tp enb}
    {mtpb1 1 1 1 tpb vdd pbb}        {mtpb2 1 1 1 vdd tpb pbb}        {mtpb3 1 1 1 tpb vdd pbb}
    {mbp 4 0.13 2 tpb tp boostbs}    {mq1 2 1 1 q1 vdd q1}            {mq2 2 1 1 vdd tp q1}
    {mbfn 1 1 1 vdd nbb pbias}       {mbdp 1 1 1 pbb vdd pbb}
}
# the input pairs in units of two fingers, common-centroid with the steering device (3 1 2 3 3 2 1 3)
set pair_p {}
set pair_n {}
foreach {unit k} {3 a 1 a 2 a 3 b 3 c 2 b 1 b 3 d} {
    set drain [dict get {1 e1 2 e2 3 r1} $unit]
    set gate [dict get {1 vctrl 2 top 3 vm} $unit]
    lappend pair_p [list mp$unit$k 10 0.5 2 tp $drain $gate]
    set drain [dict get {1 d1 2 n1 3 q1} $unit]
    lappend pair_n [list mn$unit$k 4 0.5 2 tn $drain $gate]
}
set stage_p {
    {ml1 8 0.2 1 d1 vdd d1}          {ml2 8 0.2 1 vdd n1 d1}          {moff1 1 0.13 1 n1 vdd en}
    {m2 10 0.2 12 vdd vp n1}         {moff2 2 0.13 10 vdd vp en}      {mswp 10 0.13 4 top vp startb}
}
set x [row p 0.0 $logic_p]
set x [row p [expr {$x + 1.5}] $bias_p]
set x [row p [expr {$x + 1.5}] $pair_p]
set x [row p [expr {$x + 1.5}] $stage_p]
# n1's preset switch 2 um on, so that its n1 riser clears the vm riser from RM1's head below. One
# finger, so that its top column joins the pass array's top strap beside it and no top riser runs
# down beside the n1 riser (18.6 fF between them cost the loop 2 degrees at ff_hot).
set xMPe [row p [expr {$x + 2.0}] {{mprp 8 0.13 1 n1 =top startb}}]
set xMP [expr {$xMPe - 0.15}]
# the pass array keeps the place that a two-finger mprp gave it: 0.51 um further left, the
# extraction joined top to sr
set xPR [expr {$xMPe + 0.51}]

# NMOS row under its partners
set logic_n {
    {mein 1 0.13 1 enb vss en}       {mebn 0.5 0.13 1 ena vss enb}
    {md1na 1 0.13 1 t1b vss band1}   {md1nb 1 0.13 1 vss t1b band0}   {md1in 2 0.13 1 t1 vss t1b}
    {md2an 0.5 0.13 1 t2b vss band1} {md2bn 2 0.13 1 t2 vss t2b}
    {md3na 2 0.13 1 t3b d3x band1}   {md3nb 2 0.13 1 d3x vss band0}   {md3in 2 0.13 1 t3 vss t3b}
    {mdl1r 1 0.13 1 dl1a vss enb}    {mdl1an 0.5 0.13 1 dl1b vss dl1a} {mdl1bn 0.5 0.13 1 endl vss dl1b}
    {mstna 1 0.13 1 start vss enb}   {mstnb 1 0.13 1 vss start endl}  {mstin 1 0.13 1 startb vss start}
    {mdl2r 2 0.13 1 dl2a vss enb}    {mdl2an 0.5 0.13 1 dl2b vss dl2a} {mdl2bn 0.5 0.13 1 endl2 vss dl2b}
    {mbsna 1 0.13 1 boost vss enb}   {mbsnb 1 0.13 1 vss boost endl2} {mbsin 1 0.13 1 boostb vss boost}
}
set switches {
    {mt1 4 0.13 8 vss tap1 t1}       {mt2 4 0.13 10 vss tap2 t2}      {mt3 4 0.13 12 vss tap3 t3}
}
set bias_n {
    {mtn1 0.5 1 1 tnx vss nbias}     {menn 4 0.13 1 tn tnx en}
    {mtnb1 0.5 1 1 tnb vss nbb}      {mtnb2 0.5 1 1 vss tnb nbb}      {mtnb3 0.5 1 1 tnb vss nbb}
    {mbn 4 0.13 1 tnb tn boosts}     {mr1 2 1 1 r1 vss r1}            {mr2 2 1 1 vss tn r1}
    {menm 4 0.13 1 vmx vss en}       {mbdn 0.5 1 1 vss nbb nbb}       {mbfp 0.5 1 1 vss pbb nbias}
}
set fold_n {
    {mf1 2 1 1 e1 vss e1}            {mf1o 2 1 1 vss n1 e1}
    {mf2 2 1 1 e2 vss e2}            {mf2o 2 1 1 vss d1 e2}
}
set stage_n {
    {moff3 1 0.13 1 g vss enb}       {mr 0.8 0.3 2 sr g g}
    {ms 0.8 0.3 15 ss vp g}          {mswn 5 0.13 4 top vp start}     {mprn 4 0.13 1 top n1 start}
}
set x [row n 0.0 $logic_n]
set x [row n [expr {$x + 1.5}] $switches]
set x [row n [expr {$x + 1.5}] $bias_n]
set x [row n [expr {$x + 1.5}] $pair_n]
set x [row n [expr {$x + 1.5}] $fold_n]
set xNR [row n [expr {$x + 1.5}] $stage_n]

# Pass device: one array of 60 fingers (10 x 0.5 um) at the ring's slave pitch, gates on top as there.
# Fingers 0, 1, 58 and 59 are dummies with gate, source and drain on vdd; the 56 in the middle are
# the four 140 um devices of the schematic, which LVS merges.
set xPass [expr {$xPR + 1.5}]
set pc [expr {$xPass + (60 * 0.88 + 0.3) / 2.0}]
device pass sg13_lv_pmos $pc [expr {$yP - 5.0}] w 10 l 0.5 nf 60 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
set x0 [expr {$pc - 30 * 0.88}]
set yTop [expr {$yP - 10.6}]
for {set k 0} {$k <= 60} {incr k} {
    set x [expr {$x0 + 0.88 * $k}]
    if {$k % 2 == 1 && $k > 1 && $k < 59} {
        rect m1 [expr {$x - 0.13}] [expr {$yTop - 0.2}] [expr {$x + 0.13}] [expr {$yP - 9.9}]
    } else {
        foreach y {49.7 51.0 52.3} { cvia $x $y }
    }
}
rect m1 [expr {$x0 + 0.88 * 3 - 0.13}] [expr {$yTop - 0.2}] [expr {$x0 + 0.88 * 57 + 0.13}] [expr {$yTop + 0.2}]
# mprp's top column (its right one) down on Metal2 and along the strap's line on Metal1
set yMP [expr {$yP - 8.0 + 0.3}]
cut via1 $xMP $yMP
wire m2 top [expr {$xMP - 0.105}] [expr {$yTop - 0.15}] [expr {$xMP + 0.105}] [expr {$yMP + 0.36}]
cut via1 $xMP $yTop
rect m1 [expr {$xMP - 0.2}] [expr {$yTop - 0.2}] [expr {$x0 + 0.88 * 3}] [expr {$yTop + 0.2}]
foreach k {12 30 48} { high_riser top [expr {$x0 + 0.88 * $k}] $yTop }
set g2 [expr {$x0 + 0.88 * 2.5}]
set g57 [expr {$x0 + 0.88 * 57.5}]
rect m1 [expr {$g2 - 0.23}] [expr {$yP + 0.115}] [expr {$g57 + 0.23}] [expr {$yP + 0.6}]
foreach j {0 1 58 59} { via 1 [expr {$x0 + 0.88 * ($j + 0.5)}] [expr {$yP + 0.32}] }
rect m1 [expr {$x0 + 0.44 - 0.2}] [expr {$yP + 0.115}] [expr {$x0 + 1.32 + 0.2}] [expr {$yP + 0.325}]
rect m1 [expr {$x0 + 0.88 * 58.5 - 0.2}] [expr {$yP + 0.115}] [expr {$x0 + 0.88 * 59.5 + 0.2}] [expr {$yP + 0.325}]
set xPE [expr {$x0 + 0.88 * 60 + 0.15}]

# vdd plate over the array, open over drain column 29, where the gate climbs from its strap
set xGate [expr {$x0 + 0.88 * 29}]
joined {
    rect m2 [expr {$x0 - 0.2}] 49.4 [expr {$xGate - 0.63}] $yVdd
    rect m2 [expr {$xGate + 0.63}] 49.4 [expr {$xPE + 0.05}] $yVdd
    rect m2 [expr {$xGate - 0.63}] 49.4 [expr {$xGate + 0.63}] [expr {$yP - 0.12}]
}

# supply straps
set xL -0.5
set xR [expr {$xPE + 0.5}]
ntap $xL $xR $yVdd
ptap $xL $xR $yVss
ptap $xL $xR $yB
rect m1 [expr {$xR - 0.4}] $yB $xR $yVss
foreach x [list [expr {$x0 + 5}] [expr {$x0 + 25}] [expr {$x0 + 45}]] { via 1 $x $yVdd }

# Resistors, lying along x in rows under the NMOS: the rsil string as one run (RS4 to the right,
# RS3 and RS2 back, RS1 to the right again) with a band tap at each turn or joint, then the rppd.
# A head's contact sits 0.2 um (rsil) or 0.28 um (rppd) beyond the body.
proc res {kind name x1 y w l} {
    set d [expr {$kind eq "rsil" ? 0.2 : 0.28}]
    device $name $kind [expr {$x1 + $l / 2.0}] $y -rotate 90 w $w l $l bar 0 guard 0 vias 0
    foreach x [list [expr {$x1 - $d}] [expr {$x1 + $l + $d}]] {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    return [list [expr {$x1 - $d}] [expr {$x1 + $l + $d}]]
}
set yR {-5.0 -9.0 -13.0 -17.0 -21.0}
lassign $yR y1 y2 y3 y4 y5
lassign [res rppd rdl1 -1.0 $y1 0.5 60] ena dl1a
lassign [res rsil rs1 61.0 $y1 1 80] tap1 vss1
lassign [res rppd rs 144.0 $y1 2 10] ss vss2
lassign [res rppd rz 157.0 $y1 1 3.5] n1 cz
lassign [res rsil rs2 61.0 $y2 1 63] tap1b tap2
lassign [res rsil rs3 125.0 $y2 1 49] tap2b tap3
lassign [res rppd rbs 0.0 $y2 0.5 27] boost boosts
lassign [res rppd rbbs 29.5 $y2 0.5 27] boostb boostbs
lassign [res rsil rs4 -2.0 $y3 1 176] top tap3b
lassign [res rppd rm1 -1.0 $y4 2 120] vdd1 vm
lassign [res rppd rr 149.0 $y4 0.5 19] sr vss3
lassign [res rppd rdl2 1.0 $y5 0.5 60] endl dl2a
lassign [res rppd rm2 63.0 $y5 2 106] vmb vmx
rect m1 $tap2 [expr {$y2 - 0.18}] $tap2b [expr {$y2 + 0.18}]
foreach {net x y} [list ena $ena $y1 dl1a $dl1a $y1 tap1 $tap1 $y1 ss $ss $y1 n1 $n1 $y1 cz $cz $y1 \
        tap1 $tap1b $y2 tap2 $tap2b $y2 tap3 $tap3 $y2 \
        boost $boost $y2 boosts $boosts $y2 boostb $boostb $y2 boostbs $boostbs $y2 top $top $y3 tap3 $tap3b $y3 vm $vm $y4 sr $sr $y4 \
        endl $endl $y5 dl2a $dl2a $y5 vm $vmb $y5 vmx $vmx $y5] {
    high_riser $net $x $y
}

# Magic gives each resistor body a node of its own that no terminal reaches. Coupled to the signal
# nets around it, these floating nodes made the whole VCO stop with "timestep too small" in three of
# seven runs of one range point at -20 C, so every body lies under a vss Metal1 sheet, with p+
# straps on vss between the rows, and sees vss alone. The sheet leaves a hole at every head that
# is not on vss.
set holes [list \
    $y1 1.35 [list $ena $dl1a $tap1 $ss $n1 $cz] [list $ena $cz] \
    $y2 0.85 [list $boost $boosts $boostb $boostbs $tap1b $tap2 $tap2b $tap3] [list $boost $tap3] \
    $y3 0.85 [list $top $tap3b] [list $top $tap3b] \
    $y4 1.35 [list $vdd1 $vm $sr] [list $vdd1 $vss3] \
    $y5 1.35 [list $endl $dl2a $vmb $vmx] [list $endl $vmx]]
foreach {y half heads ends} $holes {
    lassign $ends left right
    set x $left
    foreach h [lsort -real $heads] {
        set a [expr {$h - 0.55}]
        set b [expr {$h + 0.55}]
        if {$a > $x} { rect m1 $x [expr {$y - 2.0}] $a [expr {$y + 2.0}] }
        rect m1 [expr {max($a, $left)}] [expr {$y - 2.0}] [expr {min($b, $right)}] [expr {$y - $half}]
        rect m1 [expr {max($a, $left)}] [expr {$y + $half}] [expr {min($b, $right)}] [expr {$y + 2.0}]
        set x [expr {max($x, $b)}]
    }
    if {$x < $right} { rect m1 $x [expr {$y - 2.0}] $right [expr {$y + 2.0}] }
    if {$y != $y1} { ptap $xL $xR [expr {$y + 2.0}] }
}

# MIMs over the rows, each beside the nodes it serves: CC (cz over vp) and CD (vdd over vp) on one
# vp plate over the second stage, CDL1 and CDL2 (timer nodes over vss) over the start logic, CBS and
# CBBS (the boost switches' gates over vss) over the resistors. The
# generator stops at 30 um unless told otherwise; the kit's deck allows 5625 um2 a MIM (MIM.g).
proc mim {name x y size {height ""}} {
    if {$height eq ""} { set height $size }
    set extent [device $name cap_cmim $x $y w $size l $height wmax 75 lmax 75]
    keep {m5 m6} {*}$extent
    return $extent
}
lassign [mim cc 139.4 17.0 75] ccL ccB ccR ccT
lassign [mim cd 82.1 34.9 36] cdL cdB cdR cdT
mim cdl2 9.5 0.25 12.5
mim cdl1 26.5 -2.0 10
mim cbs 41.4 -12.35 14 21.9
mim cbbs 70.0 -10.0 18 17
rect m5 $cdR $cdB $ccL $cdT

# a via stack from a net's Metal3 track up to Metal5 at x, and on to TopMetal1 through a Metal5
# island off the MIMs' plates unless told to stop there; returns the track's y
proc track_up {net x {topmetal 1}} {
    global track span
    set t $track($net)
    cut via3 $x $t
    wire m3 $net [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
    wire m4 $net [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
    cut via4 $x $t
    if {$topmetal} { topvia $x $t }
    lappend span($net) $x
    return $t
}
# the timer and boost capacitors' plates from above or below, CZ's from its left side
foreach {net x ymim} {dl2a 9.5 5.0 dl1a 26.5 1.5 boosts 41.4 -4.0 boostbs 61.0 -4.0} {
    set t [track_up $net $x]
    rect m6 [expr {$x - 0.82}] [expr {min($t, $ymim) - 0.82}] [expr {$x + 0.82}] [expr {max($t, $ymim) + 0.82}]
}
set t [track_up cz 96.5]
rect m6 [expr {96.5 - 0.65}] [expr {$t - 0.82}] [expr {$ccL + 2.0}] [expr {$t + 0.82}]

# vp up into its plate
foreach x {111.96 131.5} { track_up vp $x 0 }

# vss up into the plates of the timer and boost MIMs, vdd from the n+ strap down onto CD's TopMetal1
foreach {x y} [list 9.5 $yVss 26.5 $yVss 41.4 -11.0 70.0 -11.0] { stack 1 4 $x $y ; cut via4 $x $y ; rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
stack 1 5 82.1 $yVdd
topvia 82.1 $yVdd
rect m6 81.28 [expr {$cdT - 2.0}] 82.92 [expr {$yVdd + 0.82}]

# TopMetal1 pads for the level above. en, band1, band0 and pbias take a via4 on a riser; vctrl
# and nbias run on along their tracks to a stack clear of the risers.
proc riser_pad {net x y} {
    wire m4 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via4 $x $y
    topvia $x $y
    pad $x $y
}
proc track_pad {net x} {
    global track span
    set t $track($net)
    wire m3 $net [expr {$x - 0.2}] [expr {$t - 0.2}] [expr {$x + 0.2}] [expr {$t + 0.2}]
    cut via3 $x $t
    riser_pad $net $x $t
    lappend span($net) $x
}
riser_pad en 1.31 30.0
riser_pad band1 10.36 41.0
riser_pad band0 15.79 35.5
riser_pad pbias 44.71 47.0
track_pad vctrl 40.0
track_pad nbias 52.0

# the pass gate up to a pad over CC, and vp through a Metal5 tab from its plate
via 1 $xGate [expr {$yP + 0.32}]
via 2 $xGate [expr {$yP + 0.32}]
rect m3 [expr {$xGate - 0.2}] [expr {$yP + 0.32}] [expr {$xGate + 0.2}] 58.2
stack 3 5 $xGate 58.2
topvia $xGate 58.2
pad $xGate 58.2
rect m5 153.69 [expr {$ccT - 0.5}] 154.31 58.2
topvia 154.0 58.2
pad 154.0 58.2

# vss at the right end of the NMOS row's strap, vdd in the fill
rect m1 [expr {$xR - 0.1}] [expr {$yVss - 0.2}] 181.2 [expr {$yVss + 0.2}]
stack 1 5 181.0 $yVss
topvia 181.0 $yVss
pad 181.0 $yVss
fill_pad 70 58
fill_pad 178 -28

# the tracks, each from its first riser to its last
foreach net $order {
    if {![info exists span($net)]} { error "no riser on track $net" }
    set y $track($net)
    set lo [expr {[tcl::mathfunc::min {*}$span($net)] - 0.25}]
    set hi [expr {[tcl::mathfunc::max {*}$span($net)] + 0.25}]
    wire m3 $net $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
}

leaf_wells vtoi -2.5 [expr {min($ccB - 0.2, $y5 - 1.2)}] $ccR $ccT $Yb

# vdd from the n+ strap down the box ring's left side, and to the top of RM1
set xv [expr {$wL + 0.395}]
rect m1 $xv [expr {$yVdd - 0.2}] [expr {$xL + 0.1}] [expr {$yVdd + 0.2}]
rect m2 [expr {$xv - 0.2}] [expr {$wB + 1.0}] [expr {$xv + 0.2}] [expr {$yVdd + 0.2}]
foreach y [list $yVdd [expr {$wB + 1.2}] -10.0 5.0 20.0] { via 1 $xv $y }
rect m1 $xv [expr {$y4 - 0.18}] $vdd1 [expr {$y4 + 0.18}]

# supply fill on Metal1 to TopMetal1 over the wells, on vdd: it joins the pass device's vdd plate on
# Metal2 and is tied through the layers above the n+ strap and on the box ring's lower side
set ties {}
foreach x {5 45 90 140 172} { lappend ties $x 59.5 }
set yTie [expr {2.0 * floor(($wB + 3.0) / 2.0) + 1.0}]
foreach x {5 50 95 135 175} { lappend ties $x $yTie }
supply_fill $wL $wB $wR $wT $ties
foreach {x y} $ties {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}
foreach x {5 50 95 135 175} { rect m1 [expr {$x - 0.5}] [expr {$wB + 0.31}] [expr {$x + 0.5}] $yTie }

# labels
pin vdd m1 1.0 $yVdd
pin vss m1 1.0 $yVss
pin vsub m1 1.0 [expr {$wT + 1.15}]
pin gate m1 $pc [expr {$yP + 0.35}]
foreach net {vp en band1 band0 vctrl pbias nbias} {
    pin $net m3 [expr {[tcl::mathfunc::min {*}$span($net)]}] $track($net)
}
# the string's top is no pin, but named for the headroom bench, which probes it
pin top m3 [expr {[tcl::mathfunc::min {*}$span(top)]}] $track(top)

# spacing of the signal wires on Metal2 to Metal4, which no general check here sees before LVS
set bad 0
foreach layer {m2 m3 m4} {
    set list [lsort -real -index 2 [lsearch -all -inline -index 0 $wires $layer]]
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $list $i] - net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $list $j] - other a1 b1 a2 b2
            if {$a1 >= $x2 + 0.21} break
            if {$other eq $net} continue
            if {$b1 < $y2 + 0.21 && $y1 < $b2 + 0.21} {
                puts "too close on $layer: $net ($x1 $y1 $x2 $y2) and $other ($a1 $b1 $a2 $b2)"
                incr bad
            }
        }
    }
}
if {$bad} { puts "$bad spacing faults" }

finish bail_vtoi
