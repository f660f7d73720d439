# period, crossing, band and search code shared by the benches
# every procedure raises an error on missing or malformed input

namespace eval measure {
    namespace export *
}

proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set row {}
        foreach word $line {
            if {![regexp $number $word]} {
                error "measure: $path line $line_number is not numeric: $line"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns == 0} {
            set columns [llength $row]
        }
        if {[llength $row] != $columns} {
            error "measure: $path line $line_number has [llength $row] columns, not $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds fewer than two rows"
    }
    return $rows
}

# one column of a table as a list
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# times where the signal passes level in the direction edge (rise or fall), linearly interpolated
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossings needs two equal lists of two or more points"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "measure: time runs backwards at $time"
        }
        if {$edge eq "rise"} {
            set passed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set passed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$passed} {
            set share [expr {double($level - $previous_value) / ($value - $previous_value)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

proc measure::after {times start} {
    set kept {}
    foreach time $times {
        if {$time >= $start} {
            lappend kept $time
        }
    }
    return $kept
}

proc measure::periods {crossings} {
    if {[llength $crossings] < 2} {
        error "measure: a period needs two crossings, got [llength $crossings]"
    }
    set found {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        lappend found [expr {$later - $earlier}]
    }
    return $found
}

proc measure::frequency {crossings} {
    set count [expr {[llength $crossings] - 1}]
    if {$count < 1} {
        error "measure: a frequency needs two crossings"
    }
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    if {$span <= 0} {
        error "measure: crossings do not advance"
    }
    return [expr {$count / $span}]
}

proc measure::peak_to_peak {values} {
    if {[llength $values] == 0} {
        error "measure: peak to peak of nothing"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# the first count periods after start, or an error when the record is short
proc measure::window_periods {crossings start count} {
    set edges [after $crossings $start]
    if {[llength $edges] < $count + 1} {
        error "measure: [llength $edges] crossings after $start, $count periods need [expr {$count + 1}]"
    }
    return [periods [lrange $edges 0 $count]]
}

# delay from each edge of one node to the next opposite edge of another
proc measure::edge_delay {from_edges to_edges} {
    set delays {}
    foreach edge $from_edges {
        foreach other $to_edges {
            if {$other > $edge} {
                lappend delays [expr {$other - $edge}]
                break
            }
        }
    }
    if {[llength $delays] == 0} {
        error "measure: no edge follows another"
    }
    return $delays
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# stage delays of an inverting ring from its nodes' rising and falling crossings
# nodes is a list of {rises falls} in ring order; stage i drives node i+1
proc measure::stage_delays {nodes} {
    set count [llength $nodes]
    if {$count < 3} {
        error "measure: a ring needs three or more nodes"
    }
    set delays {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] rises falls
        lassign [lindex $nodes [expr {($i + 1) % $count}]] next_rises next_falls
        set falling [mean [edge_delay $rises $next_falls]]
        set rising [mean [edge_delay $falls $next_rises]]
        lappend delays [expr {$falling + $rising}]
    }
    return $delays
}

proc measure::spread_pct {values} {
    return [expr {100.0 * [peak_to_peak $values] / [mean $values]}]
}

# Kvco of each step of a curve given as {control frequency} pairs, sorted by control
proc measure::kvco {points} {
    if {[llength $points] < 2} {
        error "measure: Kvco needs two points"
    }
    set points [lsort -real -index 0 $points]
    set slopes {}
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier v0 f0
        lassign $later v1 f1
        if {$v1 <= $v0} {
            error "measure: two points at one control voltage $v0"
        }
        lappend slopes [expr {double($f1 - $f0) / ($v1 - $v0)}]
    }
    return $slopes
}

# the band whose curve covers low to high with most margin
# curves is a dict band -> list of {control frequency}; margin is the smaller of
# low / f(lowest control) and f(highest control) / high, less one
proc measure::choose_band {curves low high} {
    if {[dict size $curves] == 0} {
        error "measure: no band to choose from"
    }
    set best ""
    foreach band [lsort [dict keys $curves]] {
        set points [lsort -real -index 0 [dict get $curves $band]]
        if {[llength $points] < 2} {
            error "measure: band $band has fewer than two points"
        }
        set f_low [lindex $points 0 1]
        set f_high [lindex $points end 1]
        if {$f_low <= 0 || $f_high <= 0} {
            error "measure: band $band has a frequency that is not positive"
        }
        set margin [expr {min(double($low) / $f_low, double($f_high) / $high) - 1.0}]
        if {$best eq "" || $margin > [dict get $best margin]} {
            set best [dict create band $band margin $margin f_low $f_low f_high $f_high \
                covers [expr {$margin >= 0}]]
        }
    }
    return $best
}

# root of a monotonic function by regula falsi with the Illinois step
# function is a command prefix called with one value; it must return a number
# values, when given, holds the function at low and high, already computed
proc measure::search {function target low high steps tolerance {values {}}} {
    if {[llength $values] == 2} {
        lassign $values f_low f_high
        foreach value $values {
            if {![string is double -strict $value]} {
                error "measure: search was given '$value' as a value at its bracket"
            }
        }
    } elseif {[llength $values] == 0} {
        set f_low [{*}$function $low]
        set f_high [{*}$function $high]
    } else {
        error "measure: search needs two values at its bracket, not [llength $values]"
    }
    set f_low [expr {$f_low - $target}]
    set f_high [expr {$f_high - $target}]
    if {$f_low * $f_high > 0} {
        error "measure: search for $target finds no sign change between $low and $high"
    }

    # the end kept twice in a row has its value halved, so a curved function cannot stall one end
    set kept none
    for {set step 0} {$step < $steps} {incr step} {
        set guess [expr {$low - double($f_low) * ($high - $low) / ($f_high - $f_low)}]
        set value [expr {[{*}$function $guess] - $target}]
        if {abs($value) <= $tolerance} {
            return $guess
        }
        if {$value * $f_low < 0} {
            set high $guess
            set f_high $value
            if {$kept eq "low"} {
                set f_low [expr {$f_low / 2.0}]
            }
            set kept low
        } else {
            set low $guess
            set f_low $value
            if {$kept eq "high"} {
                set f_high [expr {$f_high / 2.0}]
            }
            set kept high
        }
    }
    error "measure: search for $target did not converge in $steps steps (bracket $low to $high)"
}

# end of the first period after which every period stays within tolerance of the settled one
# the settled period is the mean of the last tail periods
proc measure::settle_time {crossings tolerance tail} {
    set all [periods $crossings]
    if {[llength $all] < 2 * $tail} {
        error "measure: [llength $all] periods, settling needs [expr {2 * $tail}]"
    }
    set settled [mean [lrange $all end-[expr {$tail - 1}] end]]
    set first [llength $all]
    for {set index [expr {[llength $all] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $all $index] - $settled) > $tolerance * $settled} {
            break
        }
        set first $index
    }
    return [lindex $crossings [expr {$first + 1}]]
}

# peak of a resonance and its quality factor from the half-power width
# frequencies ascending, magnitudes positive
proc measure::resonance {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 3} {
        error "measure: resonance needs two equal lists of three or more points"
    }
    set peak 0
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $peak]} {
            set peak $index
        }
    }
    if {$peak == 0 || $peak == [llength $magnitudes] - 1} {
        error "measure: the largest magnitude lies at an end of the sweep, so there is no resonance in it"
    }
    set level [expr {[lindex $magnitudes $peak] / sqrt(2.0)}]
    set below [lrange $magnitudes 0 $peak]
    set above [lrange $magnitudes $peak end]
    set lower [lindex [crossings [lrange $frequencies 0 $peak] $below $level rise] end]
    set upper [lindex [crossings [lrange $frequencies $peak end] $above $level fall] 0]
    if {$lower eq "" || $upper eq ""} {
        error "measure: the resonance does not fall to half power on both sides within the sweep"
    }
    set centre [lindex $frequencies $peak]
    return [list $centre [expr {$centre / ($upper - $lower)}]]
}

# last time the signal lies farther than tolerance from final, or the first time when it never does
proc measure::last_excursion {times values final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: last_excursion needs two equal lists of two or more points"
    }
    set last [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $tolerance} {
            set last $time
        }
    }
    if {$last == [lindex $times end]} {
        error "measure: the signal is still outside the band at the end of the record"
    }
    return $last
}

# running integral of a piecewise-linear signal at each sample
proc measure::integral {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: an integral needs two equal lists of two or more points"
    }
    set sums [list 0.0]
    set total 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time1 < $time0} {
            error "measure: time runs backwards at $time1"
        }
        set total [expr {$total + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
        lappend sums $total
    }
    return $sums
}

# the running integral at any time inside the record
proc measure::integral_at {times values sums time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time0 [lindex $times $low]
    set time1 [lindex $times $high]
    set value0 [lindex $values $low]
    set step [expr {$time - $time0}]
    set slope [expr {$time1 > $time0 ? ([lindex $values $high] - $value0) / ($time1 - $time0) : 0.0}]
    return [expr {[lindex $sums $low] + $value0 * $step + 0.5 * $slope * $step * $step}]
}

# mean of a signal between two times, with the signal linear between samples
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "measure: an average needs a stop after its start"
    }
    set sums [integral $times $values]
    set charge [expr {[integral_at $times $values $sums $stop] - [integral_at $times $values $sums $start]}]
    return [expr {$charge / ($stop - $start)}]
}

# mean of a signal over each period between consecutive edges
proc measure::period_averages {times values edges} {
    if {[llength $edges] < 2} {
        error "measure: period averages need two edges, got [llength $edges]"
    }
    set sums [integral $times $values]
    set averages {}
    set previous [integral_at $times $values $sums [lindex $edges 0]]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$stop <= $start} {
            error "measure: edges do not advance at $stop"
        }
        set next [integral_at $times $values $sums $stop]
        lappend averages [expr {($next - $previous) / ($stop - $start)}]
        set previous $next
    }
    return $averages
}

# mean of the last count periods less the mean of the first count, as a magnitude
proc measure::drift {periods count} {
    if {$count < 1 || [llength $periods] < 2 * $count} {
        error "measure: drift over $count periods needs [expr {2 * $count}] periods, got [llength $periods]"
    }
    set first [mean [lrange $periods 0 [expr {$count - 1}]]]
    set last [mean [lrange $periods end-[expr {$count - 1}] end]]
    return [expr {abs($last - $first)}]
}

# widths of the pulses, high and low, between crossings of level that end after start
proc measure::pulses_after {times values level start} {
    set crossings {}
    foreach edge {rise fall} {
        foreach time [crossings $times $values $level $edge] {
            lappend crossings $time
        }
    }
    set crossings [lsort -real $crossings]
    set widths {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        if {$later > $start} {
            lappend widths [expr {$later - $earlier}]
        }
    }
    return $widths
}

# 1 when the signal's last crossing of level falls and, once below low, it never rises above low again
proc measure::ends_low {times values level low} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[llength $falls] == 0} {
        return 0
    }
    set last_fall [lindex $falls end]
    if {[llength $rises] && [lindex $rises end] > $last_fall} {
        return 0
    }
    set settled 0
    foreach time $times value $values {
        if {$time < $last_fall} {
            continue
        }
        if {$value < $low} {
            set settled 1
        } elseif {$settled} {
            return 0
        }
    }
    return $settled
}

# crossing number which (0 the first), or an error when there are fewer
proc measure::pick {crossings which} {
    if {![string is integer -strict $which] || $which < 0} {
        error "measure: crossing number must be a whole number from 0, not $which"
    }
    if {$which >= [llength $crossings]} {
        error "measure: crossing [expr {$which + 1}] asked for, [llength $crossings] found"
    }
    return [lindex $crossings $which]
}

# the samples of a signal from start on, up to stop when it is given, as a list of times and a list of values
proc measure::from {times values start {stop ""}} {
    if {[llength $times] != [llength $values]} {
        error "measure: from needs two equal lists"
    }
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $start && ($stop eq "" || $time <= $stop)} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    if {[llength $kept_times] < 2} {
        error "measure: fewer than two samples from $start on"
    }
    return [list $kept_times $kept_values]
}

package provide measure 1.0
