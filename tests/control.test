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

test from-stop {samples after the stop time are left out} -body {
    measure::from {0 1 2 3 4} {10 11 12 13 14} 1 3
} -result {{1 2 3} {11 12 13}}

test from-empty-span {a stop before the start leaves too few samples and fails} -body {
    measure::from {0 1 2 3 4} {10 11 12 13 14} 3 1
} -returnCodes error -match glob -result {*fewer than two samples*}

# a clock that runs while en is high, from a start time of its own in each enable:
# en is high from 2 to 100 ns, from 110 to 200 ns and from 230 ns on; the clock runs slow
# for its first slow_periods periods of 2.5 ns in each enable, then at 1.25 ns
proc reenable_table {path slow_periods} {
    set handle [open $path w]
    set vdd 1.2
    set starts {2e-9 110e-9 230e-9}
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 50e-12}]
        set enable [expr {($time >= 2e-9 && $time < 100e-9) || ($time >= 110e-9 && $time < 200e-9) || $time >= 230e-9 ? $vdd : 0.0}]
        set clock 0.0
        if {$enable > 0} {
            set start [lindex $starts [expr {$time >= 230e-9 ? 2 : ($time >= 110e-9 ? 1 : 0)}]]
            set slow [lindex $slow_periods [lsearch -exact $starts $start]]
            set elapsed [expr {$time - $start}]
            if {$elapsed < $slow * 2.5e-9} {
                set phase [expr {fmod($elapsed, 2.5e-9)}]
                set clock [expr {$phase < 1.25e-9 ? $vdd : 0.0}]
            } else {
                set phase [expr {fmod($elapsed - $slow * 2.5e-9, 1.25e-9)}]
                set clock [expr {$phase < 0.625e-9 ? $vdd : 0.0}]
            }
        }
        set vp [expr {$enable > 0 ? 0.6 : $vdd}]
        puts $handle "$time $clock $enable $vdd $vp"
    }
    close $handle
}

# settling ends with the first fast period, one 1.25 ns period after the slow ones
test startup-each-enable {each enable settles after its own slow periods, in order} -setup {
    source [file join $bench startup.tcl]
    set path [makeFile {} reenable.txt]
    reenable_table $path {4 0 8}
    set expected {11.25 1.25 21.25}
} -body {
    set wrong {}
    foreach which {0 1 2} expected $expected {
        lassign [startup_time $path $which] clock_time
        if {abs($clock_time * 1e9 - $expected) > 0.1} {
            lappend wrong [format "enable %d: %.2f ns, not %.2f" $which [expr {$clock_time * 1e9}] $expected]
        }
    }
    set wrong
} -cleanup {
    removeFile reenable.txt
} -result {}

test startup-each-enable-reversed {the slow enable is found wherever it lies} -setup {
    source [file join $bench startup.tcl]
    set path [makeFile {} reenable.txt]
    reenable_table $path {8 0 4}
    set expected {21.25 1.25 11.25}
} -body {
    set wrong {}
    foreach which {0 1 2} expected $expected {
        lassign [startup_time $path $which] clock_time
        if {abs($clock_time * 1e9 - $expected) > 0.1} {
            lappend wrong [format "enable %d: %.2f ns, not %.2f" $which [expr {$clock_time * 1e9}] $expected]
        }
    }
    set wrong
} -cleanup {
    removeFile reenable.txt
} -result {}

test startup-missing-enable {a fourth enable that the record does not hold fails} -setup {
    source [file join $bench startup.tcl]
    set path [makeFile {} reenable.txt]
    reenable_table $path {0 0 0}
} -body {
    startup_time $path 3
} -cleanup {
    removeFile reenable.txt
} -returnCodes error -match glob -result {*crossing 4 asked for, 3 found*}

# en falls from 1.2 to 0 V over 2 ns at 100 ns, and vp climbs 20 mV from the start of that fall;
# vp falls to its final 0.6 V at 20 ns and is within 3 mV of it from 19.4 ns, 17.4 ns after en rose
proc falling_table {path} {
    set handle [open $path w]
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 50e-12}]
        set enable [expr {$time < 2e-9 ? 0.0 : ($time < 100e-9 ? 1.2 : max(0.0, 1.2 * (1.0 - ($time - 100e-9) / 2e-9)))}]
        set clock [expr {$time > 2e-9 && fmod($time, 1.25e-9) < 0.625e-9 ? 1.2 : 0.0}]
        set vp [expr {$time < 20e-9 ? 0.6 + 0.1 * (20e-9 - $time) / 20e-9 : 0.6}]
        if {$time > 100e-9} {
            set vp [expr {$vp + 0.02 * min(1.0, ($time - 100e-9) / 2e-9)}]
        }
        puts $handle "$time $clock $enable 1.2 $vp"
    }
    close $handle
}

test startup-vp-before-en-half {vp lifting while en falls does not count against the settling} -setup {
    source [file join $bench startup.tcl]
    set path [makeFile {} falling.txt]
    falling_table $path
} -body {
    lassign [startup_time $path 0] - control_time
    format %.1f [expr {$control_time * 1e9}]
} -cleanup {
    removeFile falling.txt
} -result 17.4

test startup-short-table {a table with four columns is refused} -setup {
    source [file join $bench startup.tcl]
    set path [makeFile "0 0 0 1.2\n1e-9 0 0 1.2\n" short.txt]
} -body {
    startup_time $path 0
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*has 4 columns, not 5*}
