# the five stage delays of the ring at the 800 MHz point

source [file join [file dirname [info script]] vco.tcl]

set base {band_high 0 band_low 1}
set control [vco::find_800 fixture.spice $base]
puts [format "control_v = %.4f" $control]

# ring order: each node drives the stage whose output is the next
set nodes {ring n2 n3 n4 n5}
set probes {}
foreach node $nodes {
    lappend probes [expr {$node eq "ring" ? "v(xvco.ring)" : "v(xvco.xring.$node)"}]
}
# 5 ps steps read the spread within 0.01 points of 2 ps ones at tt
set deck [vco::deck symmetry fixture.spice [concat $base [list control $control]] \
    "tran 5p 80n\nwrdata symmetry.txt [join $probes] v(xvco.xring.rail)"]
vco::run $deck
set rows [measure::read_table [file join [vco::setting DIR] symmetry.txt] 7]
set times [measure::column $rows 0]

# the ring swings between vss and its rail, so edges are taken at half the rail
set rail {}
foreach time $times value [measure::column $rows 6] {
    if {$time >= 55e-9} {
        lappend rail $value
    }
}
set level [expr {[measure::mean $rail] / 2.0}]
puts [format "threshold_v = %.4f" $level]

set edges {}
foreach index {1 2 3 4 5} {
    set wave [measure::column $rows $index]
    set rises [measure::after [measure::crossings $times $wave $level rise] 55e-9]
    set falls [measure::after [measure::crossings $times $wave $level fall] 55e-9]
    lappend edges [list $rises $falls]
}
set delays [measure::stage_delays $edges]
foreach delay $delays {
    puts [format "stage_delay_ps = %.2f" [expr {$delay * 1e12}]]
}
puts [format "delay_spread_pct = %.3f" [measure::spread_pct $delays]]
