# picks the band that covers 500 MHz to 1 GHz and prints its figures

source [file join [file dirname [info script]] measure.tcl]

proc read_points {path} {
    if {![file readable $path]} {
        error "range: no log at $path"
    }
    set handle [open $path r]
    set curves [dict create]
    set broken {}
    set count 0
    foreach line [split [read $handle] \n] {
        if {![regexp {^point\s} $line]} {
            continue
        }
        if {[llength $line] != 5} {
            close $handle
            error "range: unreadable line: $line"
        }
        lassign $line - high low control frequency
        set band [expr {2 * $high + $low}]
        incr count
        if {$frequency eq "none"} {
            lappend broken $band
            continue
        }
        if {![string is double -strict $frequency] || ![string is double -strict $control]} {
            close $handle
            error "range: unreadable line: $line"
        }
        dict lappend curves $band [list $control $frequency]
    }
    close $handle
    if {$count != 28} {
        error "range: $count points in $path, not 28"
    }
    return [list $curves [lsort -unique $broken]]
}

proc report {path} {
    lassign [read_points $path] curves broken
    foreach band $broken {
        puts "band $band does not oscillate at every point, so it is left out"
        dict unset curves $band
    }
    if {[dict size $curves] == 0} {
        error "range: no band oscillates at every point"
    }
    set chosen [measure::choose_band $curves 500.0 1000.0]
    set band [dict get $chosen band]
    puts "band = $band"
    puts [format "margin_pct = %.2f" [expr {100.0 * [dict get $chosen margin]}]]
    puts [format "f_low_mhz = %.1f" [dict get $chosen f_low]]
    puts [format "f_high_mhz = %.1f" [dict get $chosen f_high]]
    foreach slope [measure::kvco [dict get $curves $band]] {
        puts [format "kvco_ghz_v = %.3f" [expr {$slope / 1000.0}]]
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[catch {report [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
