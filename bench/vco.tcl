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

# a deck in the run folder around the VCO, with its analysis in a control block
proc vco::deck {name fixture parameters control} {
    variable root
    set path [file join [setting DIR] $name.spice]
    set handle [open $path w]
    puts $handle "bail $name"
    puts $handle ".include \"[setting HEADER]\""
    puts $handle ".include \"[setting NETLIST]\""
    puts $handle ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $handle ".include \"$root/cells/bail.spice\""
    puts $handle ".include \"$root/bench/$fixture\""
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    puts $handle "xvco vdd vss vsub en band1 band0 vctrl clk bail"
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

# frequency at one control voltage in the nominal band, from rising clk edges after the start
proc vco::frequency {fixture parameters settle stop control} {
    variable count
    incr count
    set name search_$count
    set table [file join [setting DIR] $name.txt]
    set deck [deck $name $fixture [concat $parameters [list control $control]] \
        "tran 10p $stop\nwrdata $name.txt v(clk)"]
    run $deck
    set rows [measure::read_table $table 2]
    set edges [measure::crossings [measure::column $rows 0] [measure::column $rows 1] \
        [expr {[setting VDD] / 2.0}] rise]
    set edges [measure::after $edges $settle]
    set frequency [measure::frequency $edges]
    puts [format "search control %.4f V: %.2f MHz" $control [expr {$frequency / 1e6}]]
    return $frequency
}

# control voltage of the 800 MHz point, within 1 MHz, measured after the 50 ns that start-up may take
proc vco::find_800 {fixture parameters} {
    set probe [list vco::frequency $fixture $parameters 50e-9 70e-9]
    return [measure::search $probe 800e6 0.3 0.9 8 1e6]
}
