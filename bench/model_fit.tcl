# fitting and comparison code of the model bench
# every procedure raises an error on missing or malformed input

source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {}

proc fit::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fit: $what holds '$value', not a number"
        }
    }
}

# solution of a square linear system by Gaussian elimination with partial pivoting
proc fit::solve {matrix right} {
    set size [llength $right]
    if {[llength $matrix] != $size || $size == 0} {
        error "fit: the system has [llength $matrix] rows and [llength $right] right-hand values"
    }
    set scale 0.0
    foreach row $matrix {
        if {[llength $row] != $size} {
            error "fit: a row of the system has [llength $row] values, not $size"
        }
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "fit: the system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# least-squares polynomial in (x - centre), coefficients from the constant term up
proc fit::polynomial {xs ys degree centre} {
    numbers $xs abscissae
    numbers $ys ordinates
    numbers [list $centre] centre
    if {![string is integer -strict $degree] || $degree < 0} {
        error "fit: degree must be a whole number from 0, not $degree"
    }
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] ordinates"
    }
    if {[llength $xs] < $degree + 1} {
        error "fit: a polynomial of degree $degree needs [expr {$degree + 1}] points, got [llength $xs]"
    }

    # normal equations in x scaled to the span, to keep them well conditioned
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs(double($x) - $centre))}]
    }
    if {$span == 0} {
        error "fit: every abscissa equals the centre"
    }
    set size [expr {$degree + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set u [expr {(double($x) - $centre) / $span}]
        set powers {}
        for {set index 0} {$index < $size} {incr index} {
            lappend powers [expr {$u ** $index}]
        }
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset right $row [expr {[lindex $right $row] + [lindex $powers $row] * $y}]
        }
    }
    set coefficients {}
    set index 0
    foreach value [solve $matrix $right] {
        lappend coefficients [expr {$value / $span ** $index}]
        incr index
    }
    return $coefficients
}

proc fit::evaluate {coefficients centre x} {
    numbers $coefficients coefficients
    numbers [list $centre $x] abscissa
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * ($x - $centre) + $coefficient}]
    }
    return $sum
}

# largest error of a fit at its own points, relative to each point
proc fit::worst_relative {coefficients centre xs ys} {
    set worst 0.0
    foreach x $xs y $ys {
        if {$y == 0} {
            error "fit: a relative error against zero at $x"
        }
        set worst [expr {max($worst, abs([evaluate $coefficients $centre $x] / $y - 1.0))}]
    }
    return $worst
}

# time constant of a first-order step from initial to final that starts at start,
# from the first time the signal has gone 1 - 1/e of the way
proc fit::time_constant {times values start initial final} {
    numbers [list $start $initial $final] "the step's start and ends"
    if {$final == $initial} {
        error "fit: a step from $initial to itself has no time constant"
    }
    lassign [measure::from $times $values $start] kept_times kept_values
    set level [expr {$initial + (1.0 - exp(-1.0)) * ($final - $initial)}]
    set edge [expr {$final > $initial ? "rise" : "fall"}]
    set crossings [measure::crossings $kept_times $kept_values $level $edge]
    if {[llength $crossings] == 0} {
        error "fit: the step from $initial to $final never passes $level after $start"
    }
    return [expr {[lindex $crossings 0] - $start}]
}

# frequency from the rising crossings of level between start and stop
proc fit::window_frequency {times values level start stop least} {
    set edges {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $start && $time <= $stop} {
            lappend edges $time
        }
    }
    if {[llength $edges] < $least + 1} {
        error "fit: [llength $edges] rising crossings from $start to $stop, $least periods need [expr {$least + 1}]"
    }
    return [measure::frequency $edges]
}

# frequency over at most count whole periods after start, at least least of them
proc fit::settled_frequency {times values level start count least} {
    set edges [measure::after [measure::crossings $times $values $level rise] $start]
    set edges [lrange $edges 0 $count]
    if {[llength $edges] < $least + 1} {
        error "fit: [llength $edges] rising crossings after $start, $least periods need [expr {$least + 1}]"
    }
    return [measure::frequency $edges]
}

proc fit::error_pct {model transistor} {
    numbers [list $model $transistor] frequencies
    if {$transistor <= 0 || $model <= 0} {
        error "fit: frequencies must be positive, not $model and $transistor"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# a piecewise-linear staircase: each level held for hold, edges of edge, the first from zero time
proc fit::staircase {start levels hold edge} {
    numbers [concat $start $levels $hold $edge] "the staircase"
    if {[llength $levels] == 0 || $hold <= $edge || $edge <= 0} {
        error "fit: a staircase needs levels and a hold longer than its edges"
    }
    set points [list 0 [lindex $levels 0]]
    set time $start
    foreach level [lrange $levels 1 end] {
        set time [expr {$time + $hold}]
        lappend points $time [lindex $points end] [expr {$time + $edge}] $level
    }
    return $points
}

package provide fit 1.0
