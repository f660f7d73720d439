package require tcltest 2
namespace import -force ::tcltest::*

set bench [file join [file dirname [file normalize [info script]]] .. bench]
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $bench measure.tcl]

# a waveform whose rising edges fall at the given times, sampled every step
proc edges_wave {rises width step stop} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set value 0.0
        foreach rise $rises {
            if {$time >= $rise && $time < $rise + $width} {
                set value 1.0
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc sine_wave {period step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {0.6 + 0.6 * sin(2.0 * acos(-1) * $time / $period)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test crossings-sine-800 {a 1.25 ns sine reads 800 MHz on its rising crossings} -body {
    lassign [sine_wave 1.25e-9 1e-12 20e-9] times values
    set frequency [measure::frequency [measure::crossings $times $values 0.6 rise]]
    near $frequency 800e6 0.1e6
} -result 1

test crossings-edge-direction {rising and falling crossings of a 30% pulse train are not swapped} -body {
    lassign [edges_wave {1e-9 3e-9 5e-9} 0.6e-9 1e-12 7e-9] times values
    set rises [measure::crossings $times $values 0.5 rise]
    set falls [measure::crossings $times $values 0.5 fall]
    list [near [lindex $rises 0] 1e-9 2e-12] [near [lindex $falls 0] 1.6e-9 2e-12] [llength $rises] [llength $falls]
} -result {1 1 3 3}

test crossings-interpolated {a crossing between samples is placed by interpolation} -body {
    set at [measure::crossings {0 1 2} {0.0 0.25 1.0} 0.5 rise]
    near [lindex $at 0] [expr {1 + 1.0 / 3.0}] 1e-12
} -result 1

test crossings-unequal-lists {lists of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*two equal lists*}

test crossings-bad-edge {an edge name other than rise or fall fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-time-backwards {time that runs backwards fails} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*backwards*}

test periods-known-changes {periods of edges at known times come back in order} -body {
    set periods [measure::periods {0.0 1.0 2.2 3.1 4.2}]
    set rounded {}
    foreach period $periods {
        lappend rounded [format %.2f $period]
    }
    list $rounded [format %.2f [measure::peak_to_peak $periods]]
} -result {{1.00 1.20 0.90 1.10} 0.30}

test periods-one-crossing {one crossing has no period} -body {
    measure::periods {1.0}
} -returnCodes error -match glob -result {*two crossings*}

test jitter-known-periods {peak to peak jitter of a waveform with one period stretched by 10 ps} -body {
    set rises {}
    set time 1e-9
    for {set index 0} {$index < 12} {incr index} {
        lappend rises $time
        set time [expr {$time + ($index == 5 ? 1.26e-9 : 1.25e-9)}]
    }
    lassign [edges_wave $rises 0.6e-9 0.5e-12 17e-9] times values
    set edges [measure::crossings $times $values 0.5 rise]
    set jitter [measure::peak_to_peak [measure::window_periods $edges 0.5e-9 10]]
    near $jitter 10e-12 0.6e-12
} -result 1

test window-too-short {a record with too few periods after the start fails} -body {
    measure::window_periods {1 2 3 4} 2.5 3
} -returnCodes error -match glob -result {*3 periods need 4*}

test peak-to-peak-orders {peak to peak is the same in both orders} -body {
    list [measure::peak_to_peak {3 1 2}] [measure::peak_to_peak {1 3 2}] [measure::peak_to_peak {2.5 -1.5}]
} -result {2 2 4.0}

test peak-to-peak-empty {peak to peak of nothing fails} -body {
    measure::peak_to_peak {}
} -returnCodes error -match glob -result {*nothing*}

test kvco-slopes {Kvco of each step, from points given out of order} -body {
    set slopes [measure::kvco {{0.5 700.0} {0.3 500.0} {0.4 590.0}}]
    list [format %.0f [lindex $slopes 0]] [format %.0f [lindex $slopes 1]]
} -result {900 1100}

test kvco-falling {a falling curve gives a negative Kvco} -body {
    format %.0f [lindex [measure::kvco {{0.3 600.0} {0.4 500.0}}] 0]
} -result -1000

test kvco-one-point {one point has no Kvco} -body {
    measure::kvco {{0.3 500.0}}
} -returnCodes error -match glob -result {*two points*}

test choose-band-most-margin {the band with most margin wins, in either order} -body {
    set curves1 [dict create 0 {{0.3 480.0} {0.9 1010.0}} 1 {{0.3 450.0} {0.9 1080.0}}]
    set curves2 [dict create 1 {{0.3 450.0} {0.9 1080.0}} 0 {{0.3 480.0} {0.9 1010.0}}]
    list [dict get [measure::choose_band $curves1 500.0 1000.0] band] \
        [dict get [measure::choose_band $curves2 500.0 1000.0] band]
} -result {1 1}

test choose-band-margin-value {the margin is the smaller of the two ends} -body {
    set chosen [measure::choose_band [dict create 2 {{0.3 450.0} {0.9 1080.0}}] 500.0 1000.0]
    list [format %.3f [dict get $chosen margin]] [dict get $chosen covers]
} -result {0.080 1}

test choose-band-none-covers {with no covering band the least bad is chosen and marked} -body {
    set chosen [measure::choose_band [dict create 0 {{0.3 520.0} {0.9 900.0}} 1 {{0.3 700.0} {0.9 1300.0}}] 500 1000]
    list [dict get $chosen band] [dict get $chosen covers]
} -result {0 0}

test choose-band-integer-input {integer frequencies do not truncate the margin} -body {
    format %.3f [dict get [measure::choose_band [dict create 1 {{0.3 450} {0.9 1100}}] 500 1000] margin]
} -result 0.100

test choose-band-empty {no band to choose fails} -body {
    measure::choose_band [dict create] 500 1000
} -returnCodes error -match glob -result {*no band*}

test choose-band-zero {a frequency of zero fails} -body {
    measure::choose_band [dict create 0 {{0.3 0.0} {0.9 1000.0}}] 500 1000
} -returnCodes error -match glob -result {*not positive*}

test search-converges {the search finds the root of a monotonic curve} -body {
    near [measure::search {apply {{x} {expr {1000.0 * $x * $x}}}} 360.0 0.3 0.9 8 0.01] 0.6 1e-4
} -result 1

test search-falling {the search also finds the root of a falling curve} -body {
    near [measure::search {apply {{x} {expr {1.0 - $x}}}} 0.25 0.0 1.0 8 1e-6] 0.75 1e-5
} -result 1

test search-no-bracket {a target outside the curve fails at once} -body {
    measure::search {apply {{x} {expr {$x}}}} 5.0 0.0 1.0 8 1e-6
} -returnCodes error -match glob -result {*no sign change*}

test search-no-convergence {a search that runs out of steps fails with its bracket} -body {
    measure::search {apply {{x} {expr {pow($x, 9)}}}} 0.5 0.0 1.0 1 1e-9
} -returnCodes error -match glob -result {*did not converge in 1 steps*}

test search-given-ends {values given at the bracket are used, and the ends are not simulated again} -body {
    set ::calls {}
    proc counted {x} {
        lappend ::calls $x
        expr {1000.0 * $x * $x}
    }
    set root [measure::search counted 360.0 0.3 0.9 8 0.01 {90.0 810.0}]
    list [near $root 0.6 1e-4] [expr {0.3 in $::calls || 0.9 in $::calls}]
} -result {1 0}

test search-given-ends-wrong {values at the bracket that disagree with the curve still bracket by their sign} -body {
    near [measure::search {apply {{x} {expr {1000.0 * $x * $x}}}} 360.0 0.3 0.9 8 0.01 {-1.0 1e6}] 0.6 1e-4
} -result 1

test search-given-garbled {a value at the bracket that is not a number fails} -body {
    measure::search {apply {{x} {expr {$x}}}} 0.5 0.0 1.0 8 1e-6 {0.0 none}
} -returnCodes error -match glob -result {*'none' as a value*}

test search-given-one {a single value for the bracket fails} -body {
    measure::search {apply {{x} {expr {$x}}}} 0.5 0.0 1.0 8 1e-6 {0.0}
} -returnCodes error -match glob -result {*two values at its bracket, not 1*}

test search-curved-steps {a strongly curved function converges in a few steps} -body {
    near [measure::search {apply {{x} {expr {pow($x, 9)}}}} 0.5 0.0 1.0 12 1e-6] [expr {pow(0.5, 1.0 / 9)}] 1e-5
} -result 1

test settle-known {settling ends with the first period that stays within 5%} -body {
    set edges {0.0 2.0 3.5 4.6 5.6 6.6 7.6 8.6 9.6 10.6 11.6 12.6 13.6 14.6 15.6 16.6 17.6}
    measure::settle_time $edges 0.05 4
} -result 5.6

test settle-short {too short a record fails} -body {
    measure::settle_time {0 1 2 3} 0.05 4
} -returnCodes error -match glob -result {*settling needs*}

test stage-delays-known {five stage delays of a ring with one slow stage} -body {
    # node i+1 falls d after node i rises and rises d after it falls; stage 2 is 10% slower
    # and stage 4 closes the ring, so it takes what is left of the 1000 half period
    set delays {100 100 110 100 590}
    set nodes {}
    set start 0.0
    for {set node 0} {$node < 5} {incr node} {
        set rises {}
        set falls {}
        for {set cycle -2} {$cycle < 6} {incr cycle} {
            set rise [expr {$start + 2000.0 * $cycle}]
            set fall [expr {$rise + 1000.0}]
            if {$rise >= 0 && $rise <= 9000} {
                lappend rises $rise
            }
            if {$fall >= 0 && $fall <= 9000} {
                lappend falls $fall
            }
        }
        lappend nodes [list $rises $falls]
        set start [expr {$start + [lindex $delays $node] + 1000.0}]
    }
    measure::stage_delays $nodes
} -result {200.0 200.0 220.0 200.0 1180.0}

test spread-known {spread of stage delays is max less min over the mean} -body {
    format %.2f [measure::spread_pct {200.0 200.0 220.0 200.0 180.0}]
} -result 20.00

test read-table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test read-table-empty {an empty table fails} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read-table-garbled {a line that is not numeric fails} -body {
    measure::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not numeric*}

test read-table-short-row {a row with a missing column fails} -body {
    measure::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*columns*}

# magnitude of a series RLC's impedance seen in parallel: a resonance of known centre and Q
proc tank {centre quality} {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index <= 400} {incr index} {
        set frequency [expr {$centre * pow(10.0, ($index - 200) / 200.0)}]
        set ratio [expr {$frequency / $centre - $centre / $frequency}]
        lappend frequencies $frequency
        lappend magnitudes [expr {1.0 / sqrt(1.0 + $quality * $quality * $ratio * $ratio)}]
    }
    return [list $frequencies $magnitudes]
}

test resonance-known {a tank at 100 MHz with Q 1.5 reads back} -body {
    lassign [tank 100e6 1.5] frequencies magnitudes
    lassign [measure::resonance $frequencies $magnitudes] centre quality
    list [near $centre 100e6 1e6] [near $quality 1.5 0.05]
} -result {1 1}

test resonance-sharper {a sharper tank reads a larger Q, not a swapped one} -body {
    lassign [tank 140e6 3.0] frequencies magnitudes
    lassign [measure::resonance $frequencies $magnitudes] centre quality
    list [near $centre 140e6 1.5e6] [near $quality 3.0 0.1]
} -result {1 1}

test resonance-at-end {a magnitude that only rises has no resonance} -body {
    measure::resonance {1 2 3 4} {1 2 3 4}
} -returnCodes error -match glob -result {*end of the sweep*}

test resonance-too-short {fewer than three points fail} -body {
    measure::resonance {1 2} {1 2}
} -returnCodes error -match glob -result {*three or more*}

test excursion-known {the last sample outside the band is found} -body {
    measure::last_excursion {0 1 2 3 4 5} {1.0 0.5 0.2 0.102 0.099 0.1} 0.1 0.005
} -result 2

test excursion-never-settles {a signal still outside at the end fails} -body {
    measure::last_excursion {0 1 2} {1.0 0.5 0.2} 0.1 0.005
} -returnCodes error -match glob -result {*still outside*}

test excursion-sign {an excursion below the final value counts as one above} -body {
    measure::last_excursion {0 1 2 3 4} {0.1 -0.2 0.1 0.1 0.1} 0.1 0.005
} -result 1
