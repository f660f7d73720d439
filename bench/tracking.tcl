# how closely vp follows vdd, and how much substrate bounce reaches vdd - vp, in bands 0 and 3
# every band, control and source is a run of its own, so that each finds its operating point from the start

source [file join [file dirname [info script]] vco.tcl]

proc tracking_deck {name parameters control} {
    set path [file join [vco::setting DIR] $name.spice]
    set handle [open $path w]
    puts $handle "bail tracking $name"
    puts $handle ".include \"[vco::setting HEADER]\""
    puts $handle ".include \"[vco::setting NETLIST]\""
    puts $handle ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $handle ".include \"$vco::root/bench/tracking_fixture.spice\""
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    # KLU finds no operating point at ss_cold in band 3 above 0.3 V, where Sparse does at once
    puts $handle ".option sparse"
    # at ss_cold in band 0 at 0.9 V the operating point took three minutes at reltol 1e-4, through
    # failed gmin and source stepping; 1e-3 finds it at once and leaves the AC figures within 1e-5
    puts $handle ".option reltol=1e-3"
    puts $handle ".control\nset num_threads=1\nac dec 20 1meg 2g\n$control\n.endc\n.end"
    close $handle
    return $path
}

set supply {let tracking = 100*mag(v(vp))
meas ac at_10meg find tracking at=10meg
meas ac at_100meg find tracking at=100meg
meas ac at_1g find tracking at=1g
echo "result tracking_pct $&at_10meg"
echo "result tracking_pct $&at_100meg"
echo "result tracking_pct $&at_1g"}
set substrate {let bounce = 15*mag(v(vdd) - v(vp))
meas ac at_50meg find bounce at=50meg
meas ac at_150meg find bounce at=150meg
echo "result vp_bounce_mv $&at_50meg"
echo "result vp_bounce_mv $&at_150meg"}

set points {}
set decks {}
foreach band {0 3} {
    foreach control {0.3 0.6 0.9} {
        set bands [list band_high [expr {$band / 2}] band_low [expr {$band % 2}] control $control]
        lappend points $band $control
        lappend decks [tracking_deck supply_${band}_$control [concat $bands {supply_ac 1 substrate_ac 0}] $supply]
        lappend decks [tracking_deck substrate_${band}_$control [concat $bands {supply_ac 0 substrate_ac 1}] $substrate]
    }
}
vco::run_all $decks 12

# each run's log holds its figures as "result name value"
foreach {band control} $points {
    puts "band $band control $control"
    foreach kind {supply substrate} count {3 2} {
        set log [file join [vco::setting DIR] ${kind}_${band}_$control.log]
        set handle [open $log r]
        set found [regexp -all -inline -line {^result (\w+) (\S+)$} [read $handle]]
        close $handle
        if {[llength $found] != 3 * $count} {
            error "tracking: $log holds [expr {[llength $found] / 3}] results, not $count"
        }
        foreach {- name value} $found {
            if {![string is double -strict $value]} {
                error "tracking: $name in $log reads '$value'"
            }
            puts "$name = $value"
        }
    }
}
