# the Verilog-A model fitted from block runs at this corner, against the whole circuit

source [file join [file dirname [info script]] vco.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model {
    variable bands {0 1 2 3}
    variable controls {0.3 0.45 0.6 0.75 0.9}

    # V-to-I staircase: control levels, each held long enough to settle within 0.1 mV
    variable fit_controls {0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    variable vtoi_start 40e-9
    variable vtoi_hold 80e-9
    variable vtoi_window 10e-9
    # the step whose response gives the lag, in band 1
    variable lag_from 3

    # ring staircase over vdd - vp; the lowest level runs 40 ns from enable before its window,
    # because at ss_cold the ring's rail settles slowly at that current
    variable ring_levels 8
    variable ring_start 40e-9
    variable ring_hold 16e-9
    variable ring_window 12e-9
    variable ring_margin 0.005
    variable supply_step 0.05

    # whole circuit: up to five periods after 55 ns, within 66 ns
    variable settle 55e-9
    variable stop 66e-9
}

# a deck around a fixture of the model bench, which holds its own circuit
proc model::deck {name fixture parameters lines control} {
    return [vco::deck $name $fixture $parameters $control $lines 0]
}

proc model::band_parameters {band} {
    return [list band_high [expr {$band / 2}] band_low [expr {$band % 2}]]
}

proc model::pwl {points} {
    set words {}
    foreach value $points {
        lappend words [format %.6g $value]
    }
    return "pwl([join $words { }])"
}

proc model::table {name columns} {
    return [measure::read_table [file join [vco::setting DIR] $name.txt] $columns]
}

# mean of column index over the window that ends each plateau of a staircase
proc model::plateaus {rows index start hold window count} {
    set times [measure::column $rows 0]
    set values [measure::column $rows $index]
    set means {}
    for {set level 0} {$level < $count} {incr level} {
        set end [expr {$start + ($level + 1) * $hold}]
        lappend means [measure::average $times $values [expr {$end - $window}] $end]
    }
    return $means
}

# V-to-I: one staircase of control in each band
proc model::vtoi_decks {} {
    variable bands
    variable fit_controls
    variable vtoi_start
    variable vtoi_hold
    set stop [expr {$vtoi_start + [llength $fit_controls] * $vtoi_hold + 1e-9}]
    set source "vcontrol control_source 0 [pwl [fit::staircase $vtoi_start $fit_controls $vtoi_hold 0.1e-9]]"
    set decks {}
    foreach band $bands {
        lappend decks [deck vtoi_$band model_vtoi.spice [band_parameters $band] [list $source] \
            "tran 0.1n $stop\nwrdata vtoi_$band.txt v(vp)"]
    }
    return $decks
}

# vdd - vp against control in each band, and the lag from one step in band 1
proc model::vtoi_fit {} {
    variable bands
    variable fit_controls
    variable vtoi_start
    variable vtoi_hold
    variable vtoi_window
    variable lag_from
    set supply [vco::setting VDD]
    set result [dict create]
    foreach band $bands {
        set rows [table vtoi_$band 2]
        set drives {}
        foreach mean [plateaus $rows 1 $vtoi_start $vtoi_hold $vtoi_window [llength $fit_controls]] {
            lappend drives [expr {$supply - $mean}]
        }
        set coefficients [fit::polynomial $fit_controls $drives 3 0.6]
        set residual [expr {100.0 * [fit::worst_relative $coefficients 0.6 $fit_controls $drives]}]
        puts [format "vtoi band %d: vdd - vp from %.4f to %.4f V, fit within %.3f %%" \
            $band [lindex $drives 0] [lindex $drives end] $residual]
        dict set result drives $band $drives
        dict set result curve $band $coefficients

        if {$band == 1} {
            set times [measure::column $rows 0]
            set wave {}
            foreach value [measure::column $rows 1] {
                lappend wave [expr {$supply - $value}]
            }
            set step_at [expr {$vtoi_start + ($lag_from + 1) * $vtoi_hold}]
            set tau [fit::time_constant $times $wave $step_at \
                [lindex $drives $lag_from] [lindex $drives [expr {$lag_from + 1}]]]
            puts [format "vtoi band 1: control step %.2f to %.2f V settles with a time constant of %.2f ns" \
                [lindex $fit_controls $lag_from] [lindex $fit_controls [expr {$lag_from + 1}]] [expr {$tau * 1e9}]]
            dict set result tau $tau
        }
    }
    return $result
}

# levels of vdd - vp for the ring, spread over what the V-to-I gives with a margin at each end
proc model::ring_grid {drives} {
    variable ring_levels
    variable ring_margin
    set all {}
    dict for {band values} $drives {
        lappend all {*}$values
    }
    if {[llength $all] < 2} {
        error "model: the ring's levels need the V-to-I's values, got [llength $all]"
    }
    fit::numbers $all "the V-to-I's values"
    set sorted [lsort -real $all]
    set low [expr {[lindex $sorted 0] - $ring_margin}]
    set high [expr {[lindex $sorted end] + $ring_margin}]
    set grid {}
    for {set index 0} {$index < $ring_levels} {incr index} {
        lappend grid [expr {$low + ($high - $low) * $index / ($ring_levels - 1.0)}]
    }
    return $grid
}

# ring: a staircase at the corner's supply, and three of its levels at a higher supply
proc model::ring_decks {grid} {
    variable ring_start
    variable ring_hold
    variable supply_step
    set supply [vco::setting VDD]
    set decks {}
    set count [llength $grid]
    set middle [expr {$count / 2}]
    set raised [list [lindex $grid 1] [lindex $grid $middle] [lindex $grid end-1]]
    foreach name {ring ring_supply} levels [list $grid $raised] \
            level [list $supply [expr {$supply * (1 + $supply_step)}]] {
        set stop [expr {$ring_start + [llength $levels] * $ring_hold + 1e-9}]
        set source "vdrive vdd drive [pwl [fit::staircase $ring_start $levels $ring_hold 0.1e-9]]"
        lappend decks [deck $name model_ring.spice [list supply $level] \
            [list $source] \
            "tran 10p $stop\nwrdata $name.txt v(clk)"]
    }
    return [list $decks $raised]
}

# log of the frequency against vdd - vp, and the supply gain from the raised run
proc model::ring_fit {grid raised} {
    variable ring_start
    variable ring_hold
    variable ring_window
    variable supply_step
    set supply [vco::setting VDD]
    set result [dict create]
    foreach name {ring ring_supply} levels [list $grid $raised] level [list $supply [expr {$supply * (1 + $supply_step)}]] {
        set rows [table $name 2]
        set times [measure::column $rows 0]
        set wave [measure::column $rows 1]
        set frequencies {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            set end [expr {$ring_start + ($index + 1) * $ring_hold}]
            lappend frequencies [fit::window_frequency $times $wave [expr {$level / 2.0}] \
                [expr {$end - $ring_window}] $end 1]
        }
        dict set result $name $frequencies
    }
    set logs {}
    foreach frequency [dict get $result ring] drive $grid {
        lappend logs [expr {log($frequency)}]
        puts [format "ring: vdd - vp %.4f V, %.2f MHz" $drive [expr {$frequency / 1e6}]]
    }
    set centre [measure::mean $grid]
    set coefficients [fit::polynomial $grid $logs 4 $centre]
    set worst 0.0
    foreach drive $grid value $logs {
        set worst [expr {max($worst, abs([fit::evaluate $coefficients $centre $drive] - $value))}]
    }
    puts [format "ring: frequency fit within %.3f %%" [expr {100.0 * (exp($worst) - 1.0)}]]

    # relative change for the raised supply, against the fit at the same vdd - vp
    set gains {}
    foreach frequency [dict get $result ring_supply] drive $raised {
        set nominal [expr {exp([fit::evaluate $coefficients $centre $drive])}]
        lappend gains [expr {($frequency / $nominal - 1.0) / ($supply * $supply_step)}]
    }
    set gain [measure::mean $gains]
    puts [format "ring: %.3f of the frequency for each volt of supply" $gain]
    return [dict create centre $centre coefficients $coefficients supply_gain $gain]
}

# the model card of the fitted parameters
proc model::card {vtoi ring} {
    set words [list .model bail_vco_fit bail_vco control_mid=0.6]
    foreach band {0 1 2 3} {
        lassign [dict get $vtoi curve $band] level slope curve cubic
        lappend words level$band=$level slope$band=$slope curve$band=$curve cubic$band=$cubic
    }
    lappend words tau=[dict get $vtoi tau]
    lassign [dict get $ring coefficients] constant slope curve cubic quartic
    lappend words drive_mid=[dict get $ring centre] frequency_mid=[expr {exp($constant)}] ring_slope=$slope \
        ring_curve=$curve ring_cubic=$cubic ring_quartic=$quartic
    lappend words supply_gain=[dict get $ring supply_gain] supply_mid=[vco::setting VDD]
    return [join $words " "]
}

proc model::points {} {
    variable bands
    variable controls
    set points {}
    foreach band $bands {
        foreach control $controls {
            lappend points [list $band $control]
        }
    }
    return $points
}

# whole circuit at every point, as the other benches run it
proc model::whole_decks {points} {
    variable stop
    set decks {}
    foreach point $points {
        lassign $point band control
        set name whole_${band}_$control
        lappend decks [vco::deck $name fixture.spice [concat [band_parameters $band] [list control $control]] \
            "tran 10p $stop\nwrdata $name.txt v(clk) v(xvco.vp)"]
    }
    return $decks
}

# the model at every point in one deck, each instance with its own control and bands
proc model::model_deck {points card osdi} {
    variable stop
    set lines [list "vdd vdd 0 {vdd}" "vss vss 0 0" "vsub vsub 0 0" "ven en 0 {vdd}" \
        "vhigh high 0 {vdd}" "vlow low 0 0" $card]
    set saved {}
    set index 0
    foreach point $points {
        lassign $point band control
        set band1 [expr {$band / 2 ? "high" : "low"}]
        set band0 [expr {$band % 2 ? "high" : "low"}]
        lappend lines "vcontrol$index control$index 0 $control"
        lappend lines "nvco$index vdd vss vsub en $band1 $band0 control$index clk$index bail_vco_fit"
        lappend lines "xcload$index clk$index vss cap_cmim w=3.65u l=3.65u m=1"
        lappend saved v(clk$index)
        incr index
    }
    # the model must be loaded before the netlist is read
    return [deck model "" {} $lines "pre_osdi $osdi\ntran 10p $stop\nwrdata model.txt [join $saved { }]"]
}

# one line for each point and its error as the figure; transistor and model in Hz
proc model::report {points transistor model} {
    if {[llength $points] != [llength $transistor] || [llength $points] != [llength $model]} {
        error "model: [llength $points] points, [llength $transistor] transistor and [llength $model] model frequencies"
    }
    foreach point $points measured $transistor modelled $model {
        lassign $point band control
        set error [fit::error_pct $modelled $measured]
        puts [format "band %d control %.2f V: transistors %.2f MHz, model %.2f MHz" \
            $band $control [expr {$measured / 1e6}] [expr {$modelled / 1e6}]]
        puts [format "f_err_pct = %.3f" $error]
    }
}

proc model::run {} {
    variable settle
    set osdi [file join $vco::root build model bail_vco.osdi]
    if {![file readable $osdi]} {
        error "model: no compiled model at $osdi; make all builds it"
    }
    set supply [vco::setting VDD]

    vco::run_all [vtoi_decks]
    set vtoi [vtoi_fit]

    set points [points]
    set grid [ring_grid [dict get $vtoi drives]]
    lassign [ring_decks $grid] ring_decks raised
    vco::run_all [concat $ring_decks [whole_decks $points]]
    compare $vtoi $grid $raised $points $osdi
}

proc model::compare {vtoi grid raised points osdi} {
    variable settle
    set supply [vco::setting VDD]
    set ring [ring_fit $grid $raised]

    set card [card $vtoi $ring]
    puts "model card: $card"
    set handle [open [file join [vco::setting DIR] model_card.spice] w]
    puts $handle "* fitted by bench/model.tcl at corner [vco::setting CORNER]"
    puts $handle $card
    close $handle
    vco::run [model_deck $points $card $osdi]

    set transistor {}
    foreach point $points {
        lassign $point band control
        set rows [table whole_${band}_$control 3]
        set times [measure::column $rows 0]
        lappend transistor [fit::settled_frequency $times [measure::column $rows 1] [expr {$supply / 2.0}] $settle 5 1]
        set vp [measure::average $times [measure::column $rows 2] $settle [lindex $times end]]
        puts [format "band %d control %.2f V: vdd - vp %.4f V in the whole circuit, %.4f V from the V-to-I fit" \
            $band $control [expr {$supply - $vp}] \
            [fit::evaluate [dict get $vtoi curve $band] 0.6 $control]]
    }
    set rows [table model [expr {1 + [llength $points]}]]
    set model {}
    set index 1
    foreach point $points {
        lappend model [fit::settled_frequency [measure::column $rows 0] [measure::column $rows $index] \
            [expr {$supply / 2.0}] $settle 5 1]
        incr index
    }
    report $points $transistor $model
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    model::run
}
