package require tcltest 2
namespace import -force ::tcltest::*

set bench [file join [file dirname [file normalize [info script]]] .. bench]
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $bench measure.tcl]

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# a step of height in a flat signal, sampled every step from 0 to stop
proc step_wave {at height step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$time >= $at ? $height : 0.0}]
    }
    return [list $times $values]
}

test average-ramp {the mean of a ramp between two times between samples is its middle value} -body {
    set average [measure::average {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5]
    close_to $average 2.0 1e-12
} -result 1

test average-outside {an average that runs past the end of the record fails} -body {
    lassign [step_wave 3e-9 1e-3 1e-12 4.5e-9] times values
    measure::average $times $values 1e-9 5e-9
} -returnCodes error -match glob -result {*outside the record*}

test average-step-inside {a 1 mV step held for a quarter of the span averages to 0.25 mV} -body {
    lassign [step_wave 4e-9 1e-3 1e-12 5e-9] times values
    close_to [measure::average $times $values 1e-9 5e-9] 0.25e-3 1e-6
} -result 1

test average-reversed {a stop before its start fails} -body {
    measure::average {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {*stop after its start*}

test average-garbled {a table with a garbled line fails before any average} -body {
    measure::read_table [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*not numeric*}

test period-averages-known {one period carries a 1 mV step for half its length, the others none} -body {
    lassign [step_wave 2.5e-9 1e-3 1e-12 3e-9] times values
    set averages [measure::period_averages $times $values {0.0 1e-9 2e-9 3e-9}]
    list [close_to [lindex $averages 0] 0.0 1e-9] [close_to [lindex $averages 1] 0.0 1e-9] \
        [close_to [lindex $averages 2] 0.5e-3 1e-6] [llength $averages]
} -result {1 1 1 3}

test period-averages-sign {a negative step reads negative, not as a spread of the other sign} -body {
    lassign [step_wave 1e-9 -2e-3 1e-12 2e-9] times values
    set averages [measure::period_averages $times $values {0.0 1e-9 2e-9}]
    list [close_to [lindex $averages 0] 0.0 2e-6] [close_to [lindex $averages 1] -2e-3 2e-6]
} -result {1 1}

test period-averages-sine {a sine over whole periods averages to its offset, not to a factor of it} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 5000} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend times $time
        lappend values [expr {0.6 + 0.3 * sin(2.0 * acos(-1) * $time / 1.25e-9)}]
    }
    set averages [measure::period_averages $times $values {0.1e-9 1.35e-9 2.6e-9 3.85e-9}]
    list [close_to [lindex $averages 0] 0.6 1e-6] [close_to [measure::peak_to_peak $averages] 0.0 1e-6]
} -result {1 1}

test period-averages-one-edge {one edge has no period} -body {
    measure::period_averages {0 1 2} {0 1 2} {0.5}
} -returnCodes error -match glob -result {*two edges*}

test period-averages-backwards {edges that do not advance fail} -body {
    measure::period_averages {0 1 2} {0 1 2} {1.5 0.5}
} -returnCodes error -match glob -result {*do not advance*}

test drift-known {periods that fall by 1 ps from the first eight to the last eight drift 1 ps} -body {
    set periods [concat [lrepeat 8 1.2500e-9] [lrepeat 48 1.2495e-9] [lrepeat 8 1.2490e-9]]
    close_to [measure::drift $periods 8] 1e-12 1e-17
} -result 1

test drift-both-signs {a rise and a fall of equal size give the same magnitude} -body {
    set falling [concat [lrepeat 8 1.3e-9] [lrepeat 8 1.2e-9]]
    set rising [concat [lrepeat 8 1.2e-9] [lrepeat 8 1.3e-9]]
    list [close_to [measure::drift $falling 8] 0.1e-9 1e-15] [close_to [measure::drift $rising 8] 0.1e-9 1e-15]
} -result {1 1}

test drift-short {fewer than sixteen periods cannot give a drift over eight} -body {
    measure::drift [lrepeat 15 1.25e-9] 8
} -returnCodes error -match glob -result {*needs 16 periods*}

test pulses-runt {a 100 ps runt after the start is found among full pulses} -body {
    set times {0 1 1.01 2 2.01 2.5 2.51 2.6 2.61 5}
    set values {0 0 1 1 0 0 1 1 0 0}
    set widths [measure::pulses_after $times $values 0.5 1.8]
    list [llength $widths] [format %.3f [lindex [lsort -real $widths] 0]]
} -result {3 0.100}

test pulses-start {pulses that end before the start are left out} -body {
    set times {0 1 1.01 2 2.01 3 3.01 5}
    set values {0 0 1 1 0 0 1 1}
    measure::pulses_after $times $values 0.5 2.5
} -result {1.0}

test ends-low-yes {a clock that falls and stays at vss ends low} -body {
    measure::ends_low {0 1 1.01 2 2.01 5} {0 0 1.2 1.2 0 0} 0.6 0.12
} -result 1

test ends-low-high {a clock that stops high does not end low} -body {
    measure::ends_low {0 1 1.01 2 2.01 5} {1.2 1.2 0 0 1.2 1.2} 0.6 0.12
} -result 0

test ends-low-runt {a runt to 0.4 V after the last fall does not end low} -body {
    measure::ends_low {0 1 1.01 2 2.01 3 3.01 4 5} {0 0 1.2 1.2 0 0 0.4 0 0} 0.6 0.12
} -result 0

test ends-low-unequal {lists of unequal length fail} -body {
    measure::ends_low {0 1 2} {0 1} 0.6 0.12
} -returnCodes error -match glob -result {*two equal lists*}

source [file join $bench aggressor.tcl]

test aggressor-plan-known {four delays after a 290 ns start give segments of 140 ns and then 120 ns} -body {
    set segments [aggressor::plan 290e-9 {0 0.3125e-9 0.625e-9 0.9375e-9} 40e-9 20e-9 88e-9]
    set starts {}
    set opens {}
    set counts {}
    foreach segment $segments {
        lassign $segment start delay open count
        lappend starts [format %.1f [expr {$start * 1e9}]]
        lappend opens [format %.4f [expr {$open * 1e9}]]
        lappend counts $count
    }
    list $starts $opens $counts [format %.1f [expr {[aggressor::end $segments] * 1e9}]]
} -result {{290.0 430.0 550.0 670.0} {330.9375 450.9375 570.9375 690.9375} {7 6 6 6} 790.0}

test aggressor-plan-window-fits {every window ends before its own train does} -body {
    set late {}
    foreach delays {{0 0.3125e-9 0.625e-9 0.9375e-9} {0.9375e-9 0.625e-9 0.3125e-9 0}} {
        foreach segment [aggressor::plan 290e-9 $delays 40e-9 20e-9 88e-9] {
            lassign $segment start delay open count
            if {$open + 88e-9 > $start + $count * 20e-9} {
                lappend late $segment
            }
        }
    }
    set late
} -result {}

test aggressor-whole-periods-exact {a length of exactly six periods takes six, not seven} -body {
    list [aggressor::whole_periods 120e-9] [aggressor::whole_periods 120.5e-9]
} -result {6 7}

test aggressor-plan-empty {no delays fail} -body {
    aggressor::plan 290e-9 {} 40e-9 20e-9 88e-9
} -returnCodes error -match glob -result {*no delays*}

test aggressor-plan-late-delay {a delay of a whole drive period fails} -body {
    aggressor::plan 290e-9 {0 20e-9} 40e-9 20e-9 88e-9
} -returnCodes error -match glob -result {*within one drive period*}

test aggressor-drive-known {two segments give two trains in series, the second to ground} -body {
    aggressor::drive_lines [aggressor::plan 290e-9 {0 0.5e-9} 40e-9 20e-9 88e-9]
} -result {{vdrive0 drive_source drive_0 pulse(0 {vddio} 290n 2n 2n 8n 20n 7)} {vdrive1 drive_0 0 pulse(0 {vddio} 430.5n 2n 2n 8n 20n 6)}}

test aggressor-garbled-length {a segment length that is not a number fails} -body {
    aggressor::whole_periods none
} -returnCodes error -match glob -result {*positive length*}
