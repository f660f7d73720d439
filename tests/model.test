package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. bench model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values other $expected {
        if {![near $value $other $tolerance]} {
            return 0
        }
    }
    return 1
}

# samples of a polynomial in (x - centre)
proc curve {coefficients centre xs} {
    set ys {}
    foreach x $xs {
        set y 0.0
        set index 0
        foreach coefficient $coefficients {
            set y [expr {$y + $coefficient * ($x - $centre) ** $index}]
            incr index
        }
        lappend ys $y
    }
    return $ys
}

# a first-order step from initial to final at start, sampled every step
proc lag_wave {initial final start tau step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        if {$time < $start} {
            lappend values $initial
        } else {
            lappend values [expr {$final + ($initial - $final) * exp(-($time - $start) / $tau)}]
        }
    }
    return [list $times $values]
}

proc clock_wave {period step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {0.6 - 0.6 * cos(2.0 * acos(-1) * $time / $period)}]
    }
    return [list $times $values]
}

set controls {0.3 0.4 0.5 0.6 0.7 0.8 0.9}

test fit-quadratic-known {a quadratic with known coefficients is fitted back to them} -body {
    set ys [curve {0.45 0.32 -0.11} 0.6 $controls]
    all_near [fit::polynomial $controls $ys 2 0.6] {0.45 0.32 -0.11} 1e-9
} -result 1

test fit-cubic-known {a cubic about another centre keeps the sign of every term} -body {
    set xs {0.20 0.27 0.33 0.41 0.48 0.55 0.62 0.70}
    set ys [curve {1.25e-9 -4.1e-9 6.3e-9 -2.2e-9} 0.45 $xs]
    all_near [fit::polynomial $xs $ys 3 0.45] {1.25e-9 -4.1e-9 6.3e-9 -2.2e-9} 1e-17
} -result 1

test fit-line-least-squares {a line through three points off it is the least-squares line} -body {
    all_near [fit::polynomial {0 1 2} {0.0 1.0 1.0} 1 0] {0.16666666666666666 0.5} 1e-12
} -result 1

test fit-order-free {the fit does not depend on the order of the points} -body {
    set ys [curve {0.45 0.32 -0.11} 0.6 $controls]
    all_near [fit::polynomial [lreverse $controls] [lreverse $ys] 2 0.6] {0.45 0.32 -0.11} 1e-9
} -result 1

test fit-evaluate {a fitted curve is evaluated about its centre} -body {
    near [fit::evaluate {1.0 2.0 3.0} 0.5 1.5] 6.0 1e-12
} -result 1

test fit-too-few {two points cannot fix a quadratic} -body {
    fit::polynomial {0.3 0.9} {0.4 0.6} 2 0.6
} -returnCodes error -match glob -result {*needs 3 points, got 2*}

test fit-unequal {unequal lists fail} -body {
    fit::polynomial {0.3 0.6 0.9} {0.4 0.6} 1 0.6
} -returnCodes error -match glob -result {*3 abscissae against 2 ordinates*}

test fit-repeated {three points at two abscissae cannot fix a quadratic} -body {
    fit::polynomial {0.3 0.3 0.9} {0.4 0.4 0.6} 2 0.6
} -returnCodes error -match glob -result {*singular*}

test fit-garbled {a value that is not a number fails} -body {
    fit::polynomial {0.3 0.6 0.9} {0.4 none 0.6} 1 0.6
} -returnCodes error -match glob -result {*'none', not a number*}

test fit-worst-both-orders {the worst relative error is found whichever point holds it} -body {
    set xs {0.3 0.6 0.9}
    list [near [fit::worst_relative {1.0} 0 $xs {1.0 0.98 1.0}] [expr {1/0.98 - 1}] 1e-12] \
        [near [fit::worst_relative {1.0} 0 $xs {0.98 1.0 0.99}] [expr {1/0.98 - 1}] 1e-12]
} -result {1 1}

test lag-falling {a falling first-order step gives its time constant} -body {
    lassign [lag_wave 0.9 0.6 20e-9 12e-9 0.05e-9 120e-9] times values
    near [fit::time_constant $times $values 20e-9 0.9 0.6] 12e-9 0.05e-9
} -result 1

test lag-rising {a rising step gives its time constant, not twice or half of it} -body {
    lassign [lag_wave 0.4 0.5 10e-9 5e-9 0.05e-9 80e-9] times values
    near [fit::time_constant $times $values 10e-9 0.4 0.5] 5e-9 0.05e-9
} -result 1

test lag-swapped-ends {ends given the wrong way round find no step} -body {
    lassign [lag_wave 0.4 0.5 10e-9 5e-9 0.05e-9 80e-9] times values
    fit::time_constant $times $values 10e-9 0.5 0.4
} -returnCodes error -match glob -result {*never passes*}

test lag-no-step {a step to its own level fails} -body {
    fit::time_constant {0 1 2} {0.5 0.5 0.5} 0 0.5 0.5
} -returnCodes error -match glob -result {*no time constant*}

test window-frequency-known {a 1.6 ns clock reads 625 MHz in a window} -body {
    lassign [clock_wave 1.6e-9 2e-12 40e-9] times values
    near [fit::window_frequency $times $values 0.6 10e-9 30e-9 3] 625e6 0.05e6
} -result 1

test window-frequency-short {a window with too few periods fails} -body {
    lassign [clock_wave 1.6e-9 2e-12 40e-9] times values
    fit::window_frequency $times $values 0.6 10e-9 13e-9 3
} -returnCodes error -match glob -result {*3 periods need 4*}

test settled-frequency-known {five periods after 55 ns of a 1.25 ns clock read 800 MHz} -body {
    lassign [clock_wave 1.25e-9 2e-12 66e-9] times values
    near [fit::settled_frequency $times $values 0.6 55e-9 5 3] 800e6 0.05e6
} -result 1

test settled-frequency-slow {a 2.35 ns clock has four periods before 66 ns, and they suffice} -body {
    lassign [clock_wave 2.35e-9 2e-12 66e-9] times values
    near [fit::settled_frequency $times $values 0.6 55e-9 5 3] [expr {1 / 2.35e-9}] 0.05e6
} -result 1

test settled-frequency-stopped {a record with two edges after 55 ns fails} -body {
    lassign [clock_wave 5e-9 2e-12 66e-9] times values
    fit::settled_frequency $times $values 0.6 55e-9 5 3
} -returnCodes error -match glob -result {*3 periods need 4*}

test error-both-ways {the error is relative to the transistors, above and below} -body {
    list [near [fit::error_pct 824.0 800.0] 3.0 1e-9] [near [fit::error_pct 776.0 800.0] 3.0 1e-9] \
        [near [fit::error_pct 800.0 824.0] 2.912621 1e-6]
} -result {1 1 1}

test error-not-positive {a frequency of zero fails} -body {
    fit::error_pct 800.0 0
} -returnCodes error -match glob -result {*positive*}

test staircase-known {three levels held for 50 ns after 10 ns, with 0.1 ns edges} -body {
    all_near [fit::staircase 10e-9 {0.3 0.6 0.9} 50e-9 0.1e-9] {0 0.3 60e-9 0.3 60.1e-9 0.6 110e-9 0.6 110.1e-9 0.9} 1e-15
} -result 1

test staircase-garbled {a level that is not a number fails} -body {
    fit::staircase 10e-9 {0.3 high} 50e-9 0.1e-9
} -returnCodes error -match glob -result {*not a number*}

test report-lines {each point prints its frequencies and its error, in the order given} -body {
    set lines {}
    rename ::puts ::puts_original
    proc ::puts {text} {
        lappend ::lines $text
    }
    set status [catch {model::report {{0 0.3} {3 0.9}} {400e6 1300e6} {412e6 1261e6}} message]
    rename ::puts {}
    rename ::puts_original ::puts
    list $status $lines
} -result {0 {{band 0 control 0.30 V: transistors 400.00 MHz, model 412.00 MHz} {f_err_pct = 3.000} {band 3 control 0.90 V: transistors 1300.00 MHz, model 1261.00 MHz} {f_err_pct = 3.000}}}

test report-missing {a point without a model frequency fails} -body {
    model::report {{0 0.3} {3 0.9}} {400e6 1300e6} {412e6}
} -returnCodes error -match glob -result {*2 points, 2 transistor and 1 model*}

test ring-grid-span {the ring's levels span every band's vdd - vp with the margin, whichever band holds the ends} -body {
    set grid [model::ring_grid [dict create 0 {0.35 0.50} 1 {0.40 0.62} 2 {0.33 0.55}]]
    list [llength $grid] [near [lindex $grid 0] 0.325 1e-12] [near [lindex $grid end] 0.625 1e-12]
} -result {8 1 1}

test ring-grid-empty {no V-to-I values fail} -body {
    model::ring_grid [dict create]
} -returnCodes error -match glob -result {*got 0*}

test ring-grid-garbled {a V-to-I value that is not a number fails} -body {
    model::ring_grid [dict create 0 {0.35 nan?}]
} -returnCodes error -match glob -result {*not a number*}

test plateaus-known {the end of each plateau of a staircase gives its level, in order} -body {
    set rows {}
    foreach time {0 10 19.999 20 29.999 30 40} value {0.0 0.3 0.3 0.5 0.5 0.2 0.2} {
        lappend rows [list $time $value]
    }
    all_near [model::plateaus $rows 1 10 10 5 3] {0.3 0.5 0.2} 1e-4
} -result 1

test plateaus-short {a record that ends before the last plateau fails} -body {
    model::plateaus {{0 0.3} {10 0.3} {20 0.5}} 1 0 10 5 3
} -returnCodes error -match glob -result {*outside the record*}

test card-names {each fitted coefficient lands on its own parameter} -body {
    set ::env(SIGNOFF_VDD) 1.08
    set vtoi [dict create tau 7e-9 curve [dict create 0 {0.44 0.09 -0.04 0.06} 1 {0.45 0.1 -0.05 0.07} \
        2 {0.46 0.11 -0.05 0.08} 3 {0.47 0.12 -0.06 0.09}]]
    set ring [dict create centre 0.49 coefficients [list [expr {log(6.5e8)}] 17.3 -80.0 600.0 -4000.0] supply_gain 0.32]
    set card [model::card $vtoi $ring]
    list [string match {*level1=0.45 slope1=0.1 curve1=-0.05 cubic1=0.07 *} $card] \
        [string match {*tau=7e-9 drive_mid=0.49 *} $card] \
        [regexp {frequency_mid=(\S+)} $card - middle] [near $middle 6.5e8 1] \
        [string match {* ring_slope=17.3 ring_curve=-80.0 ring_cubic=600.0 ring_quartic=-4000.0 supply_gain=0.32 supply_mid=1.08} $card]
} -result {1 1 1 1 1}

source [file join $here .. bench model_study.tcl]

# vctrl settling from 0.5 V toward final with a time constant, sampled every 10 ns for 4 us
proc lock_record {final tau} {
    set times {}
    set controls {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend controls [expr {$final + (0.5 - $final) * exp(-$time / $tau)}]
    }
    return [list $times $controls]
}

test study-row-lock {a lock from 0.5 V to 0.62 V with a 200 ns time constant is within 2 mV after 0.82 us} -body {
    lassign [lock_record 0.62 200e-9] times controls
    study::row 1 $times $controls
} -result {| 1 | 800 MHz | 0.6200 V | 0.81 us |}

test study-row-falling {a lock downward from 0.5 V is timed the same way} -body {
    lassign [lock_record 0.38 200e-9] times controls
    study::row 3 $times $controls
} -result {| 3 | 800 MHz | 0.3800 V | 0.81 us |}

test study-row-out-of-span {a loop that ends above 0.9 V has no lock} -body {
    lassign [lock_record 1.1 200e-9] times controls
    study::row 0 $times $controls
} -result {| 0 | 800 MHz | 1.100 V, outside 0.3 to 0.9 V | no lock |}

test study-row-slow {a loop still moving at the end of the record is said to be} -body {
    lassign [lock_record 0.7 3e-6] times controls
    string match {*still moving at 4.0 us |} [study::row 2 $times $controls]
} -result 1

set scratch [file join /tmp bail_model_test_[pid]]

test study-card-one {the single card under a folder is read with its supply} -body {
    set folder [file join $scratch one]
    file mkdir [file join $folder model tt]
    set handle [open [file join $folder model tt model_card.spice] w]
    puts $handle "* fitted at tt\n.model bail_vco_fit bail_vco level0=0.4 supply_mid=1.2"
    close $handle
    study::card $folder
} -cleanup {
    file delete -force $scratch
} -result {{.model bail_vco_fit bail_vco level0=0.4 supply_mid=1.2} 1.2}

test study-card-none {a folder without a card fails} -body {
    file mkdir [file join $scratch none]
    study::card [file join $scratch none]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*0 model cards*}

test study-card-garbled {a card without its supply fails} -body {
    set folder [file join $scratch garbled]
    file mkdir [file join $folder tt]
    set handle [open [file join $folder tt model_card.spice] w]
    puts $handle ".model bail_vco_fit bail_vco level0=0.4 supply_mid=high"
    close $handle
    study::card $folder
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*no supply*}
