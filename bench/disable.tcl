# en dropped at eight phases of one clk period: no runt, clk stops low, no current left

source [file join [file dirname [info script]] vco.tcl]

set base {control 0.6 band_high 0 band_low 1}
set half [expr {[vco::setting VDD] / 2.0}]

# clk period and one rising edge, en held high
set deck [vco::deck reference disable.spice $base "tran 10p 70n\nwrdata reference.txt v(clk)"]
vco::run $deck
set rows [measure::read_table [file join [vco::setting DIR] reference.txt] 2]
set edges [measure::after [measure::crossings [measure::column $rows 0] [measure::column $rows 1] $half rise] 55e-9]
if {[llength $edges] < 9} {
    error "disable: [llength $edges] rising clk edges after 55 ns, the period needs 9"
}
set period [measure::mean [measure::periods [lrange $edges 0 8]]]
set origin [lindex $edges 4]
puts [format "period_ps = %.2f" [expr {$period * 1e12}]]

# the last phase runs on until the mirror gate vp has reached vdd, and its current is read from a transient
set phases {0 1 2 3 4 5 6 7}
set decks {}
foreach phase $phases {
    set stop [expr {$origin + $phase * $period / 8.0}]
    set end [expr {$stop + ($phase == [lindex $phases end] ? 101e-9 : 10e-9)}]
    set name phase_$phase
    lappend decks [vco::deck $name disable.spice [concat $base [list stop_time $stop]] \
        "tran 10p $end\nwrdata $name.txt v(clk) v(en) i(vdd)"]
}

# every phase at once, since sign-off starts this bench among its last
vco::run_all $decks [llength $decks]

foreach phase $phases {
    set name phase_$phase
    set rows [measure::read_table [file join [vco::setting DIR] $name.txt] 4]
    set times [measure::column $rows 0]
    set clock [measure::column $rows 1]
    set fall [lindex [measure::crossings $times [measure::column $rows 2] $half fall] 0]
    if {$fall eq ""} {
        error "disable: en never falls in phase $phase"
    }

    # the pulse under way when en falls counts, as does every one after it
    set widths [measure::pulses_after $times $clock $half $fall]
    if {[llength $widths] == 0} {
        set widths [measure::pulses_after $times $clock $half [expr {$fall - $period}]]
    }
    set narrowest [lindex [lsort -real $widths] 0]
    set low [measure::ends_low $times $clock $half [expr {0.1 * [vco::setting VDD]}]]
    puts [format "phase %d/8, en falls at %.4f ns" $phase [expr {$fall * 1e9}]]
    puts [format "clk_pulse_min_pct = %.2f" [expr {100.0 * $narrowest / $period}]]
    puts "clk_ends_low = $low"
}

# the source's current flows into its positive node, so the VCO draws minus it
set current [measure::column $rows 3]
foreach {start name} {30e-9 i_after_30ns_ua 90e-9 i_off_ua} {
    set mean [measure::average $times $current [expr {$fall + $start}] [expr {$fall + $start + 10e-9}]]
    puts [format "%s = %.4f" $name [expr {-$mean * 1e6}]]
}
