package require tcltest 2
namespace import -force ::tcltest::*

set bench [file join [file dirname [file normalize [info script]]] .. bench]
source [file join $bench measure.tcl]

test pick-second {crossing number 1 is the second crossing, not the first} -body {
    measure::pick {2.0e-9 67.1e-9 120.0e-9} 1
} -result 67.1e-9

test pick-first {crossing number 0 is the first crossing} -body {
    measure::pick {2.0e-9 67.1e-9} 0
} -result 2.0e-9

test pick-missing {asking for a crossing that is not there fails} -body {
    measure::pick {2.0e-9} 1
} -returnCodes error -match glob -result {*crossing 2 asked for, 1 found*}

test pick-empty {no crossing at all fails} -body {
    measure::pick {} 0
} -returnCodes error -match glob -result {*1 asked for, 0 found*}

test pick-garbled {a crossing number that is not a whole number fails} -body {
    measure::pick {1.0 2.0} first
} -returnCodes error -match glob -result {*whole number*}

test from-known {samples from a start time on come back with their times} -body {
    measure::from {0 1 2 3 4} {10 11 12 13 14} 2
} -result {{2 3 4} {12 13 14}}

test from-late-start {a start after the record has too few samples and fails} -body {
    measure::from {0 1 2} {10 11 12} 2.5
} -returnCodes error -match glob -result {*fewer than two samples*}

test from-unequal {lists of unequal length fail} -body {
    measure::from {0 1 2} {10 11} 0
} -returnCodes error -match glob -result {*two equal lists*}

# a clock that starts at the first enable, stops while en is low and starts again at 1.25 ns
proc reenable_table {path} {
    set handle [open $path w]
    set vdd 1.2
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 50e-12}]
        set enable [expr {($time >= 2e-9 && $time < 100e-9) || $time >= 110e-9 ? $vdd : 0.0}]
        set clock 0.0
        if {$enable > 0} {
            set start [expr {$time >= 110e-9 ? 110e-9 : 2e-9}]
            set phase [expr {fmod($time - $start, 1.25e-9)}]
            set clock [expr {$phase < 0.625e-9 ? $vdd : 0.0}]
        }
        set vp [expr {$enable > 0 ? 0.6 : $vdd}]
        puts $handle "$time $clock $time $enable $time $vdd $time $vp"
    }
    close $handle
}

test startup-reenable {a clock that runs at once after the second enable settles within a period of it} -setup {
    source [file join $bench startup_post.tcl]
    set path [makeFile {} reenable.txt]
    reenable_table $path
} -body {
    lassign [startup_time $path 1] clock_time
    expr {$clock_time > 0 && $clock_time < 2.6e-9}
} -cleanup {
    removeFile reenable.txt
} -result 1

test startup-wrong-enable {the first enable of a record with a disable is refused} -setup {
    source [file join $bench startup_post.tcl]
    set path [makeFile {} reenable.txt]
    reenable_table $path
} -body {
    startup_time $path 0
} -cleanup {
    removeFile reenable.txt
} -returnCodes error -match glob -result {*enable falls 1 times*}
