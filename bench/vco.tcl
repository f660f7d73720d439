# running the whole VCO from command benches: decks, ngspice, the 800 MHz search

source [file join [file dirname [info script]] measure.tcl]

namespace eval vco {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable count 0
}

proc vco::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "vco: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# a deck in the run folder around the VCO, with its analysis in a control block and any
# further netlist lines of the bench's own; with whole 0 the fixture holds the circuit instead
proc vco::deck {name fixture parameters control {lines {}} {whole 1}} {
    variable root
    set path [file join [setting DIR] $name.spice]
    set handle [open $path w]
    puts $handle "bail $name"
    puts $handle ".include \"[setting HEADER]\""
    puts $handle ".include \"[setting NETLIST]\""
    puts $handle ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $handle ".include \"$root/cells/bail.spice\""
    if {$fixture ne ""} {
        puts $handle ".include \"$root/bench/$fixture\""
    }
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    if {$whole} {
        puts $handle "xvco vdd vss vsub en band1 band0 vctrl clk bail"
    }
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".control\nset num_threads=1\nset wr_singlescale\n$control\n.endc\n.end"
    close $handle
    return $path
}

# ngspice in batch mode; any error in its log fails the bench
proc vco::simulate {deck} {
    set log [file rootname $deck].log
    # ngspice's own exit code and the error lines of its log both count
    set status [catch {exec ngspice -b [file tail $deck] < /dev/null > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "vco: ngspice failed on $deck: $message"
    }
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^Warning from checkvalid}} {
        if {[regexp $pattern $text line]} {
            error "vco: ngspice reported '$line' in $log"
        }
    }
    return $text
}

proc vco::run {deck} {
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {simulate $deck} result options]
    cd $here
    return -options $options $result
}

# decks run side by side in their folder, at most jobs at once; any error in a log fails them all
proc vco::run_all {decks {jobs 0}} {
    variable running
    variable finished
    variable output
    if {$jobs <= 0} {
        set jobs [expr {[info exists ::env(BAIL_JOBS)] && $::env(BAIL_JOBS) ne "" ? $::env(BAIL_JOBS) : 4}]
    }
    set waiting $decks
    set running 0
    set finished {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set deck [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set here [pwd]
            cd [file dirname $deck]
            set channel [open |[list ngspice -b [file tail $deck] < /dev/null 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set output($channel) ""
            fileevent $channel readable [list vco::collect $channel $deck]
            incr running
        }
        vwait vco::running
    }
    set failures {}
    foreach {deck status text} $finished {
        set log [file rootname $deck].log
        set handle [open $log w]
        puts -nonewline $handle $text
        close $handle
        if {$status ne ""} {
            lappend failures "ngspice failed on $deck: $status"
            continue
        }
        foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^Warning from checkvalid}} {
            if {[regexp $pattern $text line]} {
                lappend failures "ngspice reported '$line' in $log"
                break
            }
        }
    }
    if {[llength $failures]} {
        error "vco: [join $failures {; }]"
    }
}

proc vco::collect {channel deck} {
    variable running
    variable finished
    variable output
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status ""
        if {[catch {close $channel} message]} {
            set status $message
        }
        lappend finished $deck $status $output($channel)
        unset output($channel)
        incr running -1
    }
}

# frequencies from rising clk edges after settle, one run for each parameter list, all at once
# each result is {ok frequency} or {none message} where the record holds too few edges
proc vco::frequencies {fixture settle stop parameter_lists {lines {}}} {
    variable count
    set names {}
    set decks {}
    foreach parameters $parameter_lists {
        incr count
        set name search_$count
        lappend names $name
        lappend decks [deck $name $fixture $parameters "tran 10p $stop\nwrdata $name.txt v(clk)" $lines]
    }
    run_all $decks

    set results {}
    foreach name $names parameters $parameter_lists {
        set rows [measure::read_table [file join [setting DIR] $name.txt] 2]
        set edges [measure::crossings [measure::column $rows 0] [measure::column $rows 1] \
            [expr {[setting VDD] / 2.0}] rise]
        set edges [measure::after $edges $settle]
        if {[catch {measure::frequency $edges} frequency]} {
            if {![string match "measure: a frequency needs*" $frequency]} {
                error $frequency
            }
            lappend results [list none $frequency]
            continue
        }
        if {[dict exists $parameters control]} {
            puts [format "search control %.4f V: %.2f MHz" [dict get $parameters control] [expr {$frequency / 1e6}]]
        }
        lappend results [list ok $frequency]
    }
    return $results
}

# frequency at one control voltage; a record with too few edges is an error
proc vco::frequency {fixture parameters settle stop control {lines {}}} {
    lassign [lindex [frequencies $fixture $settle $stop [list [concat $parameters [list control $control]]] $lines] 0] state value
    if {$state ne "ok"} {
        error $value
    }
    return $value
}

# control voltage of the 800 MHz point, within 1 MHz, measured after the 50 ns that start-up may take
# both ends of the first bracket run at once; it is widened to 0.3 or 0.9 V only when it misses
proc vco::find_800 {fixture parameters {lines {}}} {
    set low 0.5
    set high 0.85
    set values {}
    foreach result [frequencies $fixture 50e-9 70e-9 [list \
        [concat $parameters [list control $low]] [concat $parameters [list control $high]]] $lines] {
        lassign $result state value
        if {$state ne "ok"} {
            error "vco: the 800 MHz search has no frequency at its bracket: $value"
        }
        lappend values $value
    }
    lassign $values f_low f_high
    if {$f_low > 800e6} {
        set low 0.3
        set f_low [frequency $fixture $parameters 50e-9 70e-9 $low $lines]
    }
    if {$f_high < 800e6} {
        set high 0.9
        set f_high [frequency $fixture $parameters 50e-9 70e-9 $high $lines]
    }
    set probe [list apply {{fixture parameters lines control} {
        vco::frequency $fixture $parameters 50e-9 70e-9 $control $lines
    }} $fixture $parameters $lines]
    return [measure::search $probe 800e6 $low $high 8 1e6 [list $f_low $f_high]]
}
