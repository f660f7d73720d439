# period jitter at 800 MHz with the pad drivers switching beside the VCO

source [file join [file dirname [info script]] vco.tcl]

# the adopted guard ring tie; make ties sets BAIL_TIE to try the others
set tie 0
if {[info exists ::env(BAIL_TIE)]} {
    set tie $::env(BAIL_TIE)
}

# aggressor delays spread over one 1.25 ns ring period, since the 50 MHz aggressor is
# exactly 16 ring periods and would otherwise meet the ring at one phase only
set delays {0 0.3125e-9 0.625e-9 0.9375e-9}
if {[info exists ::env(BAIL_DELAYS)]} {
    set delays $::env(BAIL_DELAYS)
}
set settle 42e-9
set periods 64

proc record {name parameters} {
    global settle periods
    set table $name.txt
    set deck [vco::deck $name package.spice $parameters \
        "tran 5p 125n\nwrdata $table v(clk) v(vss) v(vdd) v(xvco.vp) v(vsub)"]
    vco::run $deck
    set rows [measure::read_table [file join [vco::setting DIR] $table] 6]
    set times [measure::column $rows 0]
    set clock {}
    set supply {}
    set control {}
    set substrate {}
    foreach row $rows {
        lassign $row - clk vss vdd vp vsub
        lappend clock [expr {$clk - $vss}]
        lappend supply [expr {$vdd - $vss}]
        lappend control [expr {$vdd - $vp}]
        lappend substrate [expr {$vsub - $vss}]
    }
    set edges [measure::crossings $times $clock [expr {[vco::setting VDD] / 2.0}] rise]
    set jitter [measure::peak_to_peak [measure::window_periods $edges $settle $periods]]
    set bounce {}
    foreach wave [list $supply $control $substrate] {
        set kept {}
        foreach time $times value $wave {
            if {$time >= $settle} {
                lappend kept $value
            }
        }
        lappend bounce [measure::peak_to_peak $kept]
    }
    return [list $jitter {*}$bounce]
}

# extra bench parameters, such as ring_ohms 0, for the runs that open one path at a time
set extra {}
if {[info exists ::env(BAIL_JITTER_PARAMETERS)]} {
    set extra $::env(BAIL_JITTER_PARAMETERS)
}

# impedance of the die's vdd to vss in its package, with the VCO stopped
set deck [vco::deck pdn package.spice [concat [list tie $tie pdn_ac 1] $extra] \
    "op\nac dec 100 1meg 3g\nlet impedance = mag(v(vdd) - v(vss))\nwrdata pdn.txt impedance"]
vco::run $deck
set rows [measure::read_table [file join [vco::setting DIR] pdn.txt] 2]
lassign [measure::resonance [measure::column $rows 0] [measure::column $rows 1]] centre quality
puts [format "pdn_resonance_mhz = %.1f" [expr {$centre / 1e6}]]
puts [format "pdn_q = %.2f" $quality]

set base [concat [list tie $tie band_high 0 band_low 1] $extra]
set control [vco::find_800 package.spice $base]
puts [format "control_v = %.4f" $control]
lappend base control $control

lassign [record quiet [concat $base {aggressor_on 0}]] floor
puts [format "jitter_floor_ps = %.3f" [expr {$floor * 1e12}]]

set index 0
foreach delay $delays {
    lassign [record aggressor_$index [concat $base [list aggressor_on 1 aggressor_delay $delay]]] \
        jitter supply control_bounce substrate
    puts [format "aggressor delay %.4f ns" [expr {$delay * 1e9}]]
    puts [format "jitter_pp_ps = %.3f" [expr {$jitter * 1e12}]]
    puts [format "bounce_vdd_vss_mv = %.3f" [expr {$supply * 1e3}]]
    puts [format "bounce_vdd_vp_mv = %.3f" [expr {$control_bounce * 1e3}]]
    puts [format "bounce_vsub_vss_mv = %.3f" [expr {$substrate * 1e3}]]
    incr index
}
