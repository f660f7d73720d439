# lock of a charge-pump PLL around the fitted model in every band, too long a record for the transistors
# usage: tclsh bench/model_study.tcl MODEL_RUN_FOLDER OUT_FOLDER

source [file join [file dirname [info script]] model_fit.tcl]

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable reference 50e6
    variable divide 16
    variable pump 50e-6
    variable resistance 2.9e3
    variable capacitance 110e-12
    variable ripple 7e-12
    variable start 0.6
    variable stop 4e-6
    variable tolerance 2e-3
}

# the model card that the model bench wrote, exactly one below folder
proc study::card {folder} {
    set cards {}
    foreach pattern {* */* */*/* */*/*/* */*/*/*/*} {
        lappend cards {*}[glob -nocomplain -types f [file join $folder $pattern model_card.spice]]
    }
    if {[llength $cards] != 1} {
        error "study: [llength $cards] model cards under $folder, not one; run the model bench first"
    }
    set handle [open [lindex $cards 0] r]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line {^\.model bail_vco_fit .*$} $text]
    if {[llength $lines] != 1} {
        error "study: [lindex $cards 0] holds no single model card"
    }
    if {![regexp {supply_mid=(\S+)} [lindex $lines 0] - supply] || ![string is double -strict $supply]} {
        error "study: the model card gives no supply"
    }
    return [list [lindex $lines 0] $supply]
}

proc study::deck {folder band card supply osdi} {
    variable reference
    variable divide
    variable pump
    variable resistance
    variable capacitance
    variable ripple
    variable start
    variable stop
    set path [file join $folder study_$band.spice]
    set handle [open $path w]
    puts $handle "bail study: charge-pump PLL around the model in band $band"
    puts $handle $card
    puts $handle "vdd vdd 0 $supply\nvss vss 0 0\nven en 0 $supply"
    puts $handle "vband1 band1 0 [expr {$band / 2 ? $supply : 0}]"
    puts $handle "vband0 band0 0 [expr {$band % 2 ? $supply : 0}]"
    puts $handle "nvco vdd vss vss en band1 band0 vctrl clk bail_vco_fit"
    puts $handle "cload clk 0 20f"
    puts $handle ""
    puts $handle "* reference, divider and phase-frequency detector"
    puts $handle "vref ref 0 pulse(0 $supply 0 0.1n 0.1n [expr {0.5 / $reference - 0.1e-9}] [expr {1.0 / $reference}])"
    puts $handle "aref \[ref clk\] \[ref_d clk_d\] bridge_in"
    puts $handle ".model bridge_in adc_bridge(in_low=[expr {0.4 * $supply}] in_high=[expr {0.6 * $supply}])"
    puts $handle "adivide clk_d divided divider"
    puts $handle ".model divider d_fdiv(div_factor=$divide)"
    puts $handle "ahigh high pull"
    puts $handle ".model pull d_pullup"
    puts $handle "aup high ref_d null reset up up_bar flop"
    puts $handle "adown high divided null reset down down_bar flop"
    puts $handle ".model flop d_dff"
    puts $handle "areset \[up down\] reset both"
    puts $handle ".model both d_and(rise_delay=100p fall_delay=100p)"
    puts $handle "apump \[up down\] \[up_a down_a\] bridge_out"
    puts $handle ".model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)"
    puts $handle ""
    puts $handle "* charge pump and second-order loop filter, held at the start control through 1 GOhm"
    puts $handle "bpump 0 vctrl i = $pump * (v(up_a) - v(down_a))"
    puts $handle "rzero vctrl zero $resistance\nczero zero 0 $capacitance\ncripple vctrl 0 $ripple"
    puts $handle "rhold vctrl hold 1g\nvhold hold 0 $start"
    puts $handle ".control\nset num_threads=1\nset wr_singlescale\npre_osdi $osdi"
    puts $handle "tran 10p $stop 0 20p\nwrdata study_$band.txt v(vctrl)\n.endc\n.end"
    close $handle
    return $path
}

# one row of the table from a record of vctrl: its mean over the last 0.5 us, and the last
# time it lay farther than the tolerance from that mean
proc study::row {band times controls} {
    variable reference
    variable divide
    variable tolerance
    set target [expr {$reference * $divide / 1e6}]
    set end [lindex $times end]
    set final [measure::average $times $controls [expr {$end - 0.5e-6}] $end]
    if {$final < 0.3 || $final > 0.9} {
        return [format "| %d | %.0f MHz | %.3f V, outside 0.3 to 0.9 V | no lock |" $band $target $final]
    }
    if {[catch {measure::last_excursion $times $controls $final $tolerance} last]} {
        if {![string match "*still outside the band*" $last]} {
            error $last
        }
        return [format "| %d | %.0f MHz | %.3f V | still moving at %.1f us |" $band $target $final [expr {$end * 1e6}]]
    }
    return [format "| %d | %.0f MHz | %.4f V | %.2f us |" $band $target $final [expr {$last * 1e6}]]
}

proc study::run {model_folder out} {
    variable root
    set osdi [file join $root build model bail_vco.osdi]
    if {![file readable $osdi]} {
        error "study: no compiled model at $osdi; make all builds it"
    }
    lassign [card $model_folder] card supply
    file mkdir $out

    foreach band {0 1 2 3} {
        set deck [deck $out $band $card $supply $osdi]
        set here [pwd]
        cd $out
        set status [catch {exec ngspice -b [file tail $deck] < /dev/null > study_$band.log 2>@1} message]
        cd $here
        if {$status} {
            error "study: ngspice failed on $deck: $message"
        }
        set handle [open [file join $out study_$band.log] r]
        set text [read $handle]
        close $handle
        foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\M} {Timestep too small} {simulation\(s\) aborted}} {
            if {[regexp $pattern $text line]} {
                error "study: ngspice reported '$line' in study_$band.log"
            }
        }
    }

    set rows [list "| Band | Target | Control at lock | Lock time |" "|---|---|---|---|"]
    foreach band {0 1 2 3} {
        set table [measure::read_table [file join $out study_$band.txt] 2]
        lappend rows [row $band [measure::column $table 0] [measure::column $table 1]]
    }
    set handle [open [file join $out study.md] w]
    puts $handle "Generated by bench/model_study.tcl from the model card of $model_folder"
    puts $handle ""
    puts $handle [join $rows \n]
    close $handle
    puts [join $rows \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh bench/model_study.tcl MODEL_RUN_FOLDER OUT_FOLDER"
        exit 2
    }
    study::run {*}$::argv
}
