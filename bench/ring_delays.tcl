# the five stage delays of the ring alone, its slaves mirrored from a fixed 70 uA master

source [file join [file dirname [info script]] vco.tcl]

set path [file join [vco::setting DIR] ring_delays.spice]
set handle [open $path w]
puts $handle "bail_ring alone, stage delays"
puts $handle ".include \"[vco::setting HEADER]\""
puts $handle ".include \"[vco::setting NETLIST]\""
puts $handle {vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})

* master of the slave mirror, one slave's size, diode-connected and fed 70 uA (800 MHz at tt)
imaster vp 0 70u
xmaster vp vp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1

xring vdd vss vsub en vp out bail_ring
* the buffer's input, as the CD MIMs stand for it on the other four nodes
xcload out vss cap_cmim w=2.05u l=2.05u m=1

.control
set num_threads=1
set wr_singlescale
tran 5p 40n
wrdata ring_delays.txt v(out) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.rail)
.endc
.end}
close $handle
vco::run $path

# edges at half the rail, once the ring has run for 20 ns
set rows [measure::read_table [file join [vco::setting DIR] ring_delays.txt] 7]
set times [measure::column $rows 0]
set rail [lindex [measure::from $times [measure::column $rows 6] 20e-9] 1]
set level [expr {[measure::mean $rail] / 2.0}]
puts [format "threshold_v = %.4f" $level]

set edges {}
foreach index {1 2 3 4 5} {
    set wave [measure::column $rows $index]
    lappend edges [list [measure::after [measure::crossings $times $wave $level rise] 20e-9] \
        [measure::after [measure::crossings $times $wave $level fall] 20e-9]]
}
set delays [measure::stage_delays $edges]
foreach delay $delays {
    puts [format "stage_delay_ps = %.2f" [expr {$delay * 1e12}]]
}
puts [format "delay_spread_pct = %.3f" [measure::spread_pct $delays]]
