# frequency at 0.6 V control against the supply, every band

source [file join [file dirname [info script]] vco.tcl]

set levels {1.2 1.08 1.14 1.26 1.32}
set bands {{0 0} {0 1} {1 0} {1 1}}

# one run for each band and supply, every run from its own enable
set decks {}
foreach band $bands {
    lassign $band high low
    foreach level $levels {
        set name supply_${high}${low}_$level
        lappend decks [vco::deck $name fixture.spice [list control 0.6 band_high $high band_low $low] \
            "alterparam vdd=$level\nreset\ntran 10p 75n\nwrdata $name.txt v(clk)"]
    }
}
vco::run_all $decks

# five periods after 55 ns, at half the run's own supply
foreach band $bands {
    lassign $band high low
    set reference {}
    foreach level $levels {
        set name supply_${high}${low}_$level
        set rows [measure::read_table [file join [vco::setting DIR] $name.txt] 2]
        set edges [measure::after [measure::crossings [measure::column $rows 0] [measure::column $rows 1] \
            [expr {$level / 2.0}] rise] 55e-9]
        if {[llength $edges] < 6} {
            error "supply: band $high$low at $level V has [llength $edges] rising clk edges after 55 ns, not 6"
        }
        set frequency [measure::frequency [lrange $edges 0 5]]
        puts [format "point %d %d %.2f %.3f" $high $low $level [expr {$frequency / 1e6}]]
        if {$reference eq ""} {
            set reference $frequency
        } else {
            puts [format "f_dev_pct = %.4f" [expr {100.0 * abs($frequency - $reference) / $reference}]]
        }
    }
}
