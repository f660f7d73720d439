package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench range.tcl]

proc captured {script} {
    set lines {}
    rename ::puts ::puts_original
    proc ::puts {args} {
        lappend ::captured_lines [lindex $args end]
    }
    set ::captured_lines {}
    set status [catch {uplevel 1 $script} result]
    rename ::puts {}
    rename ::puts_original ::puts
    if {$status} {
        error $result
    }
    return [list $result $::captured_lines]
}

set curves [dict create \
    0 {{0.3 480.0} {0.4 560.0} {0.5 640.0} {0.6 720.0} {0.7 800.0} {0.8 880.0} {0.9 1010.0}} \
    1 {{0.3 450.0} {0.4 550.0} {0.5 650.0} {0.6 750.0} {0.7 850.0} {0.8 950.0} {0.9 1080.0}} \
    2 {{0.3 560.0} {0.9 1280.0}}]

test range-report-band {the band with most margin is reported with its ends} -body {
    lassign [captured {range::report $curves}] band lines
    list $band [lindex $lines 0] [lindex $lines 2] [lindex $lines 3]
} -result {1 {band = 1} {f_low_mhz = 450.0} {f_high_mhz = 1080.0}}

test range-report-kvco {six Kvco steps in GHz/V, the last one steeper} -body {
    lassign [captured {range::report [dict create 1 [dict get $curves 1]]}] band lines
    lrange $lines 4 end
} -result {{kvco_ghz_v = 1.000} {kvco_ghz_v = 1.000} {kvco_ghz_v = 1.000} {kvco_ghz_v = 1.000} {kvco_ghz_v = 1.000} {kvco_ghz_v = 1.300}}

test range-report-margin {the margin is the worse end, in percent} -body {
    lassign [captured {range::report [dict create 1 [dict get $curves 1]]}] band lines
    lindex $lines 1
} -result {margin_pct = 8.00}

test range-report-order {the choice does not depend on the order of the bands} -body {
    set reversed [dict create 2 [dict get $curves 2] 1 [dict get $curves 1] 0 [dict get $curves 0]]
    lindex [captured {range::report $reversed}] 0
} -result 1

test range-report-empty {no curves fail} -body {
    captured {range::report [dict create]}
} -returnCodes error -match glob -result {*no band*}

# ends of bands 1 and 2 as at tt, -20 C: band 1 is held by its upper end and band 2 by its lower one
set middle [dict create 1 {{0.3 369.0} {0.9 1217.0}} 2 {{0.3 490.0} {0.9 1498.0}}]

test more-bands-none {neither outer band can beat bands limited toward them} -body {
    range::more_bands $middle 500.0 1000.0
} -result {}

test more-bands-low {band 1 held by its lower end needs band 0} -body {
    range::more_bands [dict create 1 {{0.3 480.0} {0.9 1400.0}} 2 {{0.3 560.0} {0.9 1600.0}}] 500.0 1000.0
} -result 0

test more-bands-high {band 2 held by its upper end needs band 3} -body {
    range::more_bands [dict create 1 {{0.3 300.0} {0.9 900.0}} 2 {{0.3 380.0} {0.9 1050.0}}] 500.0 1000.0
} -result 3

test more-bands-unordered {bands 1 and 2 out of order run both outer bands} -body {
    list [range::more_bands [dict create 1 {{0.3 490.0} {0.9 1498.0}} 2 {{0.3 369.0} {0.9 1217.0}}] 500.0 1000.0] \
        [range::more_bands [dict create 1 {{0.3 369.0} {0.9 1600.0}} 2 {{0.3 490.0} {0.9 1498.0}}] 500.0 1000.0]
} -result {{0 3} {0 3}}

test more-bands-missing {a missing band 2 runs both outer bands} -body {
    range::more_bands [dict create 1 {{0.3 369.0} {0.9 1217.0}}] 500.0 1000.0
} -result {0 3}

test more-bands-points-order {the points of a band may come in either order} -body {
    range::more_bands [dict create 1 {{0.9 1217.0} {0.3 369.0}} 2 {{0.9 1498.0} {0.3 490.0}}] 500.0 1000.0
} -result {}
