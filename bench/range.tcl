# picks the band that covers 500 MHz to 1 GHz and prints its ends and its Kvco steps
# the ends of every band are simulated first, then the inner points of the chosen band only

source [file join [file dirname [info script]] vco.tcl]

namespace eval range {
    variable ends {0.3 0.9}
    variable inner {0.4 0.5 0.6 0.7 0.8}
}

# frequency in MHz, or none where the clock stops or runs below what the record resolves
proc range::point {band control} {
    set parameters [list band_high [expr {$band / 2}] band_low [expr {$band % 2}]]
    if {[catch {vco::frequency fixture.spice $parameters 55e-9 85e-9 $control} frequency]} {
        if {[string match "measure: a frequency needs*" $frequency]} {
            puts "point $band $control none"
            return none
        }
        error $frequency
    }
    set megahertz [expr {$frequency / 1e6}]
    puts [format "point %d %.2f %.2f" $band $control $megahertz]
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

proc range::run {} {
    variable ends
    variable inner
    set curves [dict create]
    foreach band {0 1 2 3} {
        set points {}
        foreach control $ends {
            set frequency [point $band $control]
            if {$frequency eq "none"} {
                puts "band $band has a point with no frequency, so it is left out"
                set points {}
                break
            }
            lappend points [list $control $frequency]
        }
        if {[llength $points]} {
            dict set curves $band $points
        }
    }
    if {[dict size $curves] == 0} {
        error "range: no band runs at both ends of the control span"
    }
    set band [dict get [measure::choose_band $curves 500.0 1000.0] band]
    foreach control $inner {
        set frequency [point $band $control]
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
