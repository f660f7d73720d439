# picks the band that covers 500 MHz to 1 GHz and prints its ends and its Kvco steps
# the ends of bands 1 and 2 are simulated first, the outer bands where they could have more
# margin, then the inner points of the chosen band only

source [file join [file dirname [info script]] vco.tcl]

namespace eval range {
    variable ends {0.3 0.9}
    variable inner {0.4 0.5 0.6 0.7 0.8}
}

# frequency in MHz at each {band control} pair, or none where the clock stops or runs below
# what the record resolves; the points run side by side
proc range::points {pairs} {
    set parameter_lists {}
    foreach pair $pairs {
        lassign $pair band control
        lappend parameter_lists [list band_high [expr {$band / 2}] band_low [expr {$band % 2}] control $control]
    }
    set megahertz {}
    foreach pair $pairs result [vco::frequencies fixture.spice 55e-9 75e-9 $parameter_lists] {
        lassign $pair band control
        lassign $result state frequency
        if {$state ne "ok"} {
            puts "point $band $control none"
            lappend megahertz none
            continue
        }
        set value [expr {$frequency / 1e6}]
        puts [format "point %d %.2f %.2f" $band $control $value]
        lappend megahertz $value
    }
    return $megahertz
}

# the figures of the chosen band; curves is a dict band -> {control frequency} pairs
proc range::report {curves} {
    set chosen [measure::choose_band $curves 500.0 1000.0]
    set band [dict get $chosen band]
    puts "band = $band"
    puts [format "margin_pct = %.2f" [expr {100.0 * [dict get $chosen margin]}]]
    puts [format "f_low_mhz = %.1f" [dict get $chosen f_low]]
    puts [format "f_high_mhz = %.1f" [dict get $chosen f_high]]
    foreach slope [measure::kvco [dict get $curves $band]] {
        puts [format "kvco_ghz_v = %.3f" [expr {$slope / 1000.0}]]
    }
    return $band
}

# the outer bands still worth simulating once bands 1 and 2 are known; curves is a dict
# band -> {{control frequency} ...}. The current grows with the band, so each end's frequency
# does too: below a band whose upper end limits its margin, every band has less margin, and so
# has every band above one whose lower end limits it. Where bands 1 and 2 are missing or out of
# order, both outer bands run. A band left out can only lower the margin of the band chosen.
proc range::more_bands {curves low high} {
    if {![dict exists $curves 1] || ![dict exists $curves 2]} {
        return {0 3}
    }
    lassign [lsort -real -index 0 [dict get $curves 1]] first_low first_high
    lassign [lsort -real -index 0 [dict get $curves 2]] second_low second_high
    set f1_low [lindex $first_low 1]
    set f1_high [lindex $first_high 1]
    set f2_low [lindex $second_low 1]
    set f2_high [lindex $second_high 1]
    if {$f2_low <= $f1_low || $f2_high <= $f1_high} {
        return {0 3}
    }
    set more {}
    if {double($low) / $f1_low < double($f1_high) / $high} {
        lappend more 0
    }
    if {double($f2_high) / $high < double($low) / $f2_low} {
        lappend more 3
    }
    return $more
}

# both ends of the given bands, side by side; a band with a point that has no frequency is left out
proc range::ends_of {bands curves} {
    variable ends
    set pairs {}
    foreach band $bands {
        foreach control $ends {
            lappend pairs [list $band $control]
        }
    }
    foreach {low high} [points $pairs] band $bands {
        if {$low eq "none" || $high eq "none"} {
            puts "band $band has a point with no frequency, so it is left out"
            continue
        }
        dict set curves $band [list [list [lindex $ends 0] $low] [list [lindex $ends 1] $high]]
    }
    return $curves
}

proc range::run {} {
    variable inner
    set curves [ends_of {1 2} [dict create]]
    set more [more_bands $curves 500.0 1000.0]
    puts "outer bands simulated: [expr {[llength $more] ? $more : {none}}]"
    if {[llength $more]} {
        set curves [ends_of $more $curves]
    }
    if {[dict size $curves] == 0} {
        error "range: no band runs at both ends of the control span"
    }

    set band [dict get [measure::choose_band $curves 500.0 1000.0] band]
    set pairs {}
    foreach control $inner {
        lappend pairs [list $band $control]
    }
    foreach control $inner frequency [points $pairs] {
        if {$frequency eq "none"} {
            error "range: band $band stops at $control V inside its span"
        }
        dict lappend curves $band [list $control $frequency]
    }
    report [dict create $band [dict get $curves $band]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    range::run
}
