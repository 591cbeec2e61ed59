package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
set cases [file join $here cases]

proc body_of {netlist cell} {
    set ::env(SIGNOFF_NETLIST) $netlist
    spice::extracted $cell
}

# extracted integ1

test extracted-1 {a flat netlist with wiring capacitance passes and keeps its continuation lines} -body {
    set body [body_of [file join $cases netlist_extracted.spice] integ1]
    list [llength [split $body \n]] [string match "*ad=1.16*" $body]
} -result {6 1}

test extracted-2 {the schematic's integ1 fails, even with comments after a call} -body {
    body_of [file join $cases netlist_schematic.spice] integ1
} -returnCodes error -match glob -result "*not the extracted one (2 subcircuit calls, 0 wiring capacitors)*"

test extracted-3 {a netlist without integ1 fails} -body {
    body_of [file join $cases netlist_extracted.spice] integ2
} -returnCodes error -match glob -result "*holds no integ2*"

test extracted-4 {a missing netlist fails} -body {
    body_of [file join $cases no_such_netlist.spice] integ1
} -returnCodes error -match glob -result "*no such file*"

test extracted-5 {the cell that follows is not read into the body} -body {
    set body [body_of [file join $cases netlist_extracted.spice] tgate_1]
    string match "*tpp*" $body
} -result 0

cleanupTests
