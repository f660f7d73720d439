# time from enable to the first period within 5% of the settled one

source [file join [file dirname [info script]] measure.tcl]

# enable to a settled clock, and enable to vp within 3 mV of its final value
proc startup_time {path} {
    set rows [measure::read_table $path 8]
    set times [measure::column $rows 0]
    set clock [measure::column $rows 1]
    set enable [measure::column $rows 3]
    set half [expr {[measure::mean [measure::column $rows 5]] / 2.0}]
    set enabled [lindex [measure::crossings $times $enable $half rise] 0]
    if {$enabled eq ""} {
        error "startup: enable never rises in $path"
    }
    set edges [measure::crossings $times $clock $half rise]
    set clock_time [expr {[measure::settle_time $edges 0.05 8] - $enabled}]

    set control [measure::column $rows 7]
    set tail {}
    foreach time $times value $control {
        if {$time >= [lindex $times end] - 10e-9} {
            lappend tail $value
        }
    }
    set final [measure::mean $tail]
    set control_time [expr {[measure::last_excursion $times $control $final 3e-3] - $enabled}]
    return [list $clock_time $control_time]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set folder [lindex $::argv 0]
    if {[catch {
        foreach band {0 3} {
            foreach point {0.3 0.9} {
                lassign [startup_time [file join $folder startup_${band}_$point.txt]] clock_time control_time
                puts "band $band control $point"
                puts [format "t_osc_ns = %.2f" [expr {$clock_time * 1e9}]]
                puts [format "t_vp_ns = %.2f" [expr {$control_time * 1e9}]]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
