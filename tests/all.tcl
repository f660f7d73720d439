# runs every test file and closes with one line of counts
package require tcltest 2

::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]

# known misses: tests that fail and stay in, one a line with its reason
set misses [dict create]
set miss_file [file join $here misses.txt]
if {[file exists $miss_file]} {
    set handle [open $miss_file r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^([\w.:-]+)\s+(.+)$} [string trim $line] - name reason]} {
            dict set misses $name $reason
        }
    }
    close $handle
}

# a failure is known by the failure count moving across one test
set failures {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name: [dict get $misses $name]"
    } else {
        lappend unlisted $name
    }
}
::tcltest::cleanupTests
if {[llength $unlisted]} {
    puts "failed and not listed: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
