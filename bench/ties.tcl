# jitter under the three guard ring ties at every corner, and with one coupling path opened at a time
# usage: tclsh bench/ties.tcl signoff/bail.toml > build/ties.txt

set config [lindex $argv 0]
if {$config eq ""} {
    puts stderr "usage: tclsh bench/ties.tcl CONFIG"
    exit 2
}

# the bench's own records share these cores with whatever else runs
if {![info exists ::env(BAIL_JOBS)]} {
    set ::env(BAIL_JOBS) 3
}
set adopted 2
set names {0 clean 1 dirty 2 separate}
set figures {jitter_pp_ps jitter_floor_ps drift_ps line_vdd_vp_mv line_vdd_vss_mv line_vctrl_vss_mv
    bounce_vsub_vss_mv control_v pdn_resonance_mhz pdn_q}

# the worst value of each figure that one signoff sim run printed
proc jitter_run {config corner tie parameters control} {
    global figures
    set ::env(BAIL_TIE) $tie
    set ::env(BAIL_JITTER_PARAMETERS) $parameters
    set ::env(BAIL_CONTROL) $control
    set command "BAIL_TIE=$tie BAIL_JITTER_PARAMETERS=\"$parameters\" BAIL_CONTROL=$control signoff sim $config jitter --corner $corner"
    set status [catch {exec signoff sim $config jitter --corner $corner 2>@1} output]
    set log [file join build/signoff/bail.sim.jitter/spec/jitter $corner command.log]
    set worst [dict create]
    if {[file readable $log]} {
        set handle [open $log r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line - name value] && [string is double -strict $value]} {
                if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
                    dict set worst $name $value
                }
            }
        }
        close $handle
    }
    if {![dict exists $worst jitter_pp_ps]} {
        return [list "" "$command: failed: [lindex [split $output \n] end]"]
    }
    set words {}
    foreach name $figures {
        if {[dict exists $worst $name]} {
            lappend words "$name=[dict get $worst $name]"
        }
    }
    set found [expr {[dict exists $worst control_v] ? [dict get $worst control_v] : ""}]
    return [list $found "$command: [join $words { }]"]
}

# the 800 MHz search runs once for each corner, and its control voltage serves the other runs there
foreach corner {tt ss_cold ff_hot} {
    set control ""
    foreach tie [list $adopted 0 1] {
        lassign [jitter_run $config $corner $tie {} $control] found line
        if {$control eq ""} {
            set control $found
        }
        puts "$corner tie=[dict get $names $tie]: $line"
        flush stdout
    }
    dict set controls $corner $control
}

# one coupling path opened at a time, adopted tie, typical corner
foreach {label parameters} {
    "ring resistance 0" {ring_ohms 0}
    "ring resistance 1 kOhm" {ring_ohms 1000}
    "no well capacitance" {well_farads 0}
    "no substrate injection" {injection_ohms 1e9}
    "no bond wire inductance on vdd and vss" {pin_henries 1p}
} {
    lassign [jitter_run $config tt $adopted $parameters [dict get $controls tt]] - line
    puts "tt tie=[dict get $names $adopted], $label: $line"
    flush stdout
}
