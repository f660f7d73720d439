# the aggressor's timeline in the jitter record: one segment of whole 20 ns drive periods for
# each delay, with a pulse train of its own shifted by that delay

namespace eval aggressor {
    variable period 20e-9
}

proc aggressor::whole_periods {length} {
    variable period
    if {![string is double -strict $length] || $length <= 0} {
        error "aggressor: a segment needs a positive length, not '$length'"
    }
    return [expr {int(ceil($length / $period - 1e-6))}]
}

# segments as {start delay opens count}: the drive starts at start, its window opens lead into the
# first segment and gap into each later one, after the latest delay, and lasts span
proc aggressor::plan {start delays lead gap span} {
    variable period
    if {[llength $delays] == 0} {
        error "aggressor: no delays to plan"
    }
    set latest [tcl::mathfunc::max {*}$delays]
    set segments {}
    set index 0
    foreach delay $delays {
        if {$delay < 0 || $delay >= $period} {
            error "aggressor: a delay must lie within one drive period, not $delay"
        }
        set wait [expr {$index == 0 ? $lead : $gap}]
        set count [whole_periods [expr {$wait + $latest + $span}]]
        lappend segments [list $start $delay [expr {$start + $wait + $latest}] $count]
        set start [expr {$start + $count * $period}]
        incr index
    }
    return $segments
}

# end of the last segment
proc aggressor::end {segments} {
    variable period
    lassign [lindex $segments end] start - - count
    return [expr {$start + $count * $period}]
}

# one ngspice pulse source for each segment, in series from drive_source to ground, so that one
# train is high at a time: vddio with 2 ns edges and 8 ns high, count pulses
proc aggressor::drive_lines {segments} {
    set lines {}
    set node drive_source
    set index 0
    foreach segment $segments {
        lassign $segment start delay - count
        set next [expr {$index == [llength $segments] - 1 ? 0 : "drive_$index"}]
        lappend lines [format "vdrive%d %s %s pulse(0 {vddio} %.6gn 2n 2n 8n 20n %d)" \
            $index $node $next [expr {($start + $delay) * 1e9}] $count]
        set node $next
        incr index
    }
    return $lines
}
