# the decimator in Icarus against its own convolution of the codes, with a reset in mid-stream
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib measure.tcl]
source [file join $root lib model.tcl]

set clocks 8192
set ratio 32
# off the decimation phase, so that a reset that leaves the phase counter shows as misplaced strobes
set reset_at [expr {$clocks / 2 + 13}]

# thermometer counts, one a clock, from the behavioural model with its ideal parameters, which needs no
# corner
proc stimulus {clocks dir} {
    set rate 640e3
    set options [dict create clocks $clocks reset_clocks 4 dc 0 \
        amplitude [expr {0.8 * 10 ** (-3 / 20.0)}] frequency [expr {13 * $rate / $clocks}]]
    return [dict get [model::simulate [model::ideal_parameters] $options [file join $dir model]] codes]
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne {}} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build decimator]
}
file mkdir $dir
cd $dir
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq {}} {
        error "decimator: no $tool on the path"
    }
}

# codes
set codes [stimulus $clocks $dir]
if {[llength $codes] < $clocks} {
    error "decimator: [llength $codes] codes, expected at least $clocks"
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "decimator: '$code' is no count from 0 to 7"
    }
}
set fh [open codes.txt w]
puts $fh [join $codes \n]
close $fh

# compile and run
set sources [concat [lsort [glob -directory [file join $root rtl] *.sv]] [list [file join $here decimator_tb.sv]]]
if {[catch {exec iverilog -g2012 -s decimator_tb -o decimator_tb.vvp {*}$sources 2>@1} output]} {
    error "decimator: iverilog failed\n$output"
}
if {$output ne {}} {
    puts $output
}
if {[catch {exec vvp -n decimator_tb.vvp +codes=codes.txt +reset_at=$reset_at 2>@1} output]} {
    error "decimator: vvp failed\n$output"
}

# summary
set pattern {(?n)^decimator_tb: codes (\d+) reset_at (\d+) words (\d+) failures (\d+) unknown_outputs (\d+)$}
if {![regexp $pattern $output -> count at words failures unknown]} {
    error "decimator: no summary from the testbench\n$output"
}
foreach line [split $output \n] {
    if {[string match mismatch* $line]} {
        puts $line
    }
}
set expected [expr {$reset_at / $ratio + ([llength $codes] - $reset_at) / $ratio}]
if {$count != [llength $codes] || $at != $reset_at} {
    error "decimator: the testbench read $count codes with the reset at $at, not [llength $codes] and $reset_at"
}
if {$words != $expected} {
    error "decimator: $words words checked, expected $expected"
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
puts "words = $words"
