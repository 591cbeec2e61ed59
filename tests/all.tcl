# runs every tests/*.test in its own interpreter; a failure listed in tests/misses is reported but passes
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set fh [open [file join $here misses] r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fh
}

set passed 0
set failed 0
set unexpected {}
set listed {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        puts "[file tail $file]: no tcltest summary, counted as a failure"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    incr passed $ok
    incr failed $bad
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {$name in $misses} { lappend listed $name } else { lappend unexpected $name }
    }
}
foreach name $listed { puts "listed miss: $name" }
foreach name $unexpected { puts "unexpected failure: $name" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
