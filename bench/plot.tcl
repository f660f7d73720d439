# datasheet curves with gnuplot: frequency against control from the model bench's runs, jitter per tie
# usage: tclsh bench/plot.tcl SIGNOFF_FOLDER TIES_FILE OUT_FOLDER
# SIGNOFF_FOLDER is a sign-off run's folder (build/signoff/bail), TIES_FILE what make ties printed

set corners {tt ss_cold ff_hot}

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# band control transistor model, in V and MHz, from one corner's model bench log
proc frequency_points {log} {
    set points {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^band (\d) control (\S+) V: transistors (\S+) MHz, model (\S+) MHz$} $line - band control transistor model]} {
            lappend points [list $band $control $transistor $model]
        }
    }
    if {[llength $points] != 20} {
        fail "$log holds [llength $points] points, not 20"
    }
    return $points
}

# corner tie jitter, from the lines of make ties; a run that failed is plotted as missing
proc tie_points {path} {
    set points {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(\w+) tie=(\w+): (.*)$} $line - corner tie rest]} {
            if {![regexp {jitter_pp_ps=(\S+)} $rest - jitter]} {
                if {![string match "*: failed:*" $rest]} {
                    fail "unreadable tie line: $line"
                }
                set jitter ?
            }
            lappend points [list $corner $tie $jitter]
        }
    }
    if {[llength $points] != 9} {
        fail "$path holds [llength $points] tie results, not 9"
    }
    return $points
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

lassign $argv folder ties out
if {$out eq ""} {
    puts stderr "usage: tclsh bench/plot.tcl SIGNOFF_FOLDER TIES_FILE OUT_FOLDER"
    exit 2
}
file mkdir build/plot

# frequency, one panel per corner, transistors as points and the model as lines
set script "set terminal pngcairo noenhanced size 1200,420 font ',10'\nset output '[file join $out frequency.png]'\n"
append script "set multiplot layout 1,3\nset grid\nset key top left\nset xlabel 'vctrl (V)'\nset ylabel 'f (MHz)'\n"
append script "set xrange \[0.25:0.95\]\nset yrange \[200:1500\]\n"
foreach corner $corners {
    set data [file join build plot frequency_$corner.txt]
    set handle [open $data w]
    foreach band {0 1 2 3} {
        foreach point [frequency_points [file join $folder spec model $corner command.log]] {
            lassign $point b control transistor model
            if {$b == $band} {
                puts $handle "$control $transistor $model"
            }
        }
        puts $handle "\n"
    }
    close $handle
    append script "set title '$corner'\nplot "
    set parts {}
    foreach band {0 1 2 3} {
        lappend parts "'$data' index $band using 1:2 with points pt 7 lc $band title 'band $band'"
        lappend parts "'$data' index $band using 1:3 with lines lc $band notitle"
    }
    append script [join $parts ", "] "\n"
}
append script "unset multiplot\n"
gnuplot $script

# jitter per tie and corner
set data [file join build plot ties.txt]
set handle [open $data w]
set rows [tie_points $ties]
foreach tie {clean dirty separate} {
    set values {}
    foreach corner $corners {
        foreach row $rows {
            if {[lindex $row 0] eq $corner && [lindex $row 1] eq $tie} {
                lappend values [lindex $row 2]
            }
        }
    }
    puts $handle "$tie [join $values { }]"
}
close $handle
gnuplot "set terminal pngcairo noenhanced size 640,400 font ',10'
set output '[file join $out ties.png]'
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8
set grid ytics
set ylabel 'jitter, peak to peak (ps)'
set yrange \[0:*\]
set key top left
plot '$data' using 2 title 'tt', '' using 3:xtic(1) title 'ss_cold', '' using 4 title 'ff_hot'
"
