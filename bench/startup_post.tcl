# time from enable to the first period within 5% of the settled one

source [file join [file dirname [info script]] measure.tcl]

# enable number which (0 the first) to a settled clock, and to vp within 3 mV of its final value
proc startup_time {path {which 0}} {
    set rows [measure::read_table $path 8]
    set times [measure::column $rows 0]
    set clock [measure::column $rows 1]
    set enable [measure::column $rows 3]
    set half [expr {[measure::mean [measure::column $rows 5]] / 2.0}]
    set enabled [measure::pick [measure::crossings $times $enable $half rise] $which]
    set falls [llength [measure::crossings $times $enable $half fall]]
    if {$falls != $which} {
        error "startup: enable falls $falls times before rise [expr {$which + 1}] in $path, not $which"
    }
    set edges [measure::after [measure::crossings $times $clock $half rise] $enabled]
    set clock_time [expr {[measure::settle_time $edges 0.05 8] - $enabled}]

    lassign [measure::from $times [measure::column $rows 7] $enabled] control_times control
    lassign [measure::from $control_times $control [expr {[lindex $times end] - 10e-9}]] - tail
    set final [measure::mean $tail]
    set control_time [expr {[measure::last_excursion $control_times $control $final 3e-3] - $enabled}]
    return [list $clock_time $control_time]
}

proc report {path which label} {
    lassign [startup_time $path $which] clock_time control_time
    puts $label
    puts [format "t_osc_ns = %.2f" [expr {$clock_time * 1e9}]]
    puts [format "t_vp_ns = %.2f" [expr {$control_time * 1e9}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set folder [lindex $::argv 0]
    if {[catch {
        foreach band {0 3} {
            foreach point {0.3 0.9} {
                report [file join $folder startup_${band}_$point.txt] 0 "band $band control $point"
                foreach low {5 20} {
                    report [file join $folder reenable_${low}_${band}_$point.txt] 1 \
                        "band $band control $point, enabled again after $low ns low"
                }
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
