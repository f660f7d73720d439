# period jitter at 800 MHz with the pad drivers switching beside the VCO

source [file join [file dirname [info script]] vco.tcl]

proc option {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# guard ring tie: 0 to vss, 1 to the aggressor's ground, 2 to a pin of its own (adopted)
set tie [option BAIL_TIE 2]

# aggressor delays spread over one 1.25 ns ring period, since the 50 MHz aggressor is
# exactly 16 ring periods and would otherwise meet the ring at one phase only
set delays [option BAIL_DELAYS {0 0.3125e-9 0.625e-9 0.9375e-9}]

# extra bench parameters, such as ring_ohms 0, for the runs that open one path at a time
set extra [option BAIL_JITTER_PARAMETERS {}]

# records simulated at once, each ngspice on one thread
set jobs [option BAIL_JOBS 6]

# the VCO runs on its own until settle, then the aggressor runs 40 ns before the window;
# vctrl recovers from a kick at enable through the pin's 10 kOhm and 10 pF, so 160 ns keeps the quiet drift near 0.15 ps
set settle [option BAIL_SETTLE 160e-9]
set lead 40e-9
set periods 64
set window [expr {$settle + $lead + [tcl::mathfunc::max {*}$delays]}]
set stop [expr {$window + 1.1 * $periods / 800e6 + 2e-9}]

# decks run side by side in the run folder; any error in a log fails the bench
proc simulate_all {decks jobs} {
    global running finished
    set here [pwd]
    cd [vco::setting DIR]
    set waiting $decks
    set running 0
    set finished {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set deck [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set channel [open |[list ngspice -b [file tail $deck] < /dev/null 2>@1] r]
            fconfigure $channel -blocking 0
            set ::text($channel) ""
            fileevent $channel readable [list collect $channel $deck]
            incr running
        }
        vwait running
    }
    cd $here
    foreach {deck status text} $finished {
        set handle [open [file rootname $deck].log w]
        puts -nonewline $handle $text
        close $handle
        if {$status ne ""} {
            error "jitter: ngspice failed on $deck: $status"
        }
        foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^Warning from checkvalid}} {
            if {[regexp $pattern $text line]} {
                error "jitter: ngspice reported '$line' in [file rootname $deck].log"
            }
        }
    }
}

proc collect {channel deck} {
    append ::text($channel) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status ""
        if {[catch {close $channel} message]} {
            set status $message
        }
        lappend ::finished $deck $status $::text($channel)
        unset ::text($channel)
        incr ::running -1
    }
}

# a record's deck, from enable through the window
proc record_deck {name parameters} {
    global stop
    return [vco::deck $name package.spice $parameters \
        "tran 5p $stop\nwrdata $name.txt v(clk) v(vss) v(vdd) v(xvco.vp) v(vsub) v(vctrl)"]
}

# jitter, drift and the one-period averages of a record's 64 periods
proc measure_record {name} {
    global window periods
    set rows [measure::read_table [file join [vco::setting DIR] $name.txt] 7]
    set times [measure::column $rows 0]
    set clock {}
    set supply {}
    set control {}
    set substrate {}
    set pin {}
    foreach row $rows {
        lassign $row - clk vss vdd vp vsub vctrl
        lappend clock [expr {$clk - $vss}]
        lappend supply [expr {$vdd - $vss}]
        lappend control [expr {$vdd - $vp}]
        lappend substrate [expr {$vsub - $vss}]
        lappend pin [expr {$vctrl - $vss}]
    }
    set edges [measure::after [measure::crossings $times $clock [expr {[vco::setting VDD] / 2.0}] rise] $window]
    if {[llength $edges] < $periods + 1} {
        error "jitter: $name has [llength $edges] rising clk edges after the window opens, $periods periods need [expr {$periods + 1}]"
    }
    set edges [lrange $edges 0 $periods]
    set period_list [measure::periods $edges]
    set result [dict create \
        first [lindex $edges 0] last [lindex $edges end] \
        frequency [measure::frequency $edges] \
        jitter [measure::peak_to_peak $period_list] \
        drift [measure::drift $period_list 8]]
    foreach key {vdd_vp vdd_vss vctrl_vss} wave [list $control $supply $pin] {
        dict set result $key [measure::peak_to_peak [measure::period_averages $times $wave $edges]]
    }
    set kept {}
    foreach time $times value $substrate {
        if {$time >= [lindex $edges 0] && $time <= [lindex $edges end]} {
            lappend kept $value
        }
    }
    dict set result vsub_vss [measure::peak_to_peak $kept]
    return $result
}

proc report_lines {result} {
    puts [format "line_vdd_vp_mv = %.4f" [expr {[dict get $result vdd_vp] * 1e3}]]
    puts [format "line_vdd_vss_mv = %.4f" [expr {[dict get $result vdd_vss] * 1e3}]]
    puts [format "line_vctrl_vss_mv = %.4f" [expr {[dict get $result vctrl_vss] * 1e3}]]
    puts [format "bounce_vsub_vss_mv = %.3f" [expr {[dict get $result vsub_vss] * 1e3}]]
}

# 800 MHz point, aggressor held still, measured after start-up
set base [concat [list tie $tie band_high 0 band_low 1] $extra]
if {[info exists ::env(BAIL_CONTROL)] && $::env(BAIL_CONTROL) ne ""} {
    set control $::env(BAIL_CONTROL)
    puts [format "control %.4f V taken from BAIL_CONTROL, no search" $control]
} else {
    set control [vco::find_800 package.spice $base]
}
puts [format "control_v = %.4f" $control]
lappend base control $control aggressor_start $settle

# impedance of the die's vdd to vss in its package, the quiet record and one record for each delay
set decks [list [vco::deck pdn package.spice [concat $base {pdn_ac 1}] \
    "op\nac dec 100 1meg 3g\nlet impedance = mag(v(vdd) - v(vss))\nwrdata pdn.txt impedance"]]
lappend decks [record_deck quiet [concat $base {aggressor_on 0}]]
set index 0
foreach delay $delays {
    lappend decks [record_deck aggressor_$index [concat $base [list aggressor_on 1 aggressor_delay $delay]]]
    incr index
}
puts [format "tie %d; enable at 2 ns, VCO settles to %.1f ns, aggressor from %.1f ns, window from %.1f ns (aggressor on for at least %.0f ns), record to %.1f ns" \
    $tie [expr {$settle * 1e9}] [expr {$settle * 1e9}] [expr {$window * 1e9}] [expr {$lead * 1e9}] [expr {$stop * 1e9}]]
simulate_all $decks $jobs

set rows [measure::read_table [file join [vco::setting DIR] pdn.txt] 2]
lassign [measure::resonance [measure::column $rows 0] [measure::column $rows 1]] centre quality
puts [format "pdn_resonance_mhz = %.1f" [expr {$centre / 1e6}]]
puts [format "pdn_q = %.2f" $quality]

set quiet [measure_record quiet]
puts [format "quiet record, aggressor still: 64 periods from %.3f to %.3f ns at %.2f MHz" \
    [expr {[dict get $quiet first] * 1e9}] [expr {[dict get $quiet last] * 1e9}] [expr {[dict get $quiet frequency] / 1e6}]]
puts [format "jitter_floor_ps = %.3f" [expr {[dict get $quiet jitter] * 1e12}]]
puts [format "drift_ps = %.3f" [expr {[dict get $quiet drift] * 1e12}]]
report_lines $quiet

set index 0
foreach delay $delays {
    set result [measure_record aggressor_$index]
    puts [format "aggressor delay %.4f ns: 64 periods from %.3f to %.3f ns at %.2f MHz" [expr {$delay * 1e9}] \
        [expr {[dict get $result first] * 1e9}] [expr {[dict get $result last] * 1e9}] [expr {[dict get $result frequency] / 1e6}]]
    puts [format "jitter_pp_ps = %.3f" [expr {[dict get $result jitter] * 1e12}]]
    report_lines $result
    incr index
}
