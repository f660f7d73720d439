# count aggressor delays spread evenly over one period
lassign $argv count period
set delays {}
for {set index 0} {$index < $count} {incr index} {
    lappend delays [expr {$index * $period / $count}]
}
puts $delays
