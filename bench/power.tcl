# average supply power over 32 periods at the 800 MHz point

source [file join [file dirname [info script]] vco.tcl]

set base {band_high 0 band_low 1}
set control [vco::find_800 fixture.spice $base]
puts [format "control_v = %.4f" $control]

set deck [vco::deck power fixture.spice [concat $base [list control $control]] \
    "tran 5p 100n\nwrdata power.txt v(clk) i(vdd)"]
vco::run $deck
set rows [measure::read_table [file join [vco::setting DIR] power.txt] 3]
set times [measure::column $rows 0]
set edges [measure::crossings $times [measure::column $rows 1] [expr {[vco::setting VDD] / 2.0}] rise]
set edges [lrange [measure::after $edges 55e-9] 0 32]
if {[llength $edges] != 33} {
    error "power: [llength $edges] rising edges after 55 ns, 32 periods need 33"
}
lassign [list [lindex $edges 0] [lindex $edges end]] start stop

# trapezoidal mean of the supply current between the two edges
set charge 0.0
foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
        current0 [lrange [measure::column $rows 2] 0 end-1] current1 [lrange [measure::column $rows 2] 1 end] {
    if {$time0 >= $start && $time1 <= $stop} {
        set charge [expr {$charge + 0.5 * ($current0 + $current1) * ($time1 - $time0)}]
    }
}
# the source's current flows into its positive node, so the supply delivers minus it
set power [expr {-[vco::setting VDD] * $charge / ($stop - $start)}]
puts [format "p_mw = %.4f" [expr {$power * 1e3}]]
