# runs one of the plain decks in benches/ inside a command bench, as signoff runs it on its own: the
# header and the cells first, then the deck with $ROOT resolved, then its post script if it has one
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    error "usage: tclsh benches/deck.tcl DECK ?POST?"
}
lassign $argv deck post
set root [file dirname $here]

# the deck must simulate the extracted integ1, as every bench that names it does
spice::extracted integ1

set fh [open [file join $root $deck] r]
set lines [split [read $fh] \n]
close $fh
set text [join [list [lindex $lines 0] ".include [spice::env SIGNOFF_HEADER]" \
    ".include [spice::env SIGNOFF_NETLIST]" [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]] \n]
set log [spice::run [file rootname [file tail $deck]] $text]

# lines such as "name = value" that the deck printed
set fh [open $log r]
foreach line [split [read $fh] \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
close $fh

if {$post ne {}} {
    puts [exec [info nameofexecutable] [file join $root $post] 2>@1]
}
