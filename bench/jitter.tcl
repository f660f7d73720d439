# period jitter at 800 MHz with the pad drivers switching beside the VCO

source [file join [file dirname [info script]] vco.tcl]
source [file join [file dirname [info script]] aggressor.tcl]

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

# the pdn analysis and the two records simulated at once, each ngspice on one thread
set jobs [option BAIL_JOBS 3]

# two records: in each the VCO runs on its own from enable and the aggressor runs 40 ns before its
# first window. The first holds the quiet window, which opens at settle, and the first half of the
# delays after it; the second holds the other half from settle on, so the bench's longest run is
# about 550 ns and not the 790 ns of one record of all four. vctrl recovers from a kick at enable
# through the pin's 10 kOhm and 10 pF, so 200 ns keeps the quiet drift near 0.15 ps
set settle [option BAIL_SETTLE 200e-9]
set lead 40e-9
set gap 20e-9
set periods 64
set span [expr {1.1 * $periods / 800e6}]

set half [expr {([llength $delays] + 1) / 2}]
set aggressor_start [expr {$settle + $span + 2e-9}]
set records [list [list record_1 [aggressor::plan $aggressor_start [lrange $delays 0 $half-1] $lead $gap $span]]]
if {$half < [llength $delays]} {
    lappend records [list record_2 [aggressor::plan [expr {$settle + 2e-9}] [lrange $delays $half end] $lead $gap $span]]
}
set still {"vdrive drive_source 0 0"}

# jitter, drift and the one-period averages of the 64 periods from opens on
proc measure_window {times clock supply control pin substrate opens} {
    global periods
    set edges [measure::after [measure::crossings $times $clock [expr {[vco::setting VDD] / 2.0}] rise] $opens]
    if {[llength $edges] < $periods + 1} {
        error "jitter: [llength $edges] rising clk edges after [format %.3f [expr {$opens * 1e9}]] ns, $periods periods need [expr {$periods + 1}]"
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
    set control [vco::find_800 package.spice $base $still]
}
puts [format "control_v = %.4f" $control]
lappend base control $control

# impedance of the die's vdd to vss in its package, and the records
set decks [list [vco::deck pdn package.spice [concat $base {pdn_ac 1}] \
    "op\nac dec 100 1meg 3g\nlet impedance = mag(v(vdd) - v(vss))\nwrdata pdn.txt impedance" $still]]
foreach record $records {
    lassign $record name segments
    set stop [expr {[aggressor::end $segments] + 2e-9}]
    lappend decks [vco::deck $name package.spice $base \
        "tran 5p $stop\nwrdata $name.txt v(clk) v(vss) v(vdd) v(xvco.vp) v(vsub) v(vctrl)" [aggressor::drive_lines $segments]]
    puts [format "tie %d; %s: enable at 2 ns, aggressor from %.1f ns, first aggressor window %.0f ns after it, record to %.1f ns" \
        $tie $name [expr {[lindex $segments 0 0] * 1e9}] [expr {$lead * 1e9}] [expr {$stop * 1e9}]]
}
puts [format "quiet window from %.1f ns in record_1" [expr {$settle * 1e9}]]
vco::run_all $decks $jobs

set rows [measure::read_table [file join [vco::setting DIR] pdn.txt] 2]
lassign [measure::resonance [measure::column $rows 0] [measure::column $rows 1]] centre quality
puts [format "pdn_resonance_mhz = %.1f" [expr {$centre / 1e6}]]
puts [format "pdn_q = %.2f" $quality]

# the columns of a record as differences to the die's vss
proc read_record {name} {
    set rows [measure::read_table [file join [vco::setting DIR] $name.txt] 7]
    set columns [dict create]
    foreach row $rows {
        lassign $row time clk vss vdd vp vsub vctrl
        dict lappend columns times $time
        dict lappend columns clock [expr {$clk - $vss}]
        dict lappend columns supply [expr {$vdd - $vss}]
        dict lappend columns control [expr {$vdd - $vp}]
        dict lappend columns pin [expr {$vctrl - $vss}]
        dict lappend columns substrate [expr {$vsub - $vss}]
    }
    return $columns
}

proc window {columns opens} {
    return [measure_window [dict get $columns times] [dict get $columns clock] [dict get $columns supply] \
        [dict get $columns control] [dict get $columns pin] [dict get $columns substrate] $opens]
}

set index 0
foreach record $records {
    lassign $record name segments
    set columns [read_record $name]
    if {$name eq "record_1"} {
        set quiet [window $columns $settle]
        if {[dict get $quiet last] >= $aggressor_start} {
            error "jitter: the quiet window runs to [dict get $quiet last] s, past the aggressor's start"
        }
        puts [format "quiet window, aggressor still: 64 periods from %.3f to %.3f ns at %.2f MHz" \
            [expr {[dict get $quiet first] * 1e9}] [expr {[dict get $quiet last] * 1e9}] [expr {[dict get $quiet frequency] / 1e6}]]
        puts [format "jitter_floor_ps = %.3f" [expr {[dict get $quiet jitter] * 1e12}]]
        puts [format "drift_ps = %.3f" [expr {[dict get $quiet drift] * 1e12}]]
        report_lines $quiet
    }
    foreach segment $segments {
        lassign $segment start delay opens count
        set result [window $columns $opens]
        set ends [expr {$start + $count * 20e-9}]
        if {[dict get $result last] >= $ends} {
            error "jitter: window $index runs to [dict get $result last] s, past its train's end at $ends s"
        }
        puts [format "aggressor delay %.4f ns (%s): 64 periods from %.3f to %.3f ns at %.2f MHz" [expr {$delay * 1e9}] \
            $name [expr {[dict get $result first] * 1e9}] [expr {[dict get $result last] * 1e9}] [expr {[dict get $result frequency] / 1e6}]]
        puts [format "jitter_pp_ps = %.3f" [expr {[dict get $result jitter] * 1e12}]]
        report_lines $result
        incr index
    }
    unset columns
}
