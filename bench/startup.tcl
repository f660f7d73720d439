# time from enable to the first period within 5% of the settled one, at the ends of the control span
# in the lowest and highest bands; each record holds the first enable and re-enables after 5 and 20 ns low

source [file join [file dirname [info script]] vco.tcl]

# enable number which (0 the first) to a settled clock, and to vp within 3 mV of its final value;
# the record is a table of time, clk, en, vdd and vp, and each enable lasts until en falls again
proc startup_time {path {which 0}} {
    set rows [measure::read_table $path 5]
    set times [measure::column $rows 0]
    set clock [measure::column $rows 1]
    set enable [measure::column $rows 2]
    set half [expr {[measure::mean [measure::column $rows 3]] / 2.0}]
    set enabled [measure::pick [measure::crossings $times $enable $half rise] $which]
    # an enable ends where en leaves vdd, because the V-to-I's switches lift vp before en reaches vdd/2
    set falls [measure::crossings $times $enable [expr {1.8 * $half}] fall]
    set before 0
    set stop [lindex $times end]
    foreach fall $falls {
        if {$fall < $enabled} {
            incr before
        } elseif {$fall < $stop} {
            set stop $fall
        }
    }
    if {$before != $which} {
        error "startup: enable falls $before times before rise [expr {$which + 1}] in $path, not $which"
    }

    set edges {}
    foreach edge [measure::after [measure::crossings $times $clock $half rise] $enabled] {
        if {$edge < $stop} {
            lappend edges $edge
        }
    }
    set clock_time [expr {[measure::settle_time $edges 0.05 8] - $enabled}]

    lassign [measure::from $times [measure::column $rows 4] $enabled $stop] control_times control
    lassign [measure::from $control_times $control [expr {$stop - 10e-9}]] - tail
    set final [measure::mean $tail]
    set control_time [expr {[measure::last_excursion $control_times $control $final 3e-3] - $enabled}]
    return [list $clock_time $control_time]
}

proc startup_run {} {
    # en rises at 2 ns, is low from 162 to 167 ns and again from 327 to 347 ns; each enable lasts
    # 160 ns, so that band 0 at 0.3 V, near 150 MHz at ss and 85 C, holds enough settled periods
    set timing {off_at 162e-9 on_at 167e-9 off2_at 327e-9 on2_at 347e-9}
    set names {}
    set decks {}
    foreach band {0 3} {
        foreach point {0.3 0.9} {
            set name startup_${band}_$point
            set parameters [concat [list control $point band_high [expr {$band / 2}] band_low [expr {$band % 2}]] $timing]
            lappend names $name
            lappend decks [vco::deck $name fixture.spice $parameters \
                "tran 10p 507n\nwrdata $name.txt v(clk) v(en) v(vdd) v(xvco.vp)"]
        }
    }
    vco::run_all $decks

    foreach name $names {
        lassign [split $name _] - band point
        foreach which {0 1 2} label [list "" ", enabled again after 5 ns low" ", enabled again after 20 ns low"] {
            lassign [startup_time [file join [vco::setting DIR] $name.txt] $which] clock_time control_time
            puts "band $band control $point$label"
            puts [format "t_osc_ns = %.2f" [expr {$clock_time * 1e9}]]
            puts [format "t_vp_ns = %.2f" [expr {$control_time * 1e9}]]
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    startup_run
}
