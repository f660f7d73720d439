package require tcltest 2
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench range_post.tcl]

test range-known-log {a known log picks band 1 and prints its ends and steps} -body {
    set output [exec tclsh [file join $here .. bench range_post.tcl] [file join $here cases range_log.txt]]
    list [regexp {band = 1\n} $output] [regexp {f_low_mhz = 450.0} $output] \
        [regexp {f_high_mhz = 1080.0} $output] [regexp -all {kvco_ghz_v = } $output] \
        [regexp {kvco_ghz_v = 1.300} $output]
} -result {1 1 1 6 1}

test range-broken-band {a band that stops at a point is left out and said so} -body {
    set output [exec tclsh [file join $here .. bench range_post.tcl] [file join $here cases range_log.txt]]
    regexp {band 3 does not oscillate} $output
} -result 1

test range-short-log {a log without all 28 points fails} -body {
    read_points [file join $here cases range_short.txt]
} -returnCodes error -match glob -result {*not 28*}

test range-missing-log {a missing log fails} -body {
    read_points [file join $here cases no_such_log.txt]
} -returnCodes error -match glob -result {*no log*}

test range-garbled-log {a garbled point line fails} -body {
    read_points [file join $here cases garbled.txt]
} -returnCodes error -match glob -result {*not 28*}
