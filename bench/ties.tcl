# jitter under the three guard ring ties at every corner, and with one coupling path opened at a time
# usage: tclsh bench/ties.tcl signoff/bail.toml > build/ties.txt
# The corners run side by side, each in its own folder under build/ties; a corner runs its adopted
# tie first, whose 800 MHz search gives the control voltage of the other runs there.

set config [lindex $argv 0]
if {$config eq ""} {
    puts stderr "usage: tclsh bench/ties.tcl CONFIG"
    exit 2
}

# each record's decks share the cores with the other lanes
if {![info exists ::env(BAIL_JOBS)]} {
    set ::env(BAIL_JOBS) 2
}
set adopted 2
set names {0 clean 1 dirty 2 separate}
set figures {jitter_pp_ps jitter_floor_ps drift_ps line_vdd_vp_mv line_vdd_vss_mv line_vctrl_vss_mv
    bounce_vsub_vss_mv control_v pdn_resonance_mhz pdn_q}
set paths {
    "ring resistance 0" {ring_ohms 0}
    "ring resistance 1 kOhm" {ring_ohms 1000}
    "no well capacitance" {well_farads 0}
    "no substrate injection" {injection_ohms 1e9}
    "no bond wire inductance on vdd and vss" {pin_henries 1p}
}

# the worst value of each figure that one signoff sim run printed
proc jitter_run {config corner tie parameters control out} {
    global figures
    set ::env(BAIL_TIE) $tie
    set ::env(BAIL_JITTER_PARAMETERS) $parameters
    set ::env(BAIL_CONTROL) $control
    set command "BAIL_TIE=$tie BAIL_JITTER_PARAMETERS=\"$parameters\" BAIL_CONTROL=$control signoff sim $config jitter --corner $corner"
    file delete -force $out
    set status [catch {exec signoff sim $config jitter --corner $corner --out $out 2>@1} output]
    set log [file join $out spec jitter $corner command.log]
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

# one lane: the three ties at a corner, or one opened path at tt on a known control
if {[lindex $argv 1] eq "--corner"} {
    set corner [lindex $argv 2]
    set control ""
    foreach tie [list $adopted 0 1] {
        lassign [jitter_run $config $corner $tie {} $control build/ties/${corner}_$tie] found line
        if {$control eq ""} {
            set control $found
        }
        puts "$corner tie=[dict get $names $tie]: $line"
    }
    puts "control $control"
    exit 0
}
if {[lindex $argv 1] eq "--path"} {
    lassign [lrange $argv 2 3] index control
    lassign [lrange $paths [expr {2 * $index}] [expr {2 * $index + 1}]] label parameters
    lassign [jitter_run $config tt $adopted $parameters $control build/ties/path_$index] - line
    puts "tt tie=[dict get $names $adopted], $label: $line"
    exit 0
}

# lanes side by side; each prints its lines when it ends
proc lanes {arguments} {
    global config
    set channels {}
    foreach extra $arguments {
        lappend channels [open |[list [info nameofexecutable] [info script] $config {*}$extra 2>@1] r]
    }
    set lines {}
    foreach channel $channels {
        lappend lines {*}[split [string trimright [read $channel] \n] \n]
        if {[catch {close $channel} message]} {
            puts "lane failed: $message"
        }
    }
    return $lines
}

file mkdir build/ties
set controls [dict create]
foreach line [lanes {{--corner tt} {--corner ss_cold} {--corner ff_hot}}] {
    if {[regexp {^control (\S*)$} $line - control]} {
        lappend found $control
        continue
    }
    puts $line
}
flush stdout
set tt_control [lindex $found 0]
if {$tt_control eq ""} {
    puts "the opened paths are not run: the 800 MHz search at tt gave no control"
    exit 1
}

set jobs {}
for {set index 0} {$index < [llength $paths] / 2} {incr index} {
    lappend jobs [list --path $index $tt_control]
}
foreach line [lanes $jobs] {
    puts $line
}
