# jitter under the three guard ring ties at every corner, and with one coupling path opened at a time
# usage: tclsh bench/ties.tcl signoff/bail.toml > build/ties.txt

set config [lindex $argv 0]
if {$config eq ""} {
    puts stderr "usage: tclsh bench/ties.tcl CONFIG"
    exit 2
}

# the worst value of each figure that one signoff sim run printed
proc jitter_run {config corner tie parameters} {
    set ::env(BAIL_TIE) $tie
    set ::env(BAIL_JITTER_PARAMETERS) $parameters
    set status [catch {exec signoff sim $config jitter --corner $corner 2>@1} output]
    set folder build/signoff/bail.sim.jitter/spec/jitter/$corner
    set log [file join $folder command.log]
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
        return "failed: [lindex [split $output \n] end]"
    }
    set words {}
    foreach name {jitter_pp_ps jitter_floor_ps bounce_vdd_vss_mv bounce_vdd_vp_mv bounce_vsub_vss_mv pdn_resonance_mhz pdn_q} {
        if {[dict exists $worst $name]} {
            lappend words "$name=[dict get $worst $name]"
        }
    }
    return [join $words " "]
}

set names {0 clean 1 dirty 2 separate}
foreach corner {tt ss_cold ff_hot} {
    foreach tie {0 1 2} {
        puts "$corner tie=[dict get $names $tie]: [jitter_run $config $corner $tie {}]"
        flush stdout
    }
}

# one coupling path opened at a time, adopted tie, typical corner
foreach {label parameters} {
    "ring resistance 0" {ring_ohms 0}
    "ring resistance 1 kOhm" {ring_ohms 1000}
    "no well capacitance" {well_farads 0}
    "no substrate injection" {injection_ohms 1e9}
    "no bond wire inductance on vdd and vss" {pin_henries 1p}
} {
    puts "tt tie=clean, $label: [jitter_run $config tt 0 $parameters]"
    flush stdout
}
