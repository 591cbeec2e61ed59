package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]

# a folder of its own for each test run, with a header, two netlists and a run store
set tmp [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] runs-test-[pid]]]
file mkdir $tmp
set spice::runs [file join $tmp runs]

proc write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh $text
    close $fh
    return $path
}

set cells {* The cells of bench one
.subckt inv a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
.subckt unused a b
R0 a b 1k
.ends}

# the netlist and header of a bench run in a folder of its own
proc bench {name cells} {
    global tmp
    set ::env(SIGNOFF_NETLIST) [write [file join $tmp $name cells.spice] $cells]
    set ::env(SIGNOFF_HEADER) [write [file join $tmp $name header.spice] "* tt\n.temp 27"]
}

proc deck {calls} {
    return [join [list title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" $calls .end] \n]
}

# keys

test key-1 {the same deck from two run folders has one key} -body {
    bench one $cells
    set first [spice::key [deck "xb in out vdd 0 buf"]]
    bench two [string map {"bench one" "bench two"} $cells]
    expr {$first eq [spice::key [deck "xb in out vdd 0 buf"]]}
} -result 1

test key-2 {a change to a cell that the deck reaches through another changes the key} -body {
    bench one $cells
    set first [spice::key [deck "xb in out vdd 0 buf"]]
    bench two [string map {w=1 w=2} $cells]
    expr {$first eq [spice::key [deck "xb in out vdd 0 buf"]]}
} -result 0

test key-3 {a change to a cell that the deck never calls leaves the key} -body {
    bench one $cells
    set first [spice::key [deck "xb in out vdd 0 buf"]]
    bench two [string map {1k 2k} $cells]
    expr {$first eq [spice::key [deck "xb in out vdd 0 buf"]]}
} -result 1

test key-4 {the order of the cells in the netlist does not matter} -body {
    bench one $cells
    set first [spice::key [deck "xb in out vdd 0 buf"]]
    set parts [regexp -all -inline {\.subckt.*?\.ends} $cells]
    bench two [join [lreverse $parts] \n]
    expr {$first eq [spice::key [deck "xb in out vdd 0 buf"]]}
} -result 1

test key-5 {a change in the header changes the key} -body {
    bench one $cells
    set first [spice::key [deck "xb in out vdd 0 buf"]]
    write $env(SIGNOFF_HEADER) "* ss\n.temp 27"
    expr {$first eq [spice::key [deck "xb in out vdd 0 buf"]]}
} -result 0

test key-6 {a change in the deck's own lines changes the key} -body {
    bench one $cells
    expr {[spice::key [deck "xb in out vdd 0 buf\nc1 out 0 1p"]] eq [spice::key [deck "xb in out vdd 0 buf\nc1 out 0 2p"]]}
} -result 0

test key-7 {a project file that the deck includes counts by its text} -body {
    bench one $cells
    set included [write [file join $tmp one block.spice] ".subckt blk a\nxi a a vdd vss inv\n.ends"]
    set first [spice::key [deck ".include $included"]]
    write $included ".subckt blk a\nxi a a vdd vss buf\n.ends"
    expr {$first eq [spice::key [deck ".include $included"]]}
} -result 0

test key-8 {a missing include fails} -body {
    bench one $cells
    spice::key [deck ".include [file join $tmp one no_such.spice]"]
} -returnCodes error -match glob -result "*no such file*"

# outputs

test outputs-1 {literal wrdata names are the outputs} -body {
    spice::outputs ".control\ntran 1n 1u\nwrdata b.txt v(a)\n  wrdata a.txt v(b)\n.endc"
} -result {1 a.txt b.txt}

test outputs-2 {a name through a variable cannot be kept} -body {
    spice::outputs ".control\nwrdata cm_{\$level}.txt v(a)\nwrdata a.txt v(b)\n.endc"
} -result 0

test outputs-3 {a deck that writes a raw file cannot be kept} -body {
    spice::outputs ".control\nwrite out.raw v(a)\nwrdata a.txt v(b)\n.endc"
} -result 0

test outputs-4 {a deck that only prints into its log can be kept} -body {
    spice::outputs ".control\ntran 1n 1u\nmeas tran t when v(a)=0.9 rise=1\nprint t\n.endc"
} -result 1

# kept runs: the second run of a deck takes the first one's files without ngspice

set rc {rc deck
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
wrdata out.txt v(b)
.endc
.end}

proc run_in {folder text} {
    global tmp
    set ::env(SIGNOFF_DIR) [file join $tmp $folder]
    file mkdir $::env(SIGNOFF_DIR)
    spice::run rc $text 1
    set fh [open [file join $::env(SIGNOFF_DIR) out.txt] r]
    set data [lindex [string trim [read $fh]] end]
    close $fh
    return [format %.4f $data]
}

test kept-1 {a second run of the same deck needs no ngspice and gives the same data} -body {
    bench one $cells
    set first [run_in a $rc]
    # an ngspice that always fails stands first on the path
    set fake [write [file join $tmp fake ngspice] "#!/bin/sh\nexit 1"]
    file attributes $fake -permissions 0755
    set path $env(PATH)
    set env(PATH) [file dirname $fake]:$path
    set second [catch {run_in b $rc} result]
    set env(PATH) $path
    list $first $second $result
} -result {0.7500 0 0.7500}

test kept-2 {a changed deck is simulated again} -body {
    bench one $cells
    run_in c [string map {3k 1k} $rc]
} -result 0.5000

test kept-3 {a claim whose process has ended is taken over} -body {
    bench one $cells
    set text [string map {3k 9k} $rc]
    set key [spice::key "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n$text"]
    # a pid above the kernel's largest is never a live process
    write [file join $spice::runs $key.claim] 99999999
    run_in d $text
} -result 0.9000

test kept-5 {a run without keep is simulated each time} -body {
    bench one $cells
    set fake [write [file join $tmp fake ngspice] "#!/bin/sh\nexit 1"]
    file attributes $fake -permissions 0755
    set path $env(PATH)
    set env(PATH) [file dirname $fake]:$path
    set env(SIGNOFF_DIR) [file join $tmp f]
    file mkdir $env(SIGNOFF_DIR)
    set status [catch {spice::run rc $rc} result]
    set env(PATH) $path
    list $status [string match "*ngspice failed*" $result]
} -result {1 1}

test kept-4 {a failing deck fails and keeps nothing} -body {
    bench one $cells
    set text [string map {{r2 b 0 3k} {r2 b 0 3k bogus=1}} $rc]
    set before [llength [glob -nocomplain -directory $spice::runs *]]
    set status [catch {run_in e $text}]
    list $status [expr {[llength [glob -nocomplain -directory $spice::runs *]] - $before}]
} -result {1 0}

file delete -force $tmp
cleanupTests
