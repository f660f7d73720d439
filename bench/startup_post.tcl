# time from enable to the first period within 5% of the settled one

source [file join [file dirname [info script]] measure.tcl]

proc startup_time {path} {
    set rows [measure::read_table $path 6]
    set times [measure::column $rows 0]
    set clock [measure::column $rows 1]
    set enable [measure::column $rows 3]
    set half [expr {[measure::mean [measure::column $rows 5]] / 2.0}]
    set enabled [lindex [measure::crossings $times $enable $half rise] 0]
    if {$enabled eq ""} {
        error "startup: enable never rises in $path"
    }
    set edges [measure::crossings $times $clock $half rise]
    return [expr {[measure::settle_time $edges 0.05 8] - $enabled}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set folder [lindex $::argv 0]
    if {[catch {
        foreach band {0 3} {
            foreach point {0.3 0.9} {
                set time [startup_time [file join $folder startup_${band}_$point.txt]]
                puts "band $band control $point"
                puts [format "t_osc_ns = %.2f" [expr {$time * 1e9}]]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
